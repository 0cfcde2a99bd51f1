Piecewise-linear half-cells for the read SNM case, lobes 750 mV and 570 mV by hand
* Regenerate with: ngspice -b snm_pwl_inverters.sp (needs a .spiceinit with set ngbehavior=hsa)
.param vdd=1.8
vin vin 0 0
ba va 0 v=max(0, min(vdd, vdd - 5*(v(vin) - 0.72)))
bb vb 0 v=max(0, min(vdd, vdd - 5*(v(vin) - 0.54)))
.control
dc vin 0 1.8 0.01
set wr_singlescale
set wr_vecnames
wrdata snm_pwl_inverters.txt v(va) v(vb)
.endc
.end
