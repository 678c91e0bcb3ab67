* iip3: two-tone sweep of the signal path at the calibrated code
* ------------------------------------------------------------------
* iip3.sp  two-tone sweep of the signal path
* ------------------------------------------------------------------
* jialna.iip3_run adds the models and the parameters bit4 to bit0 of
* the calibrated code after the title line, then hands the written
* waveforms to jialna.iip3_post.

.include circuit/lna_core.spice

* The products at -50 dBm sit 63 dB under the tones. This tolerance and
* the 10 ps step hold them within 0.03 dB of a run at 1e-5 and 2 ps.
.option reltol=1e-4

* tone level below 0 dBm available from 50 ohm, set by the sweep
.param backoff = 50
.param emf = {sqrt(0.4 * pow(10, -backoff / 10))}

vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* calibrated code
vcode4    code4 0 {bit4*vdd}
vcode3    code3 0 {bit3*vdd}
vcode2    code2 0 {bit2*vdd}
vcode1    code1 0 {bit1*vdd}
vcode0    code0 0 {bit0*vdd}

* two tones in series behind 50 ohm
vlow      emf tone_mid sin(0 {emf} 1.58g)
vhigh     tone_mid 0 sin(0 {emf} 1.62g)
rsource   emf src 50
csource   src rf_in 47p
cpad      rf_in 0 300f

* analog path, replica off
xdac      iref icode code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd 0 bias_dac
xboost    vbn vcas icode vdd 0 gm_bias
xcore     rf_in core_out i_ai i_cg i_gain vbn vcas vdd 0 lna_core
xbuffer   core_out rf_out i_buf vdd 0 buffer
xreplica  i_cg vbn vcas i_rep 0 0 0 vrep vref vdd 0 gm_replica
cload     rf_out load 47p
rload     load 0 50

* The tones are 40 MHz apart, so the window from 50 to 100 ns holds whole
* periods of both tones and both products. By 50 ns the coupling
* capacitors have settled and the slow bias nodes move the tones by
* under 0.01 dB.
.control
save v(emf) v(core_out) v(load)
set wr_vecnames
set wr_singlescale
foreach backoff 50 46 42 38 34 30
  alterparam backoff = $backoff
  reset
  tran 10p 100n 49n
  wrdata iip3_{$backoff}.dat v(emf) v(core_out) v(load)
  destroy all
end
.endc

.end
