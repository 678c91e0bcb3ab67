jialna comparator, preamp and StrongARM latch at +/-0.5 LSB
* ------------------------------------------------------------------
* comparator.sp  Comparator decisions and noise estimate
* ------------------------------------------------------------------
* The input stage is drawn inside lna_core, so this block bench reads
* its schematic.
.include circuit/input_stage.spice

* ------------------------------------------------------------------
* Replica and reference drive
* ------------------------------------------------------------------
* Thevenin stand-ins for gm_replica. Both nodes have 50 ohm of source
* impedance, and the replica node has more capacitance than the reference
* node. The test current raises vref by step and vrep by step -/+ lsb/2,
* and vrep's idle level moves by shift between decisions, as a new trial
* code moves it. step, lsb and vq are replaced before the decisions by
* what the real replica below gives at this corner.
.param step=5m
.param lsb=60u
.param vq=0.8
.param shift=20m
.param edge=1n

vref_step ref_src 0 pwl(0 0
+  400n 0    {400n+edge} {step}  500n {step}  {500n+edge} 0
+  600n 0    {600n+edge} {step}  700n {step}  {700n+edge} 0
+  800n 0    {800n+edge} {step}  900n {step}  {900n+edge} 0)
rref      ref_src vref 50
cref      vref 0 0.2p

vrep_step rep_src 0 pwl(0 {vq}
+  400n {vq}        {400n+edge} {vq+step-lsb/2}        500n {vq+step-lsb/2}        {500n+edge} {vq+shift}
+  600n {vq+shift}  {600n+edge} {vq+shift+step+lsb/2}  700n {vq+shift+step+lsb/2}  {700n+edge} {vq}
+  800n {vq}        {800n+edge} {vq+step-lsb/2}        900n {vq+step-lsb/2}        {900n+edge} {vq})
rrep      rep_src vrep 50
crep      vrep 0 2p

vlsb      lsb_node 0 {lsb}

* ------------------------------------------------------------------
* Real replica from code 16 to 17
* ------------------------------------------------------------------
* One replica with its own constant-gm reference, DAC and main stage, on
* whose sink diode it hangs as in the macro. It runs two trials in the
* logic's order (track for a cycle, hold, sample, test for two cycles
* with the strobe in the second), the first at code 16 and the second at
* code 17. Each step is read from the level at the end of the sample to
* the level at the strobe, which is what the preamplifier stores and
* then decides on.
iref     vdd iref 20u
xgmb     vbn vcas icode vdd 0 gm_bias
xdac     iref icode code_high 0 0 0 code0 i_ai i_cg i_rep i_gain i_buf vdd 0 bias_dac
rai      i_ai 0 20k
rgain    i_gain 0 20k
rbuf     i_buf 0 20k
xmain    main_in main_out i_cg vbn vcas vdd 0 input_stage
xrep     i_cg vbn vcas i_rep rep_en track test rep_vrep rep_vref vdd 0 gm_replica
crepload rep_vrep 0 2p
crefload rep_vref 0 2p

* Controls from 100 ohm with 1 ns edges, on a 50 ns cycle. The code, track
* and test all change on the clock edge that ends the first strobe.
vhigh    code_high 0 {vdd}
venrep   rep_en_src 0 {vdd}
renrep   rep_en_src rep_en 100
vcode0   code0_src 0 pwl(0 0  300n 0  301n {vdd})
rcode0   code0_src code0 100
vtrack   track_src 0 pwl(0 {vdd}  100n {vdd}  101n 0  300n 0  301n {vdd}  350n {vdd}  351n 0)
rtrack   track_src track 100
vtest    test_src 0 pwl(0 0  200n 0  201n {vdd}  300n {vdd}  301n 0  450n 0  451n {vdd})
rtest    test_src test 100

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpre    vdd_pre 0 {vdd}
voff    vdd_off 0 {vdd}

* en rises about six cycles before the first trial, as in jialna_cal. Each
* of the three decisions (-0.5, +0.5 and -0.5 LSB) takes four 50 ns cycles,
* with the test current on for the last two and the strobe in the last.
ven     en 0 pwl(0 0 10n 0 11n {vdd})
vsam    sample_src 0 pwl(0 0
+  325n 0  326n {vdd}  375n {vdd}  376n 0
+  525n 0  526n {vdd}  575n {vdd}  576n 0
+  725n 0  726n {vdd}  775n {vdd}  776n 0)
vstb    strobe_src 0 pwl(0 0
+  450n 0  451n {vdd}  500n {vdd}  501n 0
+  650n 0  651n {vdd}  700n {vdd}  701n 0
+  850n 0  851n {vdd}  900n {vdd}  901n 0)
xbsam   sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbstb   strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------
xpre    vrep vref sample prep pren en vdd_pre 0 preamp
xlatch  prep pren strobe cmp vdd 0 strongarm
ccmp    cmp 0 5f

* Disabled copy for the off current, on its own inputs
voffrep offrep 0 {vq}
voffref offref 0 0
xoff    offrep offref sample offp offn 0 vdd_off 0 preamp

* ------------------------------------------------------------------
* Noise copies
* ------------------------------------------------------------------
* Amplifying phase. 1 Gohm holds each gate at its own drain for the
* operating point, as storage leaves it. Above a few Hz the gates float.
vnarep  nar_src 0 dc {vq} ac 1
rnarep  nar_src nar 50
vnaref  naf_src 0 dc 0
rnaref  naf_src naf 50
xnamp   nar naf 0 naop naon vdd vdd 0 preamp
xnalat  naop naon 0 nacmp vdd 0 strongarm
rh1p    xnamp.g1p xnamp.d1n 1g
rh1n    xnamp.g1n xnamp.d1p 1g
rh2p    xnamp.g2p xnamp.d2n 1g
rh2n    xnamp.g2n xnamp.d2p 1g
rh3p    xnamp.g3p xnamp.d3n 1g
rh3n    xnamp.g3n xnamp.d3p 1g

* Storage phase. The E sources form the stored error referred to the
* input: (1 + 1/A1) times the voltage stored across the input capacitors,
* plus the stage 2 gate voltage divided by A1. Their gains are set once
* the AC run has measured A1.
vnsrep  nsr_src 0 dc {vq} ac 1
rnsrep  nsr_src nsr 50
vnsref  nsf_src 0 dc 0
rnsref  nsf_src nsf 50
xnsam   nsr nsf vdd nsop nson vdd vdd 0 preamp
xnslat  nsop nson 0 nscmp vdd 0 strongarm
esp     err_p 0 xnsam.g1p nsr 1
esn     err_s err_p xnsam.g1n nsf -1
esg     err err_s xnsam.g2p xnsam.g2n 0

* Stage 1 moves by a fraction of a mV, below the default reltol on nodes
* near 1.8 V. reltol=1e-4 keeps the decisions independent of the time step.
.option reltol=1e-4

.control
* step, LSB and idle level of the real replica at this corner
tran 0.2n 505n
meas tran rep16_idle find v(rep_vrep) at=175n
meas tran ref16_idle find v(rep_vref) at=175n
meas tran rep16_test find v(rep_vrep) at=250n
meas tran ref16_test find v(rep_vref) at=250n
meas tran rep17_idle find v(rep_vrep) at=425n
meas tran ref17_idle find v(rep_vref) at=425n
meas tran rep17_test find v(rep_vrep) at=500n
meas tran ref17_test find v(rep_vref) at=500n
* The test current follows the code, so both steps grow with it. One LSB
* is the change of their difference for one code, which is what the
* comparator decides on. It falls as the code rises, and the drive below
* takes its size.
let rep_step = rep16_test - rep16_idle
let diff16 = rep_step - (ref16_test - ref16_idle)
let diff17 = (rep17_test - rep17_idle) - (ref17_test - ref17_idle)
let rep_lsb_signed = diff17 - diff16
let rep_lsb = abs(rep_lsb_signed)
let rep_step_mv = 1e3 * rep_step
let rep_lsb_uv = 1e6 * rep_lsb
let rep_lsb_signed_uv = 1e6 * rep_lsb_signed
let rep_idle_v = rep16_idle
set rep_step_mv_s = $&rep_step_mv
set rep_lsb_uv_s = $&rep_lsb_uv
set rep_lsb_signed_uv_s = $&rep_lsb_signed_uv
alterparam step = $&rep_step
alterparam lsb = $&rep_lsb
alterparam vq = $&rep_idle_v
reset

tran 0.1n 920n

* Decisions, read at the end of each strobe
meas tran supply     find v(vdd) at=10n
meas tran lsb_v      find v(lsb_node) at=10n
meas tran cmp_first  find v(cmp) at=499n
meas tran cmp_second find v(cmp) at=699n
meas tran cmp_third  find v(cmp) at=899n
let cmp_pos_correct = cmp_second gt supply/2
let cmp_neg_correct = (cmp_first lt supply/2) * (cmp_third lt supply/2)

* Bias and supply current, while storing before the first decision
meas tran preamp_cm_v find v(prep) at=370n
meas tran i_pre avg i(vpre) from=350n to=370n
meas tran i_off avg i(voff) from=350n to=370n
let preamp_ua = -1e6 * i_pre
let preamp_off_na = -1e9 * i_off

* End of the storage window that follows en
meas tran t_en    when v(en)=0.9 rise=1
meas tran t_start when v(xpre.store)=0.9 fall=1
let preamp_start_ns = 1e9 * (t_start - t_en)

* Output difference before each test step and just before each strobe
meas tran vp399 find v(prep) at=399n
meas tran vn399 find v(pren) at=399n
meas tran vp449 find v(prep) at=449n
meas tran vn449 find v(pren) at=449n
meas tran vp599 find v(prep) at=599n
meas tran vn599 find v(pren) at=599n
meas tran vp649 find v(prep) at=649n
meas tran vn649 find v(pren) at=649n
meas tran vp799 find v(prep) at=799n
meas tran vn799 find v(pren) at=799n
let first_rise  = (vp449 - vn449) - (vp399 - vn399)
let second_rise = (vp649 - vn649) - (vp599 - vn599)
let preamp_gain_strobe = (second_rise - first_rise) / lsb_v

* Offset left after storage, referred to the input: the output difference
* with both inputs idle, before the first test step. The latch's own
* offset, divided by this gain, is not in it.
let cmp_residual_uv = 1e6 * (vp399 - vn399) / preamp_gain_strobe

* Error left by the idle-level shift, referred to the input
let shift_second = abs((vp599 - vn599) - (vp399 - vn399))
let shift_third  = abs((vp799 - vn799) - (vp399 - vn399))
let cmp_shift_error_uv = 1e6 * (shift_second + shift_third + abs(shift_second - shift_third)) / 2 / preamp_gain_strobe

* Decision time from the strobe edge to the output crossing. A wrong
* decision has no crossing to time, so it is timed only after two right
* ones, and the rows on the decisions report the miss.
let decisions_right = cmp_pos_correct * cmp_neg_correct
if decisions_right > 0.5
  meas tran t_strobe2 when v(strobe)=0.9 rise=2
  meas tran t_rise    when v(cmp)=0.9 rise=1 from=650n
  meas tran t_strobe3 when v(strobe)=0.9 rise=3
  meas tran t_fall    when v(cmp)=0.9 fall=1 from=850n
  let decision_second = t_rise - t_strobe2
  let decision_third  = t_fall - t_strobe3
  let cmp_decision_ns = 1e9 * (decision_second + decision_third + abs(decision_second - decision_third)) / 2
  set cmp_decision_ns_s = $&cmp_decision_ns
end
set decisions_right_s = $&decisions_right

* Noise estimate. Transient devices are silent, so the noise is taken
* from .noise at the corner's temperature and integrated from 1 MHz
* (offset storage removes slower noise) to 10 GHz. The amplifying-phase
* output noise is referred to the input by the gain at the strobe. The
* stored error adds the sampled noise (kT/C) of the input and stage 2
* coupling capacitors. The latch, after a gain above 800, and the stage 3
* capacitors are left out.
* Plot names move after the reset above, so figures are kept as variables
set cmp_pos_correct_s = $&cmp_pos_correct
set cmp_neg_correct_s = $&cmp_neg_correct
set cmp_shift_error_uv_s = $&cmp_shift_error_uv
set cmp_residual_uv_s = $&cmp_residual_uv
set preamp_gain_strobe_s = $&preamp_gain_strobe
set preamp_ua_s = $&preamp_ua
set preamp_off_na_s = $&preamp_off_na
set preamp_start_ns_s = $&preamp_start_ns
set lsb_v_s = $&lsb_v

ac dec 10 100k 100k
let preamp_gain = abs(v(naop) - v(naon))
let stage1_gain = abs(v(xnamp.d1p) - v(xnamp.d1n))
let stored_gain = 1 + 1/stage1_gain
let stored_gain_n = -stored_gain
let stage2_weight = 1/stage1_gain
set preamp_gain_s = $&preamp_gain
set stage1_gain_s = $&stage1_gain
alter @esp[gain] = stored_gain
alter @esn[gain] = stored_gain_n
alter @esg[gain] = stage2_weight
noise v(naop, naon) vnarep dec 20 1meg 10g
let amp_total = onoise_total
set amp_total_s = $&amp_total
noise v(err) vnsrep dec 20 1meg 10g
let cmp_noise_amp_uv = 1e6 * $amp_total_s / $preamp_gain_strobe_s
let cmp_noise_stored_uv = 1e6 * onoise_total
let cmp_noise_uv_rms = sqrt(cmp_noise_amp_uv^2 + cmp_noise_stored_uv^2)
let cmp_noise_lsb = 1e-6 * cmp_noise_uv_rms / $lsb_v_s

echo "rep_step_mv = $rep_step_mv_s"
echo "rep_lsb_uv = $rep_lsb_uv_s"
echo "rep_lsb_signed_uv = $rep_lsb_signed_uv_s"
echo "cmp_pos_correct = $cmp_pos_correct_s"
echo "cmp_neg_correct = $cmp_neg_correct_s"
if $decisions_right_s > 0.5
  echo "cmp_decision_ns = $cmp_decision_ns_s"
end
echo "cmp_shift_error_uv = $cmp_shift_error_uv_s"
echo "cmp_residual_uv = $cmp_residual_uv_s"
echo "preamp_gain = $preamp_gain_s"
echo "preamp_gain_strobe = $preamp_gain_strobe_s"
echo "stage1_gain = $stage1_gain_s"
echo "preamp_ua = $preamp_ua_s"
echo "preamp_off_na = $preamp_off_na_s"
echo "preamp_start_ns = $preamp_start_ns_s"
echo "cmp_noise_amp_uv = $&cmp_noise_amp_uv"
echo "cmp_noise_stored_uv = $&cmp_noise_stored_uv"
echo "cmp_noise_uv_rms = $&cmp_noise_uv_rms"
echo "cmp_noise_lsb = $&cmp_noise_lsb"
.endc

.end
