Hash stand-in for the offset deck
.include $ROOT/spice/colslice.sp

xslice bl blb q vdd 0
+ colslice
.end
