replica  replica step against the drawn core's input conductance, by code

* ------------------------------------------------------------------
* replica.sp  Replica error against the extracted core
* ------------------------------------------------------------------
* The core is the only listed cell here that is drawn, so signoff gives
* its extraction; the replica and the bias blocks are schematic. The
* error compares the replica's settled test step, scaled by R_ref, with
* the core's Re(Yin) at 1.6 GHz at the input node (inductor, input stage
* and pad), as the calibration does.

.include circuit/lna_core.spice

* ------------------------------------------------------------------
* supply, DAC currents and booster bias
* ------------------------------------------------------------------
vsup   vdd 0 {vdd}
iref   vdd iref 20u
xgmb   vbn vcas icode vdd 0 gm_bias
xdac   iref icode code4 code3 code2 code1 code0 bias_ai bias_cg itest bias_gain ibuf vdd 0 bias_dac
vc4    code4 0 {vdd}
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0

* ------------------------------------------------------------------
* drawn core with its pad, loaded by the buffer
* ------------------------------------------------------------------
vs     src 0 dc 0 ac 1
rs     src a 50
cac    a in 20p
cpad   in 0 300f
xcore  in core_out bias_ai bias_cg bias_gain vbn vcas vdd 0 lna_core
xbuf   core_out rf_out ibuf vdd 0 buffer
cout   rf_out load 47p
rload  load 0 50

* ------------------------------------------------------------------
* replica on the main stage's sink diode
* ------------------------------------------------------------------
* Phases as in one bit of the search: the trial code settles with track
* high, track falls, then the test current is switched on.
ven    en_src 0 {vdd}
ren    en_src en 100
vtrack track_src 0 pwl(0 {vdd} 60n {vdd} 61n 0)
rtrack track_src track 100
vtest  test_src 0 pwl(0 0 100n 0 101n {vdd})
rtest  test_src test 100
xrep   bias_cg vbn vcas itest en track test vrep vref vdd 0 gm_replica
* equal loads for the preamplifier's sampling capacitors
crep   vrep 0 2p
cref   vref 0 2p
irefp  0 vref dc 0 ac 0

.control
set noaskquit
op
let vdd_level = v(vdd)
set vdd_s0 = $&vdd_level

foreach code 0 16 31
  let bitv = 0
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s0
    alter vc$bit dc = $&level
  end

  op
  ac lin 1 1.6g 1.6g
  let gin = real((v(src)-v(a))/50/v(in))
  set gin_s = $&gin

  alter vs ac = 0
  alter irefp ac = 1
  ac lin 1 1k 1k
  let rref = real(v(vref))
  set rref_s = $&rref
  alter vs ac = 1
  alter irefp ac = 0

  * settled steps after track has fallen, read just before test and 70 ns on
  tran 0.2n 180n
  meas tran vrep_idle find v(vrep) at=99n
  meas tran vrep_test find v(vrep) at=170n
  meas tran vref_idle find v(vref) at=99n
  meas tran vref_test find v(vref) at=170n
  let step_ratio = (vref_test - vref_idle)/(vrep_test - vrep_idle)
  set step_ratio_s = $&step_ratio

  let core_gin_ms_code$code = $gin_s*1e3
  let rep_error_pct_code$code = ($step_ratio_s/($rref_s*$gin_s) - 1)*100
  print core_gin_ms_code$code rep_error_pct_code$code
end
.endc

.end
