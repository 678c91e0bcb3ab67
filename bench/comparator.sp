jialna comparator, preamp and StrongARM latch at +/-0.5 LSB
* ------------------------------------------------------------------
* comparator.sp  Preamp and latch decisions and noise estimate
* ------------------------------------------------------------------

.param step=8.6m
.param lsb={0.035*step}
.param edge=1n

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpre    vdd_pre 0 {vdd}
voff    vdd_off 0 {vdd}
ven     en 0 {vdd}

* Three decisions of four cycles each: -0.5, +0.5 and -0.5 LSB. As in
* jialna_cal, sample falls half a cycle before the test current starts.
vsam    sample_src 0 pwl(0 {vdd}
+  175n {vdd}  176n 0  325n 0  326n {vdd}  375n {vdd}  376n 0
+  525n 0  526n {vdd}  575n {vdd}  576n 0)
vstb    strobe_src 0 pwl(0 0
+  250n 0  251n {vdd}  300n {vdd}  301n 0
+  450n 0  451n {vdd}  500n {vdd}  501n 0
+  650n 0  651n {vdd}  700n {vdd}  701n 0)
xbsam   sample_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbstb   strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Replica and reference nodes
* ------------------------------------------------------------------
* The test current ramps over one edge time from the start of cycle 3
vref_step ref_src 0 pwl(0 0
+  200n 0    {200n+edge} {step}  300n {step}  {300n+edge} 0
+  400n 0    {400n+edge} {step}  500n {step}  {500n+edge} 0
+  600n 0    {600n+edge} {step}  700n {step}  {700n+edge} 0)
rref    ref_src vref 203

vrep_step rep_src 0 pwl(0 0.7
+  200n 0.7  {200n+edge} {0.7+step-lsb/2}  300n {0.7+step-lsb/2}  {300n+edge} 0.7
+  400n 0.7  {400n+edge} {0.7+step+lsb/2}  500n {0.7+step+lsb/2}  {500n+edge} 0.7
+  600n 0.7  {600n+edge} {0.7+step-lsb/2}  700n {0.7+step-lsb/2}  {700n+edge} 0.7)
rrep    rep_src vrep 200
crep    vrep 0 0.2p

* ------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------
xpre    vrep vref sample prep pren en vdd_pre 0 preamp
xlatch  prep pren strobe cmp vdd 0 strongarm
ccmp    cmp 0 5f

* Disabled copy for the off current
xoff    vrep vref sample offp offn 0 vdd_off 0 preamp

* ------------------------------------------------------------------
* Noise copy
* ------------------------------------------------------------------
* With sample low the storage switches are off, and their leakage holds
* each gate within about 25 mV of its drain, near the sampled bias. Above
* a few kHz the gates float as in the amplify phase.
vnrep   nrep_src 0 dc 0.7 ac 1
rnrep   nrep_src nrep 200
cnrep   nrep 0 0.2p
vnref   nref_src 0 dc 0
rnref   nref_src nref 203
xnpre   nrep nref 0 nprep npren en vdd 0 preamp
xnlatch nprep npren 0 ncmp vdd 0 strongarm

* The latch sees about 1 mV, so the default reltol, about 1.8 mV on these
* nodes, lets the time step decide. reltol=1e-4 gives the same decisions
* from 20 ps to 1 ns steps.
.option reltol=1e-4

.control
tran 0.1n 720n

* Decisions, read at the end of each strobe
meas tran supply     find v(vdd) at=10n
meas tran cmp_first  find v(cmp) at=299n
meas tran cmp_second find v(cmp) at=499n
meas tran cmp_third  find v(cmp) at=699n
let cmp_pos_correct = cmp_second gt supply/2
let cmp_neg_correct = (cmp_first lt supply/2) * (cmp_third lt supply/2)

meas tran preamp_cm_v find v(prep) at=170n
meas tran i_pre avg i(vpre) from=100n to=170n
meas tran i_off avg i(voff) from=100n to=170n
let preamp_ua = -1e6 * i_pre
let preamp_off_na = -1e9 * i_off

* Decision time from the strobe edge to the output crossing
meas tran t_strobe2 when v(strobe)=0.9 rise=2
meas tran t_rise    when v(cmp)=0.9 rise=1 from=450n
meas tran t_strobe3 when v(strobe)=0.9 rise=3
meas tran t_fall    when v(cmp)=0.9 fall=1 from=650n
let decision_second = t_rise - t_strobe2
let decision_third  = t_fall - t_strobe3
let cmp_decision_ns = 1e9 * (decision_second + decision_third + abs(decision_second - decision_third)) / 2

* Noise estimate. Transient devices are silent, so the preamp noise
* comes from .noise at the sampled bias, integrated from 1 MHz (offset
* storage removes slower noise) to 10 GHz and referred to the input by
* the low-frequency gain. kT/C of both 1.92 pF sampling capacitors is added
* at 85 C. The latch noise, divided by the preamp gain, is not included.
option temp=85
ac dec 10 10meg 10meg
let gain = abs(v(nprep) - v(npren))
noise v(nprep, npren) vnrep dec 20 1meg 10g
setplot noise2
let preamp_noise_in = onoise_total / ac1.gain
let ktc = 2 * 1.380649e-23 * (85 + 273.15) / 1.92e-12
let cmp_noise_uv_rms = 1e6 * sqrt(preamp_noise_in^2 + ktc)

echo "cmp_pos_correct = $&tran1.cmp_pos_correct"
echo "cmp_neg_correct = $&tran1.cmp_neg_correct"
echo "cmp_decision_ns = $&tran1.cmp_decision_ns"
echo "preamp_gain = $&ac1.gain"
echo "preamp_ua = $&tran1.preamp_ua"
echo "preamp_off_na = $&tran1.preamp_off_na"
echo "cmp_noise_uv_rms = $&cmp_noise_uv_rms"
.endc

.end
