core  drawn core gain from a 50 ohm source through the pad, mid code

* ------------------------------------------------------------------
* core.sp  gain of lna_core into the buffer at mid code
* ------------------------------------------------------------------
* The core is the only cell that signoff supplies here, from its
* extracted layout. Its bias blocks and the buffer are schematic.

.include circuit/lna_core.spice
.include circuit/bias_dac.spice
.include circuit/gm_bias.spice
.include circuit/buffer.spice

vsupply   vdd      0        {vdd}
iref      vdd      iref     20u

* mid code, 10000
vcode4    code4    0        {vdd}
vcode3    code3    0        0
vcode2    code2    0        0
vcode1    code1    0        0
vcode0    code0    0        0

* ------------------------------------------------------------------
* core between its bias and the buffer
* ------------------------------------------------------------------
xdac      iref     icode    code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd 0 bias_dac
xboost    vbn      vcas     icode    vdd      0        gm_bias
xcore     rf_in    core_out i_ai     i_cg     i_gain   vbn      vcas     vdd      0        lna_core
xbuffer   core_out rf_out   i_buf    vdd      0        buffer
cload     rf_out   load     47p
rload     load     0        50

* 50 ohm source, coupling capacitor and pad
vsource   source   0        dc 0 ac 1
rsource   source   port     50
cport     port     rf_in    47p
cpad      rf_in    0        300f

.control
op
ac lin 3 1.5g 1.7g
* voltage gain against the source's available voltage, half its EMF
meas ac gain_v find vm(core_out) at=1.6g
let gain_db = 20*log10(gain_v/0.5)
print gain_db
.endc

.end
