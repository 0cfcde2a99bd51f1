* replica: replica delay, detector delay and bitline split at trim codes 0, 4 and 7, after a supply ramp
.include ../spice/ocarina_replica.sp
.include ../spice/ocarina_rowdec.sp
.include ../spice/ocarina_column.sp
.param vdd=1.8 vdda=1.8 trim_code=4

* cycle 0 writes a 1 into word 5 and cycles 1 to 10 read it back
.param t_first=100n t_cycle=20n t_stop={t_first + 11*t_cycle}
.param t_clk_on=1n t_clk_off=11n t_pre_on=12n
.csparam vhalf={vdd/2}
.csparam t_first={t_first}
.csparam t_cycle={t_cycle}
.csparam t_stop={t_stop}

* block supplies, ramped with precharge on
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})

* bench supply
vbench vbench 0 {vdd}

* logic sources
vclk clk_src 0 pulse(0 {vdd} {t_first + t_clk_on} 100p 100p {t_clk_off - t_clk_on - 100p} {t_cycle} 11)
vpre_n pre_n_src 0 pulse(0 {vdd} {t_first} 100p 100p {t_pre_on - 100p} {t_cycle} 11)
vwr_en wr_en_src 0 pwl(0 0 {t_first + t_clk_on} 0 {t_first + t_clk_on + 100p} {vdd} {t_first + t_clk_off} {vdd} {t_first + t_clk_off + 100p} 0)
vrd_en rd_en_src 0 pwl(0 0 {t_first + t_cycle - 4n} 0 {t_first + t_cycle - 4n + 100p} {vdd})
vq_clr_n q_clr_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
vd d_src 0 {vdd}
va0 a0_src 0 {vdd}
va1 a1_src 0 0
va2 a2_src 0 {vdd}
va3 a3_src 0 0
vtrim0 trim0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2_src 0 {vdd*floor(trim_code/4)}

* kit buffers on the bench supply
xin_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xin_pre_n pre_n_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xin_wr_en wr_en_src 0 0 vbench vbench wr_en sky130_fd_sc_hd__buf_2
xin_rd_en rd_en_src 0 0 vbench vbench rd_en sky130_fd_sc_hd__buf_2
xin_q_clr_n q_clr_n_src 0 0 vbench vbench q_clr_n sky130_fd_sc_hd__buf_2
xin_d d_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
xin_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xin_a1 a1_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xin_a2 a2_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xin_a3 a3_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xin_trim0 trim0_src 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xin_trim1 trim1_src 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xin_trim2 trim2_src 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2

* We stop each read as the logic does, with sae setting a done flop that drops wl_en and a low
* clk clearing it. A fixed wl_en pulse would drain rbl fully in every read and distort the history
* that the drift figures are meant to show.
xdone sae vbench clk 0 0 vbench vbench done sky130_fd_sc_hd__dfrtp_1
xstop rd_en done 0 0 vbench vbench read_stop_n sky130_fd_sc_hd__nand2_1
xwl_en clk vbench read_stop_n 0 0 vbench vbench wl_en sky130_fd_sc_hd__and3_2

* blocks
xdec a0 a1 a2 a3 wl_en rd_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 ocarina_rowdec
xrep rwl pre_n rd_en trim0 trim1 trim2 sae vdd vdda 0 ocarina_replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d sae q_clr_n q vdd vdda 0 ocarina_column

* The other 15 columns load sae and wl5 in the macro. Their gates are lumped into wide devices
* and their route into a capacitor, so t_det and the split see the macro's load.
xsae_iso vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
xsae_dout_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
xsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsae_dout_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
csae sae 0 9f
xwl5_low 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl5_high vdda wl5 vdda 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl5 wl5 0 9f

* Seed the cells at power-up, even rows holding a 1 and odd rows a 0, because a symmetric cell
* would otherwise ramp up at its metastable point.
.ic v(xcol.xcell0.q)=0.3 v(xcol.xcell1.qb)=0.3 v(xcol.xcell2.q)=0.3 v(xcol.xcell3.qb)=0.3 v(xcol.xcell4.q)=0.3 v(xcol.xcell5.qb)=0.3 v(xcol.xcell6.q)=0.3 v(xcol.xcell7.qb)=0.3
.ic v(xcol.xcell8.q)=0.3 v(xcol.xcell9.qb)=0.3 v(xcol.xcell10.q)=0.3 v(xcol.xcell11.qb)=0.3 v(xcol.xcell12.q)=0.3 v(xcol.xcell13.qb)=0.3 v(xcol.xcell14.q)=0.3 v(xcol.xcell15.qb)=0.3

* Q load, a flip-flop D pin and 10 fF of route
xqff 0 q 0 0 vbench vbench qff sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

.save v(rwl) v(xrep.rbl) v(sae) v(xcol.bl) v(xcol.blb)

* Gear with trtol=2 and steps of up to 1 ns keeps every delay within 1% of a run with fixed 20 ps
* steps, at under half its CPU time.
.option method=gear trtol=2

* Delays run from 50% to 50%: t_rep from rwl to rbl, t_det from rbl to sae. Figures are taken
* from read 10, and the drift is read 1 less read 10.
.control
foreach code 0 4 7
  alterparam trim_code = $code
  reset
  tran 1n $&t_stop
  let read1 = t_first + t_cycle
  let read10 = t_first + 10*t_cycle
  let split = abs(v(xcol.bl) - v(xcol.blb))
  meas tran rep_first_code{$code} trig v(rwl) val=$&vhalf rise=1 td=$&read1 targ v(xrep.rbl) val=$&vhalf fall=1 td=$&read1
  meas tran rep_last_code{$code} trig v(rwl) val=$&vhalf rise=1 td=$&read10 targ v(xrep.rbl) val=$&vhalf fall=1 td=$&read10
  meas tran det_last_code{$code} trig v(xrep.rbl) val=$&vhalf fall=1 td=$&read10 targ v(sae) val=$&vhalf rise=1 td=$&read10
  meas tran split_last_code{$code} find split when v(sae)=$&vhalf rise=1 td=$&read10
  let t_rep_code{$code}_ps = rep_last_code{$code} * 1e12
  let t_det_code{$code}_ps = det_last_code{$code} * 1e12
  let split_code{$code}_mv = split_last_code{$code} * 1e3
  let t_rep_drift_code{$code}_ps = (rep_first_code{$code} - rep_last_code{$code}) * 1e12
  print t_rep_code{$code}_ps t_det_code{$code}_ps split_code{$code}_mv t_rep_drift_code{$code}_ps
end
.endc
.end
