* Hash stand-in for the column slice
.subckt colslice bl blb q vdd vss
xsense bl blb q vdd vss senseamp
.ends
