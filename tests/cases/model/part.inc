* part of the deck, with its own include of a listed cell
.include cell.spice
xdut vdd 0 cell
.end
