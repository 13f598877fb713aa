Hash stand-in for the full mismatch deck
.include $ROOT/spice/colslice.sp

.subckt local a b
xinner a b inverter
.ends

xslice0 bl blb q vdd 0 colslice
xlocal q qb local
xfar qb 0 vdd 0 sg13_lv_nmos w=0.15u l=0.13u $ kit device, no file of spice/

.control
* a name inside the control block is no instance
xnever
.endc
.end
