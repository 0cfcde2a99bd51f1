* write: write trip of ocarina_bitcell, the bl level at which a stored 1 flips
.include ../spice/ocarina_bitcell.sp
.param vdd=1.8 vdda=1.8

vsup vdda 0 {vdda}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xcell bl blb wl vdda 0 ocarina_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.dc vbl {vdd} 0 -1m
.meas dc write_trip_mv find par('v(bl)*1000') when v(xcell.q)=v(xcell.qb)
.end
