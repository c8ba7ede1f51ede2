deck  title line that flatten drops
.include part.inc
vdd vdd 0 {vdd}
.end
