* garbled, extracted by Magic
.subckt garbled in vss
C0 in vss twenty
.ends garbled
