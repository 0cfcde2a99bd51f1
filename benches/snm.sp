* snm: read static noise margin of ocarina_bitcell from butterfly curves
.include ../spice/ocarina_bitcell.sp
.param vdd=1.8 vdda=1.8

* read condition, bitlines and wordline at the supply
vsup vdda 0 {vdda}
vwl wl 0 {vdd}
vbl bl 0 {vdd}

* each cell has one storage node forced, so its other half gives one transfer curve
xleft bl bl wl vdda 0 ocarina_bitcell
xright bl bl wl vdda 0 ocarina_bitcell
vin vin 0 0
vforce_l xleft.qb vin 0
vforce_r xright.q vin 0

.dc vin 0 {vdd} 2m

.control
run
set wr_singlescale
set wr_vecnames
wrdata snm_curves.txt v(xleft.q) v(xright.qb)

* batch mode would run the analysis again after this block
quit
.endc
.end
