* ocarina_bitcell: 6T storage cell on logic rules

.subckt ocarina_bitcell bl blb wl vdda vss
* pull-ups, L=0.25 because at 0.15 the off pull-up is nearly all of a cell's leakage (3.68 of
* 3.69 nA at ff 85 C); 0.42/0.25 leaks about 0.04 nA
xpu_l q  qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu_r qb q  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-downs, twice the access width for read stability; L=0.18 cuts subthreshold leakage
xpd_l q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd_r qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
* access devices, about three times a pull-up's strength for write trip
xpg_l bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpg_r blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ocarina_bitcell
