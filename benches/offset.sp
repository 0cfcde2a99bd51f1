* offset: input offset of one column's sense amplifier, one mismatch sample by bisection
.include ../spice/ocarina_column.sp
.param vdd=1.8 vdda=1.8 diff=0

* Precharge is released, then both bitlines lose the same charge except for a part
* diff*t that one loses and the other keeps. A read at the default code leaves the
* bitlines about 100 mV below precharge on average, so the common part is set to that.
.param t_release=1n t_pull=1.5n t_sense=2.6n t_stop=4.5n
.param i_common=3.5u
.csparam t_pull={t_pull}
.csparam t_sense={t_sense}
.csparam t_stop={t_stop}
.csparam i_common={i_common}

vsup vdd 0 {vdd}
varr vdda 0 {vdda}
vbench vbench 0 {vdd}

* controls through kit buffers on the bench supply
vpre_n pre_n_src 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
vsae sae_src 0 pwl(0 0 {t_sense} 0 {t_sense + 100p} {vdd})
vq_clr_n q_clr_n_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xin_pre_n pre_n_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xin_q_clr_n q_clr_n_src 0 0 vbench vbench q_clr_n sky130_fd_sc_hd__buf_2

* SAE and isolation from the replica's own driver stages (spice/ocarina_replica.sp: two stages of
* two fingers to SAE, and the isolation input inverter and nand fingers with their write input
* high, as in a read), all from the end of the sense wait, here the buffered det, into the other
* 15 columns' share of their lines, lumped as in the replica bench, so that their edges are the
* macro's
xin_det sae_src 0 0 vbench vbench det sky130_fd_sc_hd__buf_2
xdrv1_f0_p det_b det vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv1_f0_n det_b det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv1_f1_p det_b det vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrv1_f1_n det_b det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrv2_f0_p sae det_b vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xdrv2_f0_n sae det_b 0 0 sky130_fd_pr__nfet_01v8 w=3.81 l=0.15 ad=1.105 as=1.105 pd=8.2 ps=8.2
xdrv2_f1_p sae det_b vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xdrv2_f1_n sae det_b 0 0 sky130_fd_pr__nfet_01v8 w=3.81 l=0.15 ad=1.105 as=1.105 pd=8.2 ps=8.2
xiso_in_p det_n det vbench vbench sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xiso_in_n det_n det 0 0 sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xiso_f0_p0 iso det_n vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f0_p1 iso vbench vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f0_n0 iso det_n iso_m0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_f0_n1 iso_m0 vbench 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_f1_p0 iso det_n vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f1_p1 iso vbench vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f1_n0 iso det_n iso_m1 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_f1_n1 iso_m1 vbench 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_f2_p0 iso det_n vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f2_p1 iso vbench vbench vbench sky130_fd_pr__pfet_01v8 w=7.62 l=0.18 ad=2.21 as=2.21 pd=15.82 ps=15.82
xiso_f2_n0 iso det_n iso_m2 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_f2_n1 iso_m2 vbench 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xiso_lump vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.6 as=14.6 pd=101.38 ps=101.38
xsae_dout_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
xsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsae_dout_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
csae sae 0 37.9f
ciso iso 0 18.9f

* the column, every wordline and the write driver off
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 iso sae q_clr_n q vdd vdda 0 ocarina_column

* cells hold a checkerboard, as written; a cell left at its metastable point resolves on the
* first edge that reaches it and kicks the bitlines through its coupling to them
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdda} v(xcol.xcell1.q)={vdda} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdda} v(xcol.xcell3.q)={vdda} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdda} v(xcol.xcell5.q)={vdda} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdda} v(xcol.xcell7.q)={vdda} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdda} v(xcol.xcell9.q)={vdda} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdda} v(xcol.xcell11.q)={vdda} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdda} v(xcol.xcell13.q)={vdda} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdda} v(xcol.xcell15.q)={vdda} v(xcol.xcell15.qb)=0

* Q load, a flip-flop D pin and 10 fF of route
xqff 0 q 0 0 vbench vbench qff sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

* charge drawn off the floating bitlines, ending before SAE rises
ibl xcol.bl 0 pwl(0 0 {t_pull} 0 {t_pull + 50p} {i_common - diff} {t_sense - 100p} {i_common - diff} {t_sense - 50p} 0)
iblb xcol.blb 0 pwl(0 0 {t_pull} 0 {t_pull + 50p} {i_common + diff} {t_sense - 100p} {i_common + diff} {t_sense - 50p} 0)

.save v(q) v(xcol.bl) v(xcol.blb) v(xcol.sa) v(xcol.sab) v(sae)

.control
* Each decision is a transient with steps of at most 40 ps. Against 10 ps it moved samples by about
* 1% (0.1 mV) and takes 45% off the bench, which runs 300 times in CI.
* Bisection on diff, judged on which latch node is higher at the end. Near its offset the latch
* sits close to its balance point for a nanosecond or more at the cold corners, and a decision
* taken from Q, cleared low, counted every late resolution as a low and moved the boundary.
let low = -i_common
let high = i_common
let step = 0
while step < 12
  let mid = (low + high) / 2
  alterparam diff = $&mid
  reset
  tran 40p $&t_stop
  let last = length(time) - 1
  if v(xcol.sa)[last] > v(xcol.sab)[last]
    let high = mid
  else
    let low = mid
  end
  destroy
  let step = step + 1
end

* The offset is the split that this charge would leave on two equal bitlines. Taking it from
* both drops keeps a capacitance imbalance between bl and blb in the figure.
let mid = (low + high) / 2
alterparam diff = $&mid
reset
tran 40p $&t_stop
meas tran bl_start find v(xcol.bl) at=$&t_pull
meas tran blb_start find v(xcol.blb) at=$&t_pull
meas tran bl_end find v(xcol.bl) at=$&t_sense
meas tran blb_end find v(xcol.blb) at=$&t_sense
let drops = (bl_start - bl_end) + (blb_start - blb_end)
let sa_offset_mv = mid / i_common * drops * 1000
let common_drop_mv = drops / 2 * 1000
print sa_offset_mv common_drop_mv
.endc
.end
