* replica: lead, replica and detector delays and the split at every trim code, read drift, C_BL and C_RBL
.include ../spice/ocarina_replica.sp
.include ../spice/ocarina_rowdec.sp
.include ../spice/ocarina_column.sp
.param vdd=1.8 vdda=1.8
.param code_first=4 code_next=5

* Cycles 1 to 10 read word 5, seeded with a 1, at code_first. The code changes in the precharge
* after read 10, and cycle 11 reads at code_next. The last run goes on to cycle 12, which measures
* the bitline and rbl capacitances.
.param t_first=70n t_cycle=10n
.param t_clk_on=1n t_clk_off=5n t_pre_on=6n
.param t_code={t_first + 10*t_cycle + 8n}
.param t_charge={t_first + 12*t_cycle}
.csparam vhalf={vdd/2}
.csparam vtail={0.3*vdd}
.csparam vclosed={0.9*vdd}
.csparam t_first={t_first}
.csparam t_cycle={t_cycle}
.csparam t_charge={t_charge}
.csparam t_reads={t_charge}
.csparam t_stop={t_charge + t_cycle}

* Charge step: a ramped current pulse of i_step for t_step plus one ramp moves q_step. The same
* window before the pulse gives the leakage droop, which is taken off.
.param i_step=5u t_step=1n t_ramp=100p
.param t_pulse={t_charge + 1.5n}
.csparam q_step={i_step*(t_step + t_ramp)}
.csparam t_before={t_charge + 0.3n}
.csparam t_pulse={t_pulse}
.csparam t_after={t_pulse + t_step + 2*t_ramp + 0.1n}

* block supplies, ramped with precharge on
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})

* bench supplies
vbench vbench 0 {vdd}
vprobe probe_vdd 0 {vdd}

* logic sources; pre_n stays high through the charge cycle with the clock low
vclk clk_src 0 pulse(0 {vdd} {t_first + t_cycle + t_clk_on} 100p 100p {t_clk_off - t_clk_on - 100p} {t_cycle} 11)
vpre_n pre_n_src pre_n_charge pulse(0 {vdd} {t_first + t_cycle} 100p 100p {t_pre_on - 100p} {t_cycle} 11)
vpre_n_charge pre_n_charge 0 pwl(0 0 {t_charge} 0 {t_charge + 100p} {vdd} {t_charge + 6n} {vdd} {t_charge + 6.1n} 0)

* static inputs, straight from the bench supply
vwr_en wr_en 0 0
vrd_en rd_en 0 {vdd}
vq_clr_n q_clr_n 0 pwl(0 0 60n 0 60.1n {vdd})
vd d 0 {vdd}
va0 a0 0 {vdd}
va1 a1 0 0
va2 a2 0 {vdd}
va3 a3 0 0
.param bit0_first={vdd*(code_first - 2*floor(code_first/2))} bit0_next={vdd*(code_next - 2*floor(code_next/2))}
.param bit1_first={vdd*(floor(code_first/2) - 2*floor(code_first/4))} bit1_next={vdd*(floor(code_next/2) - 2*floor(code_next/4))}
.param bit2_first={vdd*floor(code_first/4)} bit2_next={vdd*floor(code_next/4)}
vtrim0 trim0_src 0 pwl(0 {bit0_first} {t_code} {bit0_first} {t_code + 100p} {bit0_next})
vtrim1 trim1_src 0 pwl(0 {bit1_first} {t_code} {bit1_first} {t_code + 100p} {bit1_next})
vtrim2 trim2_src 0 pwl(0 {bit2_first} {t_code} {bit2_first} {t_code + 100p} {bit2_next})

* kit buffers on the bench supply
xin_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xin_pre_n pre_n_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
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
xdec a0 a1 a2 a3 wl_en rd_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rsel stop_n vdd 0 ocarina_rowdec
xrep rsel pre_n rd_en trim0 trim1 trim2 sae stop_n iso vdd vdda 0 ocarina_replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d iso sae q_clr_n q vdd vdda 0 ocarina_column

* The other 15 columns load sae and wl5 in the macro. Their gates are lumped into wide devices
* and their wiring, 2.53 fF of sae, 1.26 fF of iso and 1.21 fF of wl5 a column in the extracted
* column, into capacitors, so t_det and the split see the macro's load.
xiso_lump vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.6 as=14.6 pd=101.38 ps=101.38
xsae_dout_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
xsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsae_dout_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
csae sae 0 37.9f
ciso iso 0 18.9f
xwl5_low 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl5_high vdda wl5 vdda 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl5 wl5 0 18.2f

* Seed the cells at power-up, odd rows holding a 1 and even rows a 0, because a symmetric cell
* would otherwise ramp up at its metastable point.
.ic v(xcol.xcell0.q)=0.3 v(xcol.xcell1.qb)=0.3 v(xcol.xcell2.q)=0.3 v(xcol.xcell3.qb)=0.3 v(xcol.xcell4.q)=0.3 v(xcol.xcell5.qb)=0.3 v(xcol.xcell6.q)=0.3 v(xcol.xcell7.qb)=0.3
.ic v(xcol.xcell8.q)=0.3 v(xcol.xcell9.qb)=0.3 v(xcol.xcell10.q)=0.3 v(xcol.xcell11.qb)=0.3 v(xcol.xcell12.q)=0.3 v(xcol.xcell13.qb)=0.3 v(xcol.xcell14.q)=0.3 v(xcol.xcell15.qb)=0.3

* Q load, a flip-flop D pin's worth and 10 fF of route
cq q 0 12f

* charge steps into the floating bitline and rbl
ibl xcol.bl 0 pwl(0 0 {t_pulse} 0 {t_pulse + t_ramp} {i_step} {t_pulse + t_step + t_ramp} {i_step} {t_pulse + t_step + 2*t_ramp} 0)
irbl xrep.rbl 0 pwl(0 0 {t_pulse} 0 {t_pulse + t_ramp} {i_step} {t_pulse + t_step + t_ramp} {i_step} {t_pulse + t_step + 2*t_ramp} 0)

* A copy of the detector on a steady supply, swept down slowly while the blocks power up, gives
* its trip point.
vprobe_in probe_in 0 pwl(0 {vdd} 10n {vdd} 70n 0)
xprobe probe_in probe_out probe_vdd 0 ocarina_rbl_detector

.save v(probe_in) v(probe_out) v(clk) v(xrep.rwl) v(wl5) v(xrep.rbl) v(sae) v(iso) v(xcol.bl) v(xcol.blb) v(xcol.sa) v(xcol.sab)

* Gear with trtol=1 and steps of up to 1 ns keeps every delay within 2 ps of a run with steps of at
* most 20 ps, at under a third of its CPU time. At trtol=2 the step pattern alone moved sae by up to
* 8 ps from one read to the next at ss_cold, which the drift figure would count.
.option method=gear trtol=1

* The detector trips where its output crosses vdd/2. Delays run from 50% to 50%: t_lead from rwl
* to the wordline, t_rep from rwl to rbl at the trip point, t_det from there to sae. Each code's
* figures are from read 10 after the supply ramp. Drift is the shift of sae from the clock, read 1
* after the ramp against read 10, and the read after the code change against the same code's read
* 10, which the deterministic run makes the settled read.
.control
set worst = 0
set iso_least = 1e6
foreach code 0 1 2 3 4 5 6 7
  alterparam code_first = $code
  if $code = 7
    alterparam code_next = 0
  else
    alterparam code_next = {$code + 1}
  end
  reset
  if $code = 7
    tran 1n $&t_stop
  else
    tran 1n $&t_reads
  end

  meas tran trip_c{$code} find v(probe_in) when v(probe_out)=$&vhalf rise=1
  let value = trip_c{$code}
  set trip = "$&value"
  let split = abs(v(xcol.bl) - v(xcol.blb))
  foreach read 1 10 11
    let start = t_first + $read*t_cycle
    meas tran sae_c{$code}_r{$read} trig v(clk) val=$&vhalf rise=1 td=$&start targ v(sae) val=$&vhalf rise=1 td=$&start
  end
  let start = t_first + 10*t_cycle
  meas tran lead_c{$code} trig v(xrep.rwl) val=$&vhalf rise=1 td=$&start targ v(wl5) val=$&vhalf rise=1 td=$&start
  meas tran rep_c{$code} trig v(xrep.rwl) val=$&vhalf rise=1 td=$&start targ v(xrep.rbl) val=$trip fall=1 td=$&start
  meas tran det_c{$code} trig v(xrep.rbl) val=$trip fall=1 td=$&start targ v(sae) val=$&vhalf rise=1 td=$&start
  meas tran split_c{$code} find split when v(sae)=$&vhalf rise=1 td=$&start

  * The latch sees its own nodes, which lag the bitlines through the isolation devices. Its split
  * is taken where SAE reaches 30% of the supply, as the tail starts to conduct.
  let latch = abs(v(xcol.sa) - v(xcol.sab))
  meas tran latch_c{$code} find latch when v(sae)=$&vtail rise=1 td=$&start

  * Isolation must be closed, at 90% of the supply, by the time SAE is at 50%.
  meas tran closed_c{$code} when v(iso)=$&vclosed rise=1 td=$&start
  meas tran fired_c{$code} when v(sae)=$&vhalf rise=1 td=$&start
  let lead = (fired_c{$code} - closed_c{$code})*1e12
  let iso_lead_code{$code}_ps = lead
  if lead < $iso_least
    set iso_least = "$&lead"
  end

  * read swing, the low bitline's lowest point below the supply in read 10
  let stop = start + t_cycle
  meas tran bl_low_c{$code} min v(xcol.bl) from=$&start to=$&stop
  meas tran blb_low_c{$code} min v(xcol.blb) from=$&start to=$&stop
  let low = bl_low_c{$code}
  let other = blb_low_c{$code}
  if other < low
    let low = other
  end
  let swing_code{$code}_mv = (2*vhalf - low)*1e3

  let dv_det_code{$code}_mv = (2*vhalf - trip_c{$code})*1e3
  let t_lead_code{$code}_ps = lead_c{$code}*1e12
  let t_rep_code{$code}_ps = rep_c{$code}*1e12
  let t_det_code{$code}_ps = det_c{$code}*1e12
  let split_code{$code}_mv = split_c{$code}*1e3
  let latch_split_code{$code}_mv = latch_c{$code}*1e3
  print dv_det_code{$code}_mv t_lead_code{$code}_ps t_rep_code{$code}_ps t_det_code{$code}_ps split_code{$code}_mv latch_split_code{$code}_mv
  print iso_lead_code{$code}_ps swing_code{$code}_mv

  let shift = abs(sae_c{$code}_r1 - sae_c{$code}_r10)*1e12
  if shift > $worst
    set worst = "$&shift"
  end
  let value = sae_c{$code}_r10*1e12
  set settled{$code} = "$&value"
  let value = sae_c{$code}_r11*1e12
  set changed{$code} = "$&value"
  let value = split_c{$code}*1e3
  set split{$code} = "$&value"
  let value = (det_c{$code} - lead_c{$code})*1e12
  set margin{$code} = "$&value"
end

* capacitances, from the last run
meas tran bl_0 find v(xcol.bl) at=$&t_before
meas tran bl_1 find v(xcol.bl) at=$&t_pulse
meas tran bl_2 find v(xcol.bl) at=$&t_after
meas tran rbl_0 find v(xrep.rbl) at=$&t_before
meas tran rbl_1 find v(xrep.rbl) at=$&t_pulse
meas tran rbl_2 find v(xrep.rbl) at=$&t_after
let droop_scale = (t_after - t_pulse)/(t_pulse - t_before)
let c_bl_ff = q_step/((bl_1 - bl_2) - (bl_0 - bl_1)*droop_scale)*1e15
let c_rbl_ff = q_step/((rbl_1 - rbl_2) - (rbl_0 - rbl_1)*droop_scale)*1e15
let m = c_rbl_ff/c_bl_ff
print c_bl_ff c_rbl_ff m

* drift, after the ramp and after each code change
let drift_worst_ps = $worst
let shift = abs($changed0 - $settled1)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed1 - $settled2)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed2 - $settled3)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed3 - $settled4)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed4 - $settled5)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed5 - $settled6)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed6 - $settled7)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
let shift = abs($changed7 - $settled0)
if shift > drift_worst_ps
  let drift_worst_ps = shift
end
print drift_worst_ps

* row figures; split_code0_mv is printed with code 0
let split_step_min_mv = $split1 - $split0
let step = $split2 - $split1
if step < split_step_min_mv
  let split_step_min_mv = step
end
let step = $split3 - $split2
if step < split_step_min_mv
  let split_step_min_mv = step
end
let step = $split4 - $split3
if step < split_step_min_mv
  let split_step_min_mv = step
end
let step = $split5 - $split4
if step < split_step_min_mv
  let split_step_min_mv = step
end
let step = $split6 - $split5
if step < split_step_min_mv
  let split_step_min_mv = step
end
let step = $split7 - $split6
if step < split_step_min_mv
  let split_step_min_mv = step
end
let det_lead_margin_ps = $margin0
if $margin7 < det_lead_margin_ps
  let det_lead_margin_ps = $margin7
end
print split_step_min_mv det_lead_margin_ps
let iso_lead_ps = $iso_least
print iso_lead_ps
.endc
.end
