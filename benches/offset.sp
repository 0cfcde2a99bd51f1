* offset: input offset of the column sense amplifier, one mismatch sample by bisection
.include ../spice/ocarina_sense_amp.sp
.include ../spice/ocarina_dout.sp
.param vdd=1.8 split=0

vsup vdd 0 {vdd}

* bitlines 200 mV below precharge, split symmetrically, through 1 kOhm onto the bitline load
vbl bl_src 0 {vdd - 0.2 + split/2}
vblb blb_src 0 {vdd - 0.2 - split/2}
rbl bl_src bl 1k
rblb blb_src blb 1k
cbl bl 0 20f
cblb blb 0 20f

* sae from a kit driver with a real edge, loaded by its own share of the line
vsae sae_src 0 pwl(0 0 1n 0 1.1n {vdd})
xsaedrv sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 5f

xsa bl blb sae sa sab vdd 0 ocarina_sense_amp
xdout sa sab sae vdd q vdd 0 ocarina_dout
cq q 0 10f

.control
* Bisection on the split: a latch that resolves with sa high had more than its offset.
let low = -0.1
let high = 0.1
let step = 0
while step < 14
  let mid = (low + high) / 2
  alterparam split = $&mid
  reset
  tran 10p 2.5n
  let last = length(time) - 1
  let sa_end = v(sa)[last]
  let sab_end = v(sab)[last]
  if sa_end > sab_end
    let high = mid
  else
    let low = mid
  end
  destroy
  let step = step + 1
end
let sa_offset_mv = (low + high) / 2 * 1000
print sa_offset_mv
.endc
.end
