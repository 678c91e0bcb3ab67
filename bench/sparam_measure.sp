* sparam_measure: S-parameters and noise at a fixed code
* ------------------------------------------------------------------
* sparam_measure.sp  S-parameters, Rollett K and noise of the path
* ------------------------------------------------------------------
* jialna.sparam_run adds the models, the cells and the parameters
* bit4 to bit0 of the calibrated code after the title line. The ports'
* own resistance makes no noise, so inoise holds the two-port's noise
* alone.

.include circuit/lna_core.spice

vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* calibrated code
vcode4    code4 0 {bit4*vdd}
vcode3    code3 0 {bit3*vdd}
vcode2    code2 0 {bit2*vdd}
vcode1    code1 0 {bit1*vdd}
vcode0    code0 0 {bit0*vdd}

* analog path, replica off
xdac      iref icode code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd 0 bias_dac
xboost    vbn vcas icode vdd 0 gm_bias
xcore     rf_in core_out i_ai i_cg i_gain vbn vcas vdd 0 lna_core
xbuffer   core_out rf_out i_buf vdd 0 buffer
xreplica  i_cg vbn vcas i_rep 0 0 0 vrep vref vdd 0 gm_replica

* ports
vport1    port1 0 dc 0 ac 1 portnum 1 z0 50
cport1    port1 rf_in 47p
cpad      rf_in 0 300f
cport2    rf_out port2 47p
vport2    port2 0 dc 0 ac 0 portnum 2 z0 50

* reference impedance of the Touchstone file
.csparam Rbase=50

.control
sp dec 40 10meg 10g
wrs2p sparam.s2p
noise v(port2) vport1 lin 17 0.8g 2.4g
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.dat inoise_spectrum onoise_spectrum

* output noise of every device at the band's ends, for the noise table
noise v(port2) vport1 lin 2 0.8g 2.4g 1
setplot noise3
wrdata noise_devices.dat all

* The wide sweep above gives K, delta and the input resonance. This one
* runs in 50 MHz steps, so it holds both band edges and 1.6 GHz. It runs
* last because a second .sp ahead of the noise runs renumbers their plots.
sp lin 33 0.8g 2.4g
wrs2p band.s2p
.endc

.end
