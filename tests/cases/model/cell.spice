.subckt cell vdd vss
r1 vdd vss 1k
.ends cell
