* hold: a write held for 100 us with the clock high, while Q holds an earlier read of a 1
.include ../spice/ocarina_replica.sp
.include ../spice/ocarina_rowdec.sp
.include ../spice/ocarina_column.sp
.param vdd=1.8 vdda=1.8

* The blocks first sit deselected after reset, precharge on and every enable low, long enough to
* settle, and their current is averaged over t_quiet before the first cycle. Cycle 0 then writes
* a 1 into word 5 and cycle 1 reads it into Q. Cycle 2 writes a 0 into word 10 and holds the
* clock high for t_hold; the current of its last t_held is set against the deselected one. Code 0
* enables the most replica cells, so rbl sees the most leakage.
.param trim_code=0
.param t_first=3u t_quiet=2u t_cycle=20n t_hold=100u t_held=50u
.param t_clk_on=1n t_clk_off=11n t_pre_on=12n t_setup=16n
.param t_read={t_first + t_cycle} t_write={t_first + 2*t_cycle}
.param t_release={t_write + t_clk_on + t_hold} t_stop={t_release + 20n}

* block supplies, ramped with precharge on
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})

* bench supply
vbench vbench 0 {vdd}

* logic sources
vclk clk_src 0 pwl(0 0
+ {t_first + t_clk_on} 0 {t_first + t_clk_on + 100p} {vdd} {t_first + t_clk_off} {vdd} {t_first + t_clk_off + 100p} 0
+ {t_read + t_clk_on} 0 {t_read + t_clk_on + 100p} {vdd} {t_read + t_clk_off} {vdd} {t_read + t_clk_off + 100p} 0
+ {t_write + t_clk_on} 0 {t_write + t_clk_on + 100p} {vdd} {t_release} {vdd} {t_release + 100p} 0)
vpre_n pre_n_src 0 pwl(0 0
+ {t_first} 0 {t_first + 100p} {vdd} {t_first + t_pre_on} {vdd} {t_first + t_pre_on + 100p} 0
+ {t_read} 0 {t_read + 100p} {vdd} {t_read + t_pre_on} {vdd} {t_read + t_pre_on + 100p} 0
+ {t_write} 0 {t_write + 100p} {vdd} {t_release + 1n} {vdd} {t_release + 1.1n} 0)
vwr_en wr_en_src 0 pwl(0 0
+ {t_first + t_clk_on} 0 {t_first + t_clk_on + 100p} {vdd} {t_first + t_clk_off} {vdd} {t_first + t_clk_off + 100p} 0
+ {t_write + t_clk_on} 0 {t_write + t_clk_on + 100p} {vdd} {t_release} {vdd} {t_release + 100p} 0)
vrd_en rd_en_src 0 pwl(0 0 {t_first + t_setup} 0 {t_first + t_setup + 100p} {vdd} {t_read + t_setup} {vdd} {t_read + t_setup + 100p} 0)
vq_clr_n q_clr_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
vd d_src 0 pwl(0 {vdd} {t_read + t_setup} {vdd} {t_read + t_setup + 100p} 0)
va0 a0_src 0 pwl(0 {vdd} {t_read + t_setup} {vdd} {t_read + t_setup + 100p} 0)
va1 a1_src 0 pwl(0 0 {t_read + t_setup} 0 {t_read + t_setup + 100p} {vdd})
va2 a2_src 0 pwl(0 {vdd} {t_read + t_setup} {vdd} {t_read + t_setup + 100p} 0)
va3 a3_src 0 pwl(0 0 {t_read + t_setup} 0 {t_read + t_setup + 100p} {vdd})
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

* wordline enable from the same kit cells as in the logic, so a read stops once sae is up
xdone sae vbench clk 0 0 vbench vbench done sky130_fd_sc_hd__dfrtp_1
xstop rd_en done 0 0 vbench vbench read_stop_n sky130_fd_sc_hd__nand2_1
xwl_en clk vbench read_stop_n 0 0 vbench vbench wl_en sky130_fd_sc_hd__and3_2

* blocks
xdec a0 a1 a2 a3 wl_en rd_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rsel stop_n vdd 0 ocarina_rowdec
xrep rsel pre_n rd_en trim0 trim1 trim2 sae stop_n iso vdd vdda 0 ocarina_replica
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d iso sae q_clr_n q vdd vdda 0 ocarina_column

* other 15 columns on sae, wl5 and wl10, lumped as in the replica bench; the wordline lumps sit
* on the bench supply so that their junction leakage stays out of the blocks' current
xiso_lump vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.6 as=14.6 pd=101.38 ps=101.38
xsae_dout_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.65 as=3.65 pd=25.78 ps=25.78
xsae_tail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsae_dout_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.31 as=7.31 pd=50.98 ps=50.98
csae sae 0 37.9f
ciso iso 0 18.9f
xwl5_low 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl5_high vbench wl5 vbench 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl5 wl5 0 18.2f
xwl10_low 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
xwl10_high vbench wl10 vbench 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18 ad=1.83 as=1.83 pd=13.18 ps=13.18
cwl10 wl10 0 18.2f

* Seed the cells at power-up, even rows holding a 1 and odd rows a 0, because a symmetric cell
* would otherwise ramp up at its metastable point.
.ic v(xcol.xcell0.q)=0.3 v(xcol.xcell1.qb)=0.3 v(xcol.xcell2.q)=0.3 v(xcol.xcell3.qb)=0.3 v(xcol.xcell4.q)=0.3 v(xcol.xcell5.qb)=0.3 v(xcol.xcell6.q)=0.3 v(xcol.xcell7.qb)=0.3
.ic v(xcol.xcell8.q)=0.3 v(xcol.xcell9.qb)=0.3 v(xcol.xcell10.q)=0.3 v(xcol.xcell11.qb)=0.3 v(xcol.xcell12.q)=0.3 v(xcol.xcell13.qb)=0.3 v(xcol.xcell14.q)=0.3 v(xcol.xcell15.qb)=0.3

* Q load, a flip-flop D pin and 10 fF of route
xqff 0 q 0 0 vbench vbench qff sky130_fd_sc_hd__dfxtp_1
cq q 0 10f

.save v(sae) v(q) v(xrep.rbl) i(vvdd) i(vvdda)

* Steps may grow to 1 us in the hold, where nothing switches. Every edge starts at a source
* breakpoint, where ngspice cuts the step, and the edges land within 5 ps of a run with 10 ps
* steps. Gear keeps the peaks free of trapezoidal ringing.
.option method=gear trtol=1
.tran 1n {t_stop} 0 1u

* the hold runs from the write's precharge release to the end of the run
.meas tran q_held find v(q) at={t_write}
.meas tran q_min min v(q) from={t_write} to={t_stop}
.meas tran q_max max v(q) from={t_write} to={t_stop}
.meas tran hold_q_level_mv param='q_held*1000'
.meas tran hold_q_change_mv param='max(q_max - q_held, q_held - q_min)*1000'
.meas tran sae_peak max v(sae) from={t_write} to={t_stop}
.meas tran rbl_start find v(xrep.rbl) at={t_write}
.meas tran rbl_min min v(xrep.rbl) from={t_write} to={t_stop}
.meas tran hold_sae_peak_mv param='sae_peak*1000'
.meas tran hold_rbl_min_mv param='rbl_min*1000'

* A floating rbl droops by only about 20 mV in the hold at fs_hot and ff_hot, far from firing sae,
* so the droop is the figure that tells a held rbl from a floating one.
.meas tran hold_rbl_droop_mv param='(rbl_start - rbl_min)*1000'

* block supply current, deselected and in the held write; vvdd and vvdda feed only the column,
* the replica and the row decoder
.meas tran deselected_vdd avg i(vvdd) from={t_first - t_quiet} to={t_first}
.meas tran deselected_vdda avg i(vvdda) from={t_first - t_quiet} to={t_first}
.meas tran write_vdd avg i(vvdd) from={t_release - t_held} to={t_release}
.meas tran write_vdda avg i(vvdda) from={t_release - t_held} to={t_release}
.meas tran hold_deselected_na param='-(deselected_vdd + deselected_vdda)*1e9'
.meas tran hold_write_na param='-(write_vdd + write_vdda)*1e9'
.meas tran hold_write_excess_na param='hold_write_na - hold_deselected_na'
.end
