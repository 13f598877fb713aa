* Hash stand-in for a cell that neither deck uses
.subckt unused a y
.ends
