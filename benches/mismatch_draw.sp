* mismatch_draw: two identical nfet_01v8 side by side, the difference of their drain currents
.param vdd=1.8

vd d 0 {vdd}
vg g 0 0.7
vsa sa 0 0
vsb sb 0 0

* same size, bias and layout, so only a local mismatch draw can set them apart
xa d g sa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb d g sb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.dc vg 0.6 0.8 0.1
.meas dc current_a find i(vsa) at=0.7
.meas dc current_b find i(vsb) at=0.7
.meas dc pair_current_difference_pct param='200*abs(current_a-current_b)/abs(current_a+current_b)'
.end
