* iip3: two tones at 1.595 and 1.605 GHz, mid code
* ------------------------------------------------------------------
* iip3.sp  two-tone intercept of the signal path
* ------------------------------------------------------------------
* The analog path runs at code 10000 with the replica off, so no logic
* is needed. Each tone is -30 dBm available from 50 ohm. The window
* from 30 to 230 ns holds whole periods of both tones and products.

.include circuit/lna_core.spice

vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* mid code
vcode4    code4 0 {vdd}
vcode3    code3 0 0
vcode2    code2 0 0
vcode1    code1 0 0
vcode0    code0 0 0

* two tones of 20 mV EMF each
vlow      emf tone_mid sin(0 20m 1.595g)
vhigh     tone_mid 0 sin(0 20m 1.605g)
rsource   emf src 50
csource   src rf_in 47p
cpad      rf_in 0 300f

xdac      iref icode code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd 0 bias_dac
xboost    vbn vcas icode vdd 0 gm_bias
xcore     rf_in core_out i_ai i_cg i_gain vbn vcas vdd 0 lna_core
xbuffer   core_out rf_out i_buf vdd 0 buffer
xreplica  i_cg vbn vcas i_rep 0 0 0 vrep vref vdd 0 gm_replica
cload     rf_out load 47p
rload     load 0 50

.control
save v(emf) v(load)
tran 5p 230n
set wr_vecnames
set wr_singlescale
wrdata iip3.dat v(emf) v(load)
.endc

.end
