bias_dac  code sweep, matching and step settling of the bias DAC

* ------------------------------------------------------------------
* bias_dac.sp  code sweep and settling of the bias DAC
* ------------------------------------------------------------------

* supplies and reference
vdd_dac    vdd        0     {vdd}
vdd_ref    vdd_ref    0     {vdd}
vdd_logic  vdd_logic  0     {vdd}
i_ref      vdd_ref    iref  20u
i_code     vdd_ref    icode 20u

* code drive through standard-cell buffers
* the waveforms step from 01111 to 10000 at 20 ns for the settling run
vcode4  drive4  0  dc 0  pwl(0 0  20n 0  20.1n {vdd})
vcode3  drive3  0  dc 0  pwl(0 {vdd}  20n {vdd}  20.1n 0)
vcode2  drive2  0  dc 0  pwl(0 {vdd}  20n {vdd}  20.1n 0)
vcode1  drive1  0  dc 0  pwl(0 {vdd}  20n {vdd}  20.1n 0)
vcode0  drive0  0  dc 0  pwl(0 {vdd}  20n {vdd}  20.1n 0)
x_buffer4  drive4  0  0  vdd_logic  vdd_logic  code4  sky130_fd_sc_hd__buf_2
x_buffer3  drive3  0  0  vdd_logic  vdd_logic  code3  sky130_fd_sc_hd__buf_2
x_buffer2  drive2  0  0  vdd_logic  vdd_logic  code2  sky130_fd_sc_hd__buf_2
x_buffer1  drive1  0  0  vdd_logic  vdd_logic  code1  sky130_fd_sc_hd__buf_2
x_buffer0  drive0  0  0  vdd_logic  vdd_logic  code0  sky130_fd_sc_hd__buf_2

* device under test
x_dac  iref icode  code4 code3 code2 code1 code0  i_ai i_cg i_rep i_gain i_buf  vdd 0  bias_dac

* receivers, diode-connected as in the stages they bias
vsense_ai    i_ai    d_ai    0
vsense_cg    i_cg    d_cg    0
vsense_rep   i_rep   d_rep   0
vsense_gain  i_gain  d_gain  0
vsense_buf   i_buf   d_buf   0
xm_load_ai    d_ai    d_ai    0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_load_cg    d_cg    d_cg    0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_load_rep   d_rep   d_rep   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_load_gain  d_gain  d_gain  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xm_load_buf   d_buf   d_buf   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.control
* ------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------
let supply = 0
let dac_supply_ua = 0
let i_gain_ua = 0
let i_buf_ua = 0
let receiver_min_v = 0
let receiver_max_v = 0
op
let const.supply = v(vdd)
destroy $curplot

let current_ai = vector(32)
let current_cg = vector(32)
let current_rep = vector(32)
let code = 0
while code < 32
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*floor(code/16)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let const.current_ai[code] = i(vsense_ai)*1e6
  let const.current_cg[code] = i(vsense_cg)*1e6
  let const.current_rep[code] = i(vsense_rep)*1e6
  if code = 31
    let const.dac_supply_ua = -i(vdd_dac)*1e6
    let const.i_gain_ua = i(vsense_gain)*1e6
    let const.i_buf_ua = i(vsense_buf)*1e6
    let const.receiver_max_v = v(d_cg)
  end
  if code = 0
    let const.receiver_min_v = v(d_cg)
  end
  destroy $curplot
  let code = code + 1
end

let dac_i_code0_ua = current_cg[0]
let dac_i_code16_ua = current_cg[16]
let dac_i_code31_ua = current_cg[31]
let steps = current_cg[1,31] - current_cg[0,30]
let dac_min_step_ua = vecmin(steps)
let dac_max_step_ua = vecmax(steps)

* the range of three values is half the sum of their pairwise differences
let spread = (abs(current_ai - current_cg) + abs(current_cg - current_rep) + abs(current_rep - current_ai))/2
let mean = (current_ai + current_cg + current_rep)/3
let dac_match_pct = vecmax(100*spread/mean)

* ------------------------------------------------------------------
* Settling of the mid-scale step
* ------------------------------------------------------------------
* The DC values must match the waveforms at time zero, because the
* operating point of the transient takes them.

alter vcode4 dc = 0
alter vcode3 dc = $&supply
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
tran 10p 150n
let current = i(vsense_cg)*1e6
meas tran final_ua avg current from=130n to=150n

* 0.1 LSB is 0.06 uA
let error = abs(current - final_ua)
meas tran settled_at when error=0.06 cross=last
let dac_settle_ns = (settled_at - 20n)*1e9
print dac_settle_ns
setplot const

print dac_i_code0_ua dac_i_code16_ua dac_i_code31_ua dac_min_step_ua dac_max_step_ua dac_match_pct i_gain_ua i_buf_ua dac_supply_ua receiver_min_v receiver_max_v
.endc

.end
