* ocarina_dout: output latch set by the sense latch while sae is high

.subckt ocarina_dout sa sab sae q_clr_n q vdd vss
* sense latch buffers; the pull-ups are off while idle and on the read path, so L=0.18
xbufa_p sa_n sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufa_n sa_n sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufb_p sab_n sab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufb_n sab_n sab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set, low when sab has fallen during sae
xset_pa set_n sae   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset_pb set_n sab_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset_na set_n sae   set_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xset_nb set_m sab_n vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset, low when sa has fallen during sae
xrst_pa rst_n sae  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_pb rst_n sa_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_na rst_n sae  rst_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrst_nb rst_m sa_n vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch, qi = nand(set_n, qbi); every latch pull-up has L=0.18, as one of each nand is off while idle
xqi_pa qi set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqi_pb qi qbi   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqi_na qi set_n qi_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqi_nb qi_m qbi vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch, qbi = nand(rst_n, qi, q_clr_n); a low q_clr_n forces qbi high and so Q low
xqb_pa qbi rst_n   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_pb qbi qi      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_pc qbi q_clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_na qbi   rst_n   qb_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xqb_nb qb_m1 qi      qb_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xqb_nc qb_m2 q_clr_n vss   vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* Q driver, for a flip-flop D pin and about 10 fF of route; the pull-up is off while Q is 0, so
* L=0.18 and 2.0 um to keep the drive of the 1.68/0.15 it replaces
xq_p q qbi vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_n q qbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ocarina_dout
