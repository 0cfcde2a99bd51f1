* standby: array leakage with wordlines low and precharge on, and the whole macro beside it
.include ../spice/ocarina_sram16x16.sp
.include ../build/ctrl/ocarina_ctrl.spice
.param vdd=1.8 vdda=1.8

* array: 16 columns and the replica on their own supplies
vcol vcol 0 {vdd}
varr vdda_arr 0 {vdda}
vcontrol vdd 0 {vdd}
xcol0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q0 vcol vdda_arr 0 ocarina_column
xcol1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q1 vcol vdda_arr 0 ocarina_column
xcol2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q2 vcol vdda_arr 0 ocarina_column
xcol3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q3 vcol vdda_arr 0 ocarina_column
xcol4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q4 vcol vdda_arr 0 ocarina_column
xcol5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q5 vcol vdda_arr 0 ocarina_column
xcol6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q6 vcol vdda_arr 0 ocarina_column
xcol7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q7 vcol vdda_arr 0 ocarina_column
xcol8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q8 vcol vdda_arr 0 ocarina_column
xcol9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q9 vcol vdda_arr 0 ocarina_column
xcol10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q10 vcol vdda_arr 0 ocarina_column
xcol11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q11 vcol vdda_arr 0 ocarina_column
xcol12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q12 vcol vdda_arr 0 ocarina_column
xcol13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q13 vcol vdda_arr 0 ocarina_column
xcol14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q14 vcol vdda_arr 0 ocarina_column
xcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso_idle sae_idle vdd q15 vcol vdda_arr 0 ocarina_column
xrep 0 0 0 0 0 0 0 sae_idle iso_idle vcol vdda_arr 0 ocarina_replica

* the whole macro, deselected with the clock low and reset released
vmac vmac 0 {vdd}
vclk clk 0 0
vcen cen 0 {vdd}
xm vmac 0 vmac clk vmac cen 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mq0 mq1 mq2 mq3 mq4 mq5 mq6 mq7 mq8 mq9 mq10 mq11 mq12 mq13 mq14 mq15 vmac 0 0 ocarina_sram16x16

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
.ic v(xm.xcol0.xcell0.q)=0 v(xm.xcol0.xcell0.qb)={vdd} v(xm.xcol0.xcell1.q)={vdd} v(xm.xcol0.xcell1.qb)=0 v(xm.xcol0.xcell2.q)=0 v(xm.xcol0.xcell2.qb)={vdd} v(xm.xcol0.xcell3.q)={vdd} v(xm.xcol0.xcell3.qb)=0 v(xm.xcol0.xcell4.q)=0 v(xm.xcol0.xcell4.qb)={vdd} v(xm.xcol0.xcell5.q)={vdd} v(xm.xcol0.xcell5.qb)=0 v(xm.xcol0.xcell6.q)=0 v(xm.xcol0.xcell6.qb)={vdd} v(xm.xcol0.xcell7.q)={vdd} v(xm.xcol0.xcell7.qb)=0 v(xm.xcol0.xcell8.q)=0 v(xm.xcol0.xcell8.qb)={vdd} v(xm.xcol0.xcell9.q)={vdd} v(xm.xcol0.xcell9.qb)=0 v(xm.xcol0.xcell10.q)=0 v(xm.xcol0.xcell10.qb)={vdd} v(xm.xcol0.xcell11.q)={vdd} v(xm.xcol0.xcell11.qb)=0 v(xm.xcol0.xcell12.q)=0 v(xm.xcol0.xcell12.qb)={vdd} v(xm.xcol0.xcell13.q)={vdd} v(xm.xcol0.xcell13.qb)=0 v(xm.xcol0.xcell14.q)=0 v(xm.xcol0.xcell14.qb)={vdd} v(xm.xcol0.xcell15.q)={vdd} v(xm.xcol0.xcell15.qb)=0
.ic v(xm.xcol1.xcell0.q)={vdd} v(xm.xcol1.xcell0.qb)=0 v(xm.xcol1.xcell1.q)=0 v(xm.xcol1.xcell1.qb)={vdd} v(xm.xcol1.xcell2.q)={vdd} v(xm.xcol1.xcell2.qb)=0 v(xm.xcol1.xcell3.q)=0 v(xm.xcol1.xcell3.qb)={vdd} v(xm.xcol1.xcell4.q)={vdd} v(xm.xcol1.xcell4.qb)=0 v(xm.xcol1.xcell5.q)=0 v(xm.xcol1.xcell5.qb)={vdd} v(xm.xcol1.xcell6.q)={vdd} v(xm.xcol1.xcell6.qb)=0 v(xm.xcol1.xcell7.q)=0 v(xm.xcol1.xcell7.qb)={vdd} v(xm.xcol1.xcell8.q)={vdd} v(xm.xcol1.xcell8.qb)=0 v(xm.xcol1.xcell9.q)=0 v(xm.xcol1.xcell9.qb)={vdd} v(xm.xcol1.xcell10.q)={vdd} v(xm.xcol1.xcell10.qb)=0 v(xm.xcol1.xcell11.q)=0 v(xm.xcol1.xcell11.qb)={vdd} v(xm.xcol1.xcell12.q)={vdd} v(xm.xcol1.xcell12.qb)=0 v(xm.xcol1.xcell13.q)=0 v(xm.xcol1.xcell13.qb)={vdd} v(xm.xcol1.xcell14.q)={vdd} v(xm.xcol1.xcell14.qb)=0 v(xm.xcol1.xcell15.q)=0 v(xm.xcol1.xcell15.qb)={vdd}
.ic v(xm.xcol2.xcell0.q)=0 v(xm.xcol2.xcell0.qb)={vdd} v(xm.xcol2.xcell1.q)={vdd} v(xm.xcol2.xcell1.qb)=0 v(xm.xcol2.xcell2.q)=0 v(xm.xcol2.xcell2.qb)={vdd} v(xm.xcol2.xcell3.q)={vdd} v(xm.xcol2.xcell3.qb)=0 v(xm.xcol2.xcell4.q)=0 v(xm.xcol2.xcell4.qb)={vdd} v(xm.xcol2.xcell5.q)={vdd} v(xm.xcol2.xcell5.qb)=0 v(xm.xcol2.xcell6.q)=0 v(xm.xcol2.xcell6.qb)={vdd} v(xm.xcol2.xcell7.q)={vdd} v(xm.xcol2.xcell7.qb)=0 v(xm.xcol2.xcell8.q)=0 v(xm.xcol2.xcell8.qb)={vdd} v(xm.xcol2.xcell9.q)={vdd} v(xm.xcol2.xcell9.qb)=0 v(xm.xcol2.xcell10.q)=0 v(xm.xcol2.xcell10.qb)={vdd} v(xm.xcol2.xcell11.q)={vdd} v(xm.xcol2.xcell11.qb)=0 v(xm.xcol2.xcell12.q)=0 v(xm.xcol2.xcell12.qb)={vdd} v(xm.xcol2.xcell13.q)={vdd} v(xm.xcol2.xcell13.qb)=0 v(xm.xcol2.xcell14.q)=0 v(xm.xcol2.xcell14.qb)={vdd} v(xm.xcol2.xcell15.q)={vdd} v(xm.xcol2.xcell15.qb)=0
.ic v(xm.xcol3.xcell0.q)={vdd} v(xm.xcol3.xcell0.qb)=0 v(xm.xcol3.xcell1.q)=0 v(xm.xcol3.xcell1.qb)={vdd} v(xm.xcol3.xcell2.q)={vdd} v(xm.xcol3.xcell2.qb)=0 v(xm.xcol3.xcell3.q)=0 v(xm.xcol3.xcell3.qb)={vdd} v(xm.xcol3.xcell4.q)={vdd} v(xm.xcol3.xcell4.qb)=0 v(xm.xcol3.xcell5.q)=0 v(xm.xcol3.xcell5.qb)={vdd} v(xm.xcol3.xcell6.q)={vdd} v(xm.xcol3.xcell6.qb)=0 v(xm.xcol3.xcell7.q)=0 v(xm.xcol3.xcell7.qb)={vdd} v(xm.xcol3.xcell8.q)={vdd} v(xm.xcol3.xcell8.qb)=0 v(xm.xcol3.xcell9.q)=0 v(xm.xcol3.xcell9.qb)={vdd} v(xm.xcol3.xcell10.q)={vdd} v(xm.xcol3.xcell10.qb)=0 v(xm.xcol3.xcell11.q)=0 v(xm.xcol3.xcell11.qb)={vdd} v(xm.xcol3.xcell12.q)={vdd} v(xm.xcol3.xcell12.qb)=0 v(xm.xcol3.xcell13.q)=0 v(xm.xcol3.xcell13.qb)={vdd} v(xm.xcol3.xcell14.q)={vdd} v(xm.xcol3.xcell14.qb)=0 v(xm.xcol3.xcell15.q)=0 v(xm.xcol3.xcell15.qb)={vdd}
.ic v(xm.xcol4.xcell0.q)=0 v(xm.xcol4.xcell0.qb)={vdd} v(xm.xcol4.xcell1.q)={vdd} v(xm.xcol4.xcell1.qb)=0 v(xm.xcol4.xcell2.q)=0 v(xm.xcol4.xcell2.qb)={vdd} v(xm.xcol4.xcell3.q)={vdd} v(xm.xcol4.xcell3.qb)=0 v(xm.xcol4.xcell4.q)=0 v(xm.xcol4.xcell4.qb)={vdd} v(xm.xcol4.xcell5.q)={vdd} v(xm.xcol4.xcell5.qb)=0 v(xm.xcol4.xcell6.q)=0 v(xm.xcol4.xcell6.qb)={vdd} v(xm.xcol4.xcell7.q)={vdd} v(xm.xcol4.xcell7.qb)=0 v(xm.xcol4.xcell8.q)=0 v(xm.xcol4.xcell8.qb)={vdd} v(xm.xcol4.xcell9.q)={vdd} v(xm.xcol4.xcell9.qb)=0 v(xm.xcol4.xcell10.q)=0 v(xm.xcol4.xcell10.qb)={vdd} v(xm.xcol4.xcell11.q)={vdd} v(xm.xcol4.xcell11.qb)=0 v(xm.xcol4.xcell12.q)=0 v(xm.xcol4.xcell12.qb)={vdd} v(xm.xcol4.xcell13.q)={vdd} v(xm.xcol4.xcell13.qb)=0 v(xm.xcol4.xcell14.q)=0 v(xm.xcol4.xcell14.qb)={vdd} v(xm.xcol4.xcell15.q)={vdd} v(xm.xcol4.xcell15.qb)=0
.ic v(xm.xcol5.xcell0.q)={vdd} v(xm.xcol5.xcell0.qb)=0 v(xm.xcol5.xcell1.q)=0 v(xm.xcol5.xcell1.qb)={vdd} v(xm.xcol5.xcell2.q)={vdd} v(xm.xcol5.xcell2.qb)=0 v(xm.xcol5.xcell3.q)=0 v(xm.xcol5.xcell3.qb)={vdd} v(xm.xcol5.xcell4.q)={vdd} v(xm.xcol5.xcell4.qb)=0 v(xm.xcol5.xcell5.q)=0 v(xm.xcol5.xcell5.qb)={vdd} v(xm.xcol5.xcell6.q)={vdd} v(xm.xcol5.xcell6.qb)=0 v(xm.xcol5.xcell7.q)=0 v(xm.xcol5.xcell7.qb)={vdd} v(xm.xcol5.xcell8.q)={vdd} v(xm.xcol5.xcell8.qb)=0 v(xm.xcol5.xcell9.q)=0 v(xm.xcol5.xcell9.qb)={vdd} v(xm.xcol5.xcell10.q)={vdd} v(xm.xcol5.xcell10.qb)=0 v(xm.xcol5.xcell11.q)=0 v(xm.xcol5.xcell11.qb)={vdd} v(xm.xcol5.xcell12.q)={vdd} v(xm.xcol5.xcell12.qb)=0 v(xm.xcol5.xcell13.q)=0 v(xm.xcol5.xcell13.qb)={vdd} v(xm.xcol5.xcell14.q)={vdd} v(xm.xcol5.xcell14.qb)=0 v(xm.xcol5.xcell15.q)=0 v(xm.xcol5.xcell15.qb)={vdd}
.ic v(xm.xcol6.xcell0.q)=0 v(xm.xcol6.xcell0.qb)={vdd} v(xm.xcol6.xcell1.q)={vdd} v(xm.xcol6.xcell1.qb)=0 v(xm.xcol6.xcell2.q)=0 v(xm.xcol6.xcell2.qb)={vdd} v(xm.xcol6.xcell3.q)={vdd} v(xm.xcol6.xcell3.qb)=0 v(xm.xcol6.xcell4.q)=0 v(xm.xcol6.xcell4.qb)={vdd} v(xm.xcol6.xcell5.q)={vdd} v(xm.xcol6.xcell5.qb)=0 v(xm.xcol6.xcell6.q)=0 v(xm.xcol6.xcell6.qb)={vdd} v(xm.xcol6.xcell7.q)={vdd} v(xm.xcol6.xcell7.qb)=0 v(xm.xcol6.xcell8.q)=0 v(xm.xcol6.xcell8.qb)={vdd} v(xm.xcol6.xcell9.q)={vdd} v(xm.xcol6.xcell9.qb)=0 v(xm.xcol6.xcell10.q)=0 v(xm.xcol6.xcell10.qb)={vdd} v(xm.xcol6.xcell11.q)={vdd} v(xm.xcol6.xcell11.qb)=0 v(xm.xcol6.xcell12.q)=0 v(xm.xcol6.xcell12.qb)={vdd} v(xm.xcol6.xcell13.q)={vdd} v(xm.xcol6.xcell13.qb)=0 v(xm.xcol6.xcell14.q)=0 v(xm.xcol6.xcell14.qb)={vdd} v(xm.xcol6.xcell15.q)={vdd} v(xm.xcol6.xcell15.qb)=0
.ic v(xm.xcol7.xcell0.q)={vdd} v(xm.xcol7.xcell0.qb)=0 v(xm.xcol7.xcell1.q)=0 v(xm.xcol7.xcell1.qb)={vdd} v(xm.xcol7.xcell2.q)={vdd} v(xm.xcol7.xcell2.qb)=0 v(xm.xcol7.xcell3.q)=0 v(xm.xcol7.xcell3.qb)={vdd} v(xm.xcol7.xcell4.q)={vdd} v(xm.xcol7.xcell4.qb)=0 v(xm.xcol7.xcell5.q)=0 v(xm.xcol7.xcell5.qb)={vdd} v(xm.xcol7.xcell6.q)={vdd} v(xm.xcol7.xcell6.qb)=0 v(xm.xcol7.xcell7.q)=0 v(xm.xcol7.xcell7.qb)={vdd} v(xm.xcol7.xcell8.q)={vdd} v(xm.xcol7.xcell8.qb)=0 v(xm.xcol7.xcell9.q)=0 v(xm.xcol7.xcell9.qb)={vdd} v(xm.xcol7.xcell10.q)={vdd} v(xm.xcol7.xcell10.qb)=0 v(xm.xcol7.xcell11.q)=0 v(xm.xcol7.xcell11.qb)={vdd} v(xm.xcol7.xcell12.q)={vdd} v(xm.xcol7.xcell12.qb)=0 v(xm.xcol7.xcell13.q)=0 v(xm.xcol7.xcell13.qb)={vdd} v(xm.xcol7.xcell14.q)={vdd} v(xm.xcol7.xcell14.qb)=0 v(xm.xcol7.xcell15.q)=0 v(xm.xcol7.xcell15.qb)={vdd}
.ic v(xm.xcol8.xcell0.q)=0 v(xm.xcol8.xcell0.qb)={vdd} v(xm.xcol8.xcell1.q)={vdd} v(xm.xcol8.xcell1.qb)=0 v(xm.xcol8.xcell2.q)=0 v(xm.xcol8.xcell2.qb)={vdd} v(xm.xcol8.xcell3.q)={vdd} v(xm.xcol8.xcell3.qb)=0 v(xm.xcol8.xcell4.q)=0 v(xm.xcol8.xcell4.qb)={vdd} v(xm.xcol8.xcell5.q)={vdd} v(xm.xcol8.xcell5.qb)=0 v(xm.xcol8.xcell6.q)=0 v(xm.xcol8.xcell6.qb)={vdd} v(xm.xcol8.xcell7.q)={vdd} v(xm.xcol8.xcell7.qb)=0 v(xm.xcol8.xcell8.q)=0 v(xm.xcol8.xcell8.qb)={vdd} v(xm.xcol8.xcell9.q)={vdd} v(xm.xcol8.xcell9.qb)=0 v(xm.xcol8.xcell10.q)=0 v(xm.xcol8.xcell10.qb)={vdd} v(xm.xcol8.xcell11.q)={vdd} v(xm.xcol8.xcell11.qb)=0 v(xm.xcol8.xcell12.q)=0 v(xm.xcol8.xcell12.qb)={vdd} v(xm.xcol8.xcell13.q)={vdd} v(xm.xcol8.xcell13.qb)=0 v(xm.xcol8.xcell14.q)=0 v(xm.xcol8.xcell14.qb)={vdd} v(xm.xcol8.xcell15.q)={vdd} v(xm.xcol8.xcell15.qb)=0
.ic v(xm.xcol9.xcell0.q)={vdd} v(xm.xcol9.xcell0.qb)=0 v(xm.xcol9.xcell1.q)=0 v(xm.xcol9.xcell1.qb)={vdd} v(xm.xcol9.xcell2.q)={vdd} v(xm.xcol9.xcell2.qb)=0 v(xm.xcol9.xcell3.q)=0 v(xm.xcol9.xcell3.qb)={vdd} v(xm.xcol9.xcell4.q)={vdd} v(xm.xcol9.xcell4.qb)=0 v(xm.xcol9.xcell5.q)=0 v(xm.xcol9.xcell5.qb)={vdd} v(xm.xcol9.xcell6.q)={vdd} v(xm.xcol9.xcell6.qb)=0 v(xm.xcol9.xcell7.q)=0 v(xm.xcol9.xcell7.qb)={vdd} v(xm.xcol9.xcell8.q)={vdd} v(xm.xcol9.xcell8.qb)=0 v(xm.xcol9.xcell9.q)=0 v(xm.xcol9.xcell9.qb)={vdd} v(xm.xcol9.xcell10.q)={vdd} v(xm.xcol9.xcell10.qb)=0 v(xm.xcol9.xcell11.q)=0 v(xm.xcol9.xcell11.qb)={vdd} v(xm.xcol9.xcell12.q)={vdd} v(xm.xcol9.xcell12.qb)=0 v(xm.xcol9.xcell13.q)=0 v(xm.xcol9.xcell13.qb)={vdd} v(xm.xcol9.xcell14.q)={vdd} v(xm.xcol9.xcell14.qb)=0 v(xm.xcol9.xcell15.q)=0 v(xm.xcol9.xcell15.qb)={vdd}
.ic v(xm.xcol10.xcell0.q)=0 v(xm.xcol10.xcell0.qb)={vdd} v(xm.xcol10.xcell1.q)={vdd} v(xm.xcol10.xcell1.qb)=0 v(xm.xcol10.xcell2.q)=0 v(xm.xcol10.xcell2.qb)={vdd} v(xm.xcol10.xcell3.q)={vdd} v(xm.xcol10.xcell3.qb)=0 v(xm.xcol10.xcell4.q)=0 v(xm.xcol10.xcell4.qb)={vdd} v(xm.xcol10.xcell5.q)={vdd} v(xm.xcol10.xcell5.qb)=0 v(xm.xcol10.xcell6.q)=0 v(xm.xcol10.xcell6.qb)={vdd} v(xm.xcol10.xcell7.q)={vdd} v(xm.xcol10.xcell7.qb)=0 v(xm.xcol10.xcell8.q)=0 v(xm.xcol10.xcell8.qb)={vdd} v(xm.xcol10.xcell9.q)={vdd} v(xm.xcol10.xcell9.qb)=0 v(xm.xcol10.xcell10.q)=0 v(xm.xcol10.xcell10.qb)={vdd} v(xm.xcol10.xcell11.q)={vdd} v(xm.xcol10.xcell11.qb)=0 v(xm.xcol10.xcell12.q)=0 v(xm.xcol10.xcell12.qb)={vdd} v(xm.xcol10.xcell13.q)={vdd} v(xm.xcol10.xcell13.qb)=0 v(xm.xcol10.xcell14.q)=0 v(xm.xcol10.xcell14.qb)={vdd} v(xm.xcol10.xcell15.q)={vdd} v(xm.xcol10.xcell15.qb)=0
.ic v(xm.xcol11.xcell0.q)={vdd} v(xm.xcol11.xcell0.qb)=0 v(xm.xcol11.xcell1.q)=0 v(xm.xcol11.xcell1.qb)={vdd} v(xm.xcol11.xcell2.q)={vdd} v(xm.xcol11.xcell2.qb)=0 v(xm.xcol11.xcell3.q)=0 v(xm.xcol11.xcell3.qb)={vdd} v(xm.xcol11.xcell4.q)={vdd} v(xm.xcol11.xcell4.qb)=0 v(xm.xcol11.xcell5.q)=0 v(xm.xcol11.xcell5.qb)={vdd} v(xm.xcol11.xcell6.q)={vdd} v(xm.xcol11.xcell6.qb)=0 v(xm.xcol11.xcell7.q)=0 v(xm.xcol11.xcell7.qb)={vdd} v(xm.xcol11.xcell8.q)={vdd} v(xm.xcol11.xcell8.qb)=0 v(xm.xcol11.xcell9.q)=0 v(xm.xcol11.xcell9.qb)={vdd} v(xm.xcol11.xcell10.q)={vdd} v(xm.xcol11.xcell10.qb)=0 v(xm.xcol11.xcell11.q)=0 v(xm.xcol11.xcell11.qb)={vdd} v(xm.xcol11.xcell12.q)={vdd} v(xm.xcol11.xcell12.qb)=0 v(xm.xcol11.xcell13.q)=0 v(xm.xcol11.xcell13.qb)={vdd} v(xm.xcol11.xcell14.q)={vdd} v(xm.xcol11.xcell14.qb)=0 v(xm.xcol11.xcell15.q)=0 v(xm.xcol11.xcell15.qb)={vdd}
.ic v(xm.xcol12.xcell0.q)=0 v(xm.xcol12.xcell0.qb)={vdd} v(xm.xcol12.xcell1.q)={vdd} v(xm.xcol12.xcell1.qb)=0 v(xm.xcol12.xcell2.q)=0 v(xm.xcol12.xcell2.qb)={vdd} v(xm.xcol12.xcell3.q)={vdd} v(xm.xcol12.xcell3.qb)=0 v(xm.xcol12.xcell4.q)=0 v(xm.xcol12.xcell4.qb)={vdd} v(xm.xcol12.xcell5.q)={vdd} v(xm.xcol12.xcell5.qb)=0 v(xm.xcol12.xcell6.q)=0 v(xm.xcol12.xcell6.qb)={vdd} v(xm.xcol12.xcell7.q)={vdd} v(xm.xcol12.xcell7.qb)=0 v(xm.xcol12.xcell8.q)=0 v(xm.xcol12.xcell8.qb)={vdd} v(xm.xcol12.xcell9.q)={vdd} v(xm.xcol12.xcell9.qb)=0 v(xm.xcol12.xcell10.q)=0 v(xm.xcol12.xcell10.qb)={vdd} v(xm.xcol12.xcell11.q)={vdd} v(xm.xcol12.xcell11.qb)=0 v(xm.xcol12.xcell12.q)=0 v(xm.xcol12.xcell12.qb)={vdd} v(xm.xcol12.xcell13.q)={vdd} v(xm.xcol12.xcell13.qb)=0 v(xm.xcol12.xcell14.q)=0 v(xm.xcol12.xcell14.qb)={vdd} v(xm.xcol12.xcell15.q)={vdd} v(xm.xcol12.xcell15.qb)=0
.ic v(xm.xcol13.xcell0.q)={vdd} v(xm.xcol13.xcell0.qb)=0 v(xm.xcol13.xcell1.q)=0 v(xm.xcol13.xcell1.qb)={vdd} v(xm.xcol13.xcell2.q)={vdd} v(xm.xcol13.xcell2.qb)=0 v(xm.xcol13.xcell3.q)=0 v(xm.xcol13.xcell3.qb)={vdd} v(xm.xcol13.xcell4.q)={vdd} v(xm.xcol13.xcell4.qb)=0 v(xm.xcol13.xcell5.q)=0 v(xm.xcol13.xcell5.qb)={vdd} v(xm.xcol13.xcell6.q)={vdd} v(xm.xcol13.xcell6.qb)=0 v(xm.xcol13.xcell7.q)=0 v(xm.xcol13.xcell7.qb)={vdd} v(xm.xcol13.xcell8.q)={vdd} v(xm.xcol13.xcell8.qb)=0 v(xm.xcol13.xcell9.q)=0 v(xm.xcol13.xcell9.qb)={vdd} v(xm.xcol13.xcell10.q)={vdd} v(xm.xcol13.xcell10.qb)=0 v(xm.xcol13.xcell11.q)=0 v(xm.xcol13.xcell11.qb)={vdd} v(xm.xcol13.xcell12.q)={vdd} v(xm.xcol13.xcell12.qb)=0 v(xm.xcol13.xcell13.q)=0 v(xm.xcol13.xcell13.qb)={vdd} v(xm.xcol13.xcell14.q)={vdd} v(xm.xcol13.xcell14.qb)=0 v(xm.xcol13.xcell15.q)=0 v(xm.xcol13.xcell15.qb)={vdd}
.ic v(xm.xcol14.xcell0.q)=0 v(xm.xcol14.xcell0.qb)={vdd} v(xm.xcol14.xcell1.q)={vdd} v(xm.xcol14.xcell1.qb)=0 v(xm.xcol14.xcell2.q)=0 v(xm.xcol14.xcell2.qb)={vdd} v(xm.xcol14.xcell3.q)={vdd} v(xm.xcol14.xcell3.qb)=0 v(xm.xcol14.xcell4.q)=0 v(xm.xcol14.xcell4.qb)={vdd} v(xm.xcol14.xcell5.q)={vdd} v(xm.xcol14.xcell5.qb)=0 v(xm.xcol14.xcell6.q)=0 v(xm.xcol14.xcell6.qb)={vdd} v(xm.xcol14.xcell7.q)={vdd} v(xm.xcol14.xcell7.qb)=0 v(xm.xcol14.xcell8.q)=0 v(xm.xcol14.xcell8.qb)={vdd} v(xm.xcol14.xcell9.q)={vdd} v(xm.xcol14.xcell9.qb)=0 v(xm.xcol14.xcell10.q)=0 v(xm.xcol14.xcell10.qb)={vdd} v(xm.xcol14.xcell11.q)={vdd} v(xm.xcol14.xcell11.qb)=0 v(xm.xcol14.xcell12.q)=0 v(xm.xcol14.xcell12.qb)={vdd} v(xm.xcol14.xcell13.q)={vdd} v(xm.xcol14.xcell13.qb)=0 v(xm.xcol14.xcell14.q)=0 v(xm.xcol14.xcell14.qb)={vdd} v(xm.xcol14.xcell15.q)={vdd} v(xm.xcol14.xcell15.qb)=0
.ic v(xm.xcol15.xcell0.q)={vdd} v(xm.xcol15.xcell0.qb)=0 v(xm.xcol15.xcell1.q)=0 v(xm.xcol15.xcell1.qb)={vdd} v(xm.xcol15.xcell2.q)={vdd} v(xm.xcol15.xcell2.qb)=0 v(xm.xcol15.xcell3.q)=0 v(xm.xcol15.xcell3.qb)={vdd} v(xm.xcol15.xcell4.q)={vdd} v(xm.xcol15.xcell4.qb)=0 v(xm.xcol15.xcell5.q)=0 v(xm.xcol15.xcell5.qb)={vdd} v(xm.xcol15.xcell6.q)={vdd} v(xm.xcol15.xcell6.qb)=0 v(xm.xcol15.xcell7.q)=0 v(xm.xcol15.xcell7.qb)={vdd} v(xm.xcol15.xcell8.q)={vdd} v(xm.xcol15.xcell8.qb)=0 v(xm.xcol15.xcell9.q)=0 v(xm.xcol15.xcell9.qb)={vdd} v(xm.xcol15.xcell10.q)={vdd} v(xm.xcol15.xcell10.qb)=0 v(xm.xcol15.xcell11.q)=0 v(xm.xcol15.xcell11.qb)={vdd} v(xm.xcol15.xcell12.q)={vdd} v(xm.xcol15.xcell12.qb)=0 v(xm.xcol15.xcell13.q)=0 v(xm.xcol15.xcell13.qb)={vdd} v(xm.xcol15.xcell14.q)={vdd} v(xm.xcol15.xcell14.qb)=0 v(xm.xcol15.xcell15.q)=0 v(xm.xcol15.xcell15.qb)={vdd}

* leakage settles within a few hundred ns; a failed operating point must not leave a latch unsettled
.tran 1n 400n
.meas tran standby_leakage_na avg par('-(i(vcol)+i(varr))*1e9') from=300n to=400n
.meas tran cell_leakage_na avg par('-i(varr)*1e9') from=300n to=400n
.meas tran macro_standby_na avg par('-i(vmac)*1e9') from=300n to=400n
.end
