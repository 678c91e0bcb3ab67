gain_chain  gain stage and buffer from a 400 ohm source into 50 ohm

* ------------------------------------------------------------------
* gain_chain.sp  gain stage and buffer into 50 ohm
* ------------------------------------------------------------------
* The gain stage is drawn inside lna_core, so this block bench reads its
* schematic.
.include circuit/gain_stage.spice

* supplies and bias
vdd_gain    vdd_gain  0  {vdd}
vdd_buffer  vdd_buf   0  {vdd}
vdd_bias    vdd_bias  0  {vdd}
i_gain      vdd_bias  iref_gain    20u
i_buffer    vdd_bias  iref_buffer  20u

* source, CG drain of the input stage
vsource     source  0  dc 1.45  ac 1
r_source    source  in  400
c_source    in      0   100f

* device under test
x_gain      in   mid  iref_gain    vdd_gain  0  gain_stage
x_buffer    mid  out  iref_buffer  vdd_buf   0  buffer

* output coupling and load
c_couple    out   load  10p
r_load      load  0     50

.control
* operating point
op
let gain_stage_ma = -i(vdd_gain)*1000
let buffer_ma = -i(vdd_buffer)*1000
let out_dc_v = v(out)
let mid_dc_v = v(mid)
print gain_stage_ma buffer_ma out_dc_v mid_dc_v

* gain from the stage input to the load
ac dec 50 10meg 10g
let gain = db(v(load)/v(in))
meas ac chain_gain_db_0g8 find gain at=0.8e9
meas ac chain_gain_db_1g6 find gain at=1.6e9
meas ac chain_gain_db_2g4 find gain at=2.4e9
meas ac chain_peak_db max gain

* gain stage alone, loaded by the buffer
let stage = db(v(mid)/v(in))
meas ac stage_gain_db_1g6 find stage at=1.6e9

* input capacitance, less the source's own 100 fF
let yin = (v(source)-v(in))/(400*v(in))
let cin = imag(yin)/(2*pi*frequency)*1e15 - 100
meas ac gain_stage_cin_ff find cin at=1.6e9
.endc

.end
