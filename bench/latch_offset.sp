* latch_offset: StrongARM input offset from a slow differential ramp
* ------------------------------------------------------------------
* latch_offset.sp  StrongARM offset against a differential ramp
* ------------------------------------------------------------------
* The latch is strobed at 20 MHz while its inputs, at the preamplifier's
* output common mode, ramp from -30 mV to +30 mV differential over 120
* decisions. The first decision high gives the offset to 0.5 mV.
.param cm=0.77
.param span=30m
.param edge=1n

vsupply vdd 0 {vdd}
vstb    strobe_src 0 pulse(0 {vdd} 25n {edge} {edge} 24n 50n)
xbstb   strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ramp from 0 so the first strobes settle on a low decision
vinp    inp_src 0 pwl(0 {cm-span/2} 20n {cm-span/2} 6020n {cm+span/2})
vinn    inn_src 0 pwl(0 {cm+span/2} 20n {cm+span/2} 6020n {cm-span/2})
rinp    inp_src inp 50
rinn    inn_src inn 50
xlatch  inp inn strobe out vdd 0 strongarm
cout    out 0 5f

.option reltol=1e-4

.control
set noaskquit
tran 0.1n 6000n
meas tran t_flip when v(out)=0.9 rise=1 from=40n
let latch_offset_mv = 1e3 * (v(inp) - v(inn))
meas tran latch_flip_mv find latch_offset_mv at=t_flip
let latch_offset_mv = latch_flip_mv - 0.25
print latch_offset_mv
.endc
.end
