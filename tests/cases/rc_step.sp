RC step response for the raw file reader cases
* Regenerate with: ngspice -b rc_step.sp (needs a .spiceinit with set ngbehavior=hsa)
v1 in 0 dc 1.8
r1 in out 1k
c1 out 0 1p ic=0
.control
tran 50p 5n 0 50p uic
write rc_step_binary.dat v(in) v(out)
set filetype=ascii
write rc_step_ascii.dat v(in) v(out)
.endc
.end
