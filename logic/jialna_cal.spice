* ------------------------------------------------------------------
* jialna_cal.spice  Calibration logic through d_cosim
* ------------------------------------------------------------------

.subckt jialna_cal clk rst_n en cmp code4 code3 code2 code1 code0
+ rep_en track sample test strobe done vdd vss

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
.model cal_input adc_bridge in_low={vdd/2} in_high={vdd/2}
aclk   [clk]   [clk_d]   cal_input
arst   [rst_n] [rst_n_d] cal_input
aen    [en]    [en_d]    cal_input
acmp   [cmp]   [cmp_d]   cal_input

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------
* signoff replaces $ROOT and copies the compiled model into the run
* folder, so logic/build must be made before the run.
.model jialna_cal_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/logic/build/jialna_cal_cosim.vvp"]
alogic [cmp_d en_d rst_n_d clk_d]
+      [done_d rep_en_d track_d strobe_d test_d sample_d code4_d code3_d code2_d code1_d code0_d]
+      jialna_cal_logic

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------
.model cal_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p input_load=1f
adone   [done_d]   [done_a]   cal_output
arep    [rep_en_d] [rep_en_a] cal_output
atrack  [track_d]  [track_a]  cal_output
astrobe [strobe_d] [strobe_a] cal_output
atest   [test_d]   [test_a]   cal_output
asample [sample_d] [sample_a] cal_output
acode4  [code4_d]  [code4_a]  cal_output
acode3  [code3_d]  [code3_a]  cal_output
acode2  [code2_d]  [code2_a]  cal_output
acode1  [code1_d]  [code1_a]  cal_output
acode0  [code0_d]  [code0_a]  cal_output

* Output drivers
xdone   done_a   vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
xrep    rep_en_a vss vss vdd vdd rep_en sky130_fd_sc_hd__buf_2
xtrack  track_a  vss vss vdd vdd track  sky130_fd_sc_hd__buf_2
xstrobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xtest   test_a   vss vss vdd vdd test   sky130_fd_sc_hd__buf_2
xsample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xcode4  code4_a  vss vss vdd vdd code4  sky130_fd_sc_hd__buf_2
xcode3  code3_a  vss vss vdd vdd code3  sky130_fd_sc_hd__buf_2
xcode2  code2_a  vss vss vdd vdd code2  sky130_fd_sc_hd__buf_2
xcode1  code1_a  vss vss vdd vdd code1  sky130_fd_sc_hd__buf_2
xcode0  code0_a  vss vss vdd vdd code0  sky130_fd_sc_hd__buf_2

.ends jialna_cal
