* standby: leakage of the macro deselected, with the array's share (the 16 columns and the replica)
* taken from the sources that feed their supplies apart
.include ../spice/ocarina_column.sp
.include ../spice/ocarina_replica.sp
.include ../spice/ocarina_rowdec.sp
.include ../build/flow/ocarina_ctrl.spice
.param vdd=1.8 vdda=1.8

* The macro's blocks at the top level, so that every cell's .ic names a node one instance deep, as
* signoff maps it onto the extraction, with the columns and the replica on supply nodes of their
* own (vdd_arr, vdda_arr) and otherwise wired as in the macro (scripts/macro_top.py --array-apart)
.include ../build/bench/standby_top.inc

* deselected with the clock low, after a reset that clears every output latch to Q = 0, so that
* no latch is left in whichever state the operating point found; precharge is on and every
* wordline low
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
varr_vdd vdd_arr 0 {vdd}
varr_vdda vdda_arr 0 {vdda}
vclk clk 0 0
vrst_n rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vcen cen 0 {vdd}
vwen wen 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
vd10 d10 0 0
vd11 d11 0 0
vd12 d12 0 0
vd13 d13 0 0
vd14 d14 0 0
vd15 d15 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* cells hold the checkerboard; a symmetric cell would otherwise sit at its metastable point
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol0.xcell3.q)={vdd} v(xcol0.xcell3.qb)=0 v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol0.xcell5.q)={vdd} v(xcol0.xcell5.qb)=0 v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol0.xcell7.q)={vdd} v(xcol0.xcell7.qb)=0 v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol0.xcell9.q)={vdd} v(xcol0.xcell9.qb)=0 v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.q)={vdd} v(xcol0.xcell11.qb)=0 v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.q)={vdd} v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0
.ic v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd} v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd} v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd} v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd} v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd} v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd} v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd} v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd} v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0 v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd} v(xcol2.xcell3.q)={vdd} v(xcol2.xcell3.qb)=0 v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd} v(xcol2.xcell5.q)={vdd} v(xcol2.xcell5.qb)=0 v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd} v(xcol2.xcell7.q)={vdd} v(xcol2.xcell7.qb)=0 v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd} v(xcol2.xcell9.q)={vdd} v(xcol2.xcell9.qb)=0 v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd} v(xcol2.xcell11.q)={vdd} v(xcol2.xcell11.qb)=0 v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd} v(xcol2.xcell13.q)={vdd} v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd} v(xcol2.xcell15.q)={vdd} v(xcol2.xcell15.qb)=0
.ic v(xcol3.xcell0.q)={vdd} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd} v(xcol3.xcell2.q)={vdd} v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd} v(xcol3.xcell4.q)={vdd} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd} v(xcol3.xcell6.q)={vdd} v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd} v(xcol3.xcell8.q)={vdd} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd} v(xcol3.xcell10.q)={vdd} v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd} v(xcol3.xcell12.q)={vdd} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd} v(xcol3.xcell14.q)={vdd} v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}
.ic v(xcol4.xcell0.q)=0 v(xcol4.xcell0.qb)={vdd} v(xcol4.xcell1.q)={vdd} v(xcol4.xcell1.qb)=0 v(xcol4.xcell2.q)=0 v(xcol4.xcell2.qb)={vdd} v(xcol4.xcell3.q)={vdd} v(xcol4.xcell3.qb)=0 v(xcol4.xcell4.q)=0 v(xcol4.xcell4.qb)={vdd} v(xcol4.xcell5.q)={vdd} v(xcol4.xcell5.qb)=0 v(xcol4.xcell6.q)=0 v(xcol4.xcell6.qb)={vdd} v(xcol4.xcell7.q)={vdd} v(xcol4.xcell7.qb)=0 v(xcol4.xcell8.q)=0 v(xcol4.xcell8.qb)={vdd} v(xcol4.xcell9.q)={vdd} v(xcol4.xcell9.qb)=0 v(xcol4.xcell10.q)=0 v(xcol4.xcell10.qb)={vdd} v(xcol4.xcell11.q)={vdd} v(xcol4.xcell11.qb)=0 v(xcol4.xcell12.q)=0 v(xcol4.xcell12.qb)={vdd} v(xcol4.xcell13.q)={vdd} v(xcol4.xcell13.qb)=0 v(xcol4.xcell14.q)=0 v(xcol4.xcell14.qb)={vdd} v(xcol4.xcell15.q)={vdd} v(xcol4.xcell15.qb)=0
.ic v(xcol5.xcell0.q)={vdd} v(xcol5.xcell0.qb)=0 v(xcol5.xcell1.q)=0 v(xcol5.xcell1.qb)={vdd} v(xcol5.xcell2.q)={vdd} v(xcol5.xcell2.qb)=0 v(xcol5.xcell3.q)=0 v(xcol5.xcell3.qb)={vdd} v(xcol5.xcell4.q)={vdd} v(xcol5.xcell4.qb)=0 v(xcol5.xcell5.q)=0 v(xcol5.xcell5.qb)={vdd} v(xcol5.xcell6.q)={vdd} v(xcol5.xcell6.qb)=0 v(xcol5.xcell7.q)=0 v(xcol5.xcell7.qb)={vdd} v(xcol5.xcell8.q)={vdd} v(xcol5.xcell8.qb)=0 v(xcol5.xcell9.q)=0 v(xcol5.xcell9.qb)={vdd} v(xcol5.xcell10.q)={vdd} v(xcol5.xcell10.qb)=0 v(xcol5.xcell11.q)=0 v(xcol5.xcell11.qb)={vdd} v(xcol5.xcell12.q)={vdd} v(xcol5.xcell12.qb)=0 v(xcol5.xcell13.q)=0 v(xcol5.xcell13.qb)={vdd} v(xcol5.xcell14.q)={vdd} v(xcol5.xcell14.qb)=0 v(xcol5.xcell15.q)=0 v(xcol5.xcell15.qb)={vdd}
.ic v(xcol6.xcell0.q)=0 v(xcol6.xcell0.qb)={vdd} v(xcol6.xcell1.q)={vdd} v(xcol6.xcell1.qb)=0 v(xcol6.xcell2.q)=0 v(xcol6.xcell2.qb)={vdd} v(xcol6.xcell3.q)={vdd} v(xcol6.xcell3.qb)=0 v(xcol6.xcell4.q)=0 v(xcol6.xcell4.qb)={vdd} v(xcol6.xcell5.q)={vdd} v(xcol6.xcell5.qb)=0 v(xcol6.xcell6.q)=0 v(xcol6.xcell6.qb)={vdd} v(xcol6.xcell7.q)={vdd} v(xcol6.xcell7.qb)=0 v(xcol6.xcell8.q)=0 v(xcol6.xcell8.qb)={vdd} v(xcol6.xcell9.q)={vdd} v(xcol6.xcell9.qb)=0 v(xcol6.xcell10.q)=0 v(xcol6.xcell10.qb)={vdd} v(xcol6.xcell11.q)={vdd} v(xcol6.xcell11.qb)=0 v(xcol6.xcell12.q)=0 v(xcol6.xcell12.qb)={vdd} v(xcol6.xcell13.q)={vdd} v(xcol6.xcell13.qb)=0 v(xcol6.xcell14.q)=0 v(xcol6.xcell14.qb)={vdd} v(xcol6.xcell15.q)={vdd} v(xcol6.xcell15.qb)=0
.ic v(xcol7.xcell0.q)={vdd} v(xcol7.xcell0.qb)=0 v(xcol7.xcell1.q)=0 v(xcol7.xcell1.qb)={vdd} v(xcol7.xcell2.q)={vdd} v(xcol7.xcell2.qb)=0 v(xcol7.xcell3.q)=0 v(xcol7.xcell3.qb)={vdd} v(xcol7.xcell4.q)={vdd} v(xcol7.xcell4.qb)=0 v(xcol7.xcell5.q)=0 v(xcol7.xcell5.qb)={vdd} v(xcol7.xcell6.q)={vdd} v(xcol7.xcell6.qb)=0 v(xcol7.xcell7.q)=0 v(xcol7.xcell7.qb)={vdd} v(xcol7.xcell8.q)={vdd} v(xcol7.xcell8.qb)=0 v(xcol7.xcell9.q)=0 v(xcol7.xcell9.qb)={vdd} v(xcol7.xcell10.q)={vdd} v(xcol7.xcell10.qb)=0 v(xcol7.xcell11.q)=0 v(xcol7.xcell11.qb)={vdd} v(xcol7.xcell12.q)={vdd} v(xcol7.xcell12.qb)=0 v(xcol7.xcell13.q)=0 v(xcol7.xcell13.qb)={vdd} v(xcol7.xcell14.q)={vdd} v(xcol7.xcell14.qb)=0 v(xcol7.xcell15.q)=0 v(xcol7.xcell15.qb)={vdd}
.ic v(xcol8.xcell0.q)=0 v(xcol8.xcell0.qb)={vdd} v(xcol8.xcell1.q)={vdd} v(xcol8.xcell1.qb)=0 v(xcol8.xcell2.q)=0 v(xcol8.xcell2.qb)={vdd} v(xcol8.xcell3.q)={vdd} v(xcol8.xcell3.qb)=0 v(xcol8.xcell4.q)=0 v(xcol8.xcell4.qb)={vdd} v(xcol8.xcell5.q)={vdd} v(xcol8.xcell5.qb)=0 v(xcol8.xcell6.q)=0 v(xcol8.xcell6.qb)={vdd} v(xcol8.xcell7.q)={vdd} v(xcol8.xcell7.qb)=0 v(xcol8.xcell8.q)=0 v(xcol8.xcell8.qb)={vdd} v(xcol8.xcell9.q)={vdd} v(xcol8.xcell9.qb)=0 v(xcol8.xcell10.q)=0 v(xcol8.xcell10.qb)={vdd} v(xcol8.xcell11.q)={vdd} v(xcol8.xcell11.qb)=0 v(xcol8.xcell12.q)=0 v(xcol8.xcell12.qb)={vdd} v(xcol8.xcell13.q)={vdd} v(xcol8.xcell13.qb)=0 v(xcol8.xcell14.q)=0 v(xcol8.xcell14.qb)={vdd} v(xcol8.xcell15.q)={vdd} v(xcol8.xcell15.qb)=0
.ic v(xcol9.xcell0.q)={vdd} v(xcol9.xcell0.qb)=0 v(xcol9.xcell1.q)=0 v(xcol9.xcell1.qb)={vdd} v(xcol9.xcell2.q)={vdd} v(xcol9.xcell2.qb)=0 v(xcol9.xcell3.q)=0 v(xcol9.xcell3.qb)={vdd} v(xcol9.xcell4.q)={vdd} v(xcol9.xcell4.qb)=0 v(xcol9.xcell5.q)=0 v(xcol9.xcell5.qb)={vdd} v(xcol9.xcell6.q)={vdd} v(xcol9.xcell6.qb)=0 v(xcol9.xcell7.q)=0 v(xcol9.xcell7.qb)={vdd} v(xcol9.xcell8.q)={vdd} v(xcol9.xcell8.qb)=0 v(xcol9.xcell9.q)=0 v(xcol9.xcell9.qb)={vdd} v(xcol9.xcell10.q)={vdd} v(xcol9.xcell10.qb)=0 v(xcol9.xcell11.q)=0 v(xcol9.xcell11.qb)={vdd} v(xcol9.xcell12.q)={vdd} v(xcol9.xcell12.qb)=0 v(xcol9.xcell13.q)=0 v(xcol9.xcell13.qb)={vdd} v(xcol9.xcell14.q)={vdd} v(xcol9.xcell14.qb)=0 v(xcol9.xcell15.q)=0 v(xcol9.xcell15.qb)={vdd}
.ic v(xcol10.xcell0.q)=0 v(xcol10.xcell0.qb)={vdd} v(xcol10.xcell1.q)={vdd} v(xcol10.xcell1.qb)=0 v(xcol10.xcell2.q)=0 v(xcol10.xcell2.qb)={vdd} v(xcol10.xcell3.q)={vdd} v(xcol10.xcell3.qb)=0 v(xcol10.xcell4.q)=0 v(xcol10.xcell4.qb)={vdd} v(xcol10.xcell5.q)={vdd} v(xcol10.xcell5.qb)=0 v(xcol10.xcell6.q)=0 v(xcol10.xcell6.qb)={vdd} v(xcol10.xcell7.q)={vdd} v(xcol10.xcell7.qb)=0 v(xcol10.xcell8.q)=0 v(xcol10.xcell8.qb)={vdd} v(xcol10.xcell9.q)={vdd} v(xcol10.xcell9.qb)=0 v(xcol10.xcell10.q)=0 v(xcol10.xcell10.qb)={vdd} v(xcol10.xcell11.q)={vdd} v(xcol10.xcell11.qb)=0 v(xcol10.xcell12.q)=0 v(xcol10.xcell12.qb)={vdd} v(xcol10.xcell13.q)={vdd} v(xcol10.xcell13.qb)=0 v(xcol10.xcell14.q)=0 v(xcol10.xcell14.qb)={vdd} v(xcol10.xcell15.q)={vdd} v(xcol10.xcell15.qb)=0
.ic v(xcol11.xcell0.q)={vdd} v(xcol11.xcell0.qb)=0 v(xcol11.xcell1.q)=0 v(xcol11.xcell1.qb)={vdd} v(xcol11.xcell2.q)={vdd} v(xcol11.xcell2.qb)=0 v(xcol11.xcell3.q)=0 v(xcol11.xcell3.qb)={vdd} v(xcol11.xcell4.q)={vdd} v(xcol11.xcell4.qb)=0 v(xcol11.xcell5.q)=0 v(xcol11.xcell5.qb)={vdd} v(xcol11.xcell6.q)={vdd} v(xcol11.xcell6.qb)=0 v(xcol11.xcell7.q)=0 v(xcol11.xcell7.qb)={vdd} v(xcol11.xcell8.q)={vdd} v(xcol11.xcell8.qb)=0 v(xcol11.xcell9.q)=0 v(xcol11.xcell9.qb)={vdd} v(xcol11.xcell10.q)={vdd} v(xcol11.xcell10.qb)=0 v(xcol11.xcell11.q)=0 v(xcol11.xcell11.qb)={vdd} v(xcol11.xcell12.q)={vdd} v(xcol11.xcell12.qb)=0 v(xcol11.xcell13.q)=0 v(xcol11.xcell13.qb)={vdd} v(xcol11.xcell14.q)={vdd} v(xcol11.xcell14.qb)=0 v(xcol11.xcell15.q)=0 v(xcol11.xcell15.qb)={vdd}
.ic v(xcol12.xcell0.q)=0 v(xcol12.xcell0.qb)={vdd} v(xcol12.xcell1.q)={vdd} v(xcol12.xcell1.qb)=0 v(xcol12.xcell2.q)=0 v(xcol12.xcell2.qb)={vdd} v(xcol12.xcell3.q)={vdd} v(xcol12.xcell3.qb)=0 v(xcol12.xcell4.q)=0 v(xcol12.xcell4.qb)={vdd} v(xcol12.xcell5.q)={vdd} v(xcol12.xcell5.qb)=0 v(xcol12.xcell6.q)=0 v(xcol12.xcell6.qb)={vdd} v(xcol12.xcell7.q)={vdd} v(xcol12.xcell7.qb)=0 v(xcol12.xcell8.q)=0 v(xcol12.xcell8.qb)={vdd} v(xcol12.xcell9.q)={vdd} v(xcol12.xcell9.qb)=0 v(xcol12.xcell10.q)=0 v(xcol12.xcell10.qb)={vdd} v(xcol12.xcell11.q)={vdd} v(xcol12.xcell11.qb)=0 v(xcol12.xcell12.q)=0 v(xcol12.xcell12.qb)={vdd} v(xcol12.xcell13.q)={vdd} v(xcol12.xcell13.qb)=0 v(xcol12.xcell14.q)=0 v(xcol12.xcell14.qb)={vdd} v(xcol12.xcell15.q)={vdd} v(xcol12.xcell15.qb)=0
.ic v(xcol13.xcell0.q)={vdd} v(xcol13.xcell0.qb)=0 v(xcol13.xcell1.q)=0 v(xcol13.xcell1.qb)={vdd} v(xcol13.xcell2.q)={vdd} v(xcol13.xcell2.qb)=0 v(xcol13.xcell3.q)=0 v(xcol13.xcell3.qb)={vdd} v(xcol13.xcell4.q)={vdd} v(xcol13.xcell4.qb)=0 v(xcol13.xcell5.q)=0 v(xcol13.xcell5.qb)={vdd} v(xcol13.xcell6.q)={vdd} v(xcol13.xcell6.qb)=0 v(xcol13.xcell7.q)=0 v(xcol13.xcell7.qb)={vdd} v(xcol13.xcell8.q)={vdd} v(xcol13.xcell8.qb)=0 v(xcol13.xcell9.q)=0 v(xcol13.xcell9.qb)={vdd} v(xcol13.xcell10.q)={vdd} v(xcol13.xcell10.qb)=0 v(xcol13.xcell11.q)=0 v(xcol13.xcell11.qb)={vdd} v(xcol13.xcell12.q)={vdd} v(xcol13.xcell12.qb)=0 v(xcol13.xcell13.q)=0 v(xcol13.xcell13.qb)={vdd} v(xcol13.xcell14.q)={vdd} v(xcol13.xcell14.qb)=0 v(xcol13.xcell15.q)=0 v(xcol13.xcell15.qb)={vdd}
.ic v(xcol14.xcell0.q)=0 v(xcol14.xcell0.qb)={vdd} v(xcol14.xcell1.q)={vdd} v(xcol14.xcell1.qb)=0 v(xcol14.xcell2.q)=0 v(xcol14.xcell2.qb)={vdd} v(xcol14.xcell3.q)={vdd} v(xcol14.xcell3.qb)=0 v(xcol14.xcell4.q)=0 v(xcol14.xcell4.qb)={vdd} v(xcol14.xcell5.q)={vdd} v(xcol14.xcell5.qb)=0 v(xcol14.xcell6.q)=0 v(xcol14.xcell6.qb)={vdd} v(xcol14.xcell7.q)={vdd} v(xcol14.xcell7.qb)=0 v(xcol14.xcell8.q)=0 v(xcol14.xcell8.qb)={vdd} v(xcol14.xcell9.q)={vdd} v(xcol14.xcell9.qb)=0 v(xcol14.xcell10.q)=0 v(xcol14.xcell10.qb)={vdd} v(xcol14.xcell11.q)={vdd} v(xcol14.xcell11.qb)=0 v(xcol14.xcell12.q)=0 v(xcol14.xcell12.qb)={vdd} v(xcol14.xcell13.q)={vdd} v(xcol14.xcell13.qb)=0 v(xcol14.xcell14.q)=0 v(xcol14.xcell14.qb)={vdd} v(xcol14.xcell15.q)={vdd} v(xcol14.xcell15.qb)=0
.ic v(xcol15.xcell0.q)={vdd} v(xcol15.xcell0.qb)=0 v(xcol15.xcell1.q)=0 v(xcol15.xcell1.qb)={vdd} v(xcol15.xcell2.q)={vdd} v(xcol15.xcell2.qb)=0 v(xcol15.xcell3.q)=0 v(xcol15.xcell3.qb)={vdd} v(xcol15.xcell4.q)={vdd} v(xcol15.xcell4.qb)=0 v(xcol15.xcell5.q)=0 v(xcol15.xcell5.qb)={vdd} v(xcol15.xcell6.q)={vdd} v(xcol15.xcell6.qb)=0 v(xcol15.xcell7.q)=0 v(xcol15.xcell7.qb)={vdd} v(xcol15.xcell8.q)={vdd} v(xcol15.xcell8.qb)=0 v(xcol15.xcell9.q)=0 v(xcol15.xcell9.qb)={vdd} v(xcol15.xcell10.q)={vdd} v(xcol15.xcell10.qb)=0 v(xcol15.xcell11.q)=0 v(xcol15.xcell11.qb)={vdd} v(xcol15.xcell12.q)={vdd} v(xcol15.xcell12.qb)=0 v(xcol15.xcell13.q)=0 v(xcol15.xcell13.qb)={vdd} v(xcol15.xcell14.q)={vdd} v(xcol15.xcell14.qb)=0 v(xcol15.xcell15.q)=0 v(xcol15.xcell15.qb)={vdd}

* Leakage settles within a few hundred ns, and the figures come from the last 100 ns. The macro's
* change from the window 200 ns earlier shows how settled they are.
.tran 1n 600n

* the array: the 16 columns' periphery and cells, and the replica, on both supplies
.meas tran standby_leakage_na avg par('-(i(varr_vdd)+i(varr_vdda))*1e9') from=500n to=600n
.meas tran cell_leakage_na avg par('-i(varr_vdda)*1e9') from=500n to=600n

* the whole macro, from all four supply sources
.meas tran macro_vdd_na avg par('-(i(vvdd)+i(varr_vdd))*1e9') from=500n to=600n
.meas tran macro_vdda_na avg par('-(i(vvdda)+i(varr_vdda))*1e9') from=500n to=600n
.meas tran macro_standby_na param='macro_vdd_na+macro_vdda_na'

* settling
.meas tran macro_early_na avg par('-(i(vvdd)+i(varr_vdd)+i(vvdda)+i(varr_vdda))*1e9') from=300n to=400n
.meas tran macro_standby_change_na param='macro_standby_na-macro_early_na'
.end
