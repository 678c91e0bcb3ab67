* ------------------------------------------------------------------
* jialna.spice  whole LNA macro with its start-up calibration
* ------------------------------------------------------------------
* Level above lna_core. Decks include lna_core.spice, this file and
* logic/jialna_cal.spice after the cells.

.subckt jialna rf_in rf_out iref clk rst_n en done code4 code3 code2 code1 code0 vdd vss

* calibration logic, outputs through sky130_fd_sc_hd buffers
xcal      clk rst_n en cmp code4 code3 code2 code1 code0 rep_en track sample test strobe done vdd vss jialna_cal

* bias
xdac      iref icode code4 code3 code2 code1 code0 i_ai i_cg i_rep i_gain i_buf vdd vss bias_dac
xboost    vbn vcas icode vdd vss gm_bias

* signal path
xcore     rf_in core_out i_ai i_cg i_gain vbn vcas vdd vss lna_core
xbuffer   core_out rf_out i_buf vdd vss buffer

* match calibration
xreplica  i_cg vbn vcas i_rep rep_en track test vrep vref vdd vss gm_replica
xpreamp   vrep vref sample pre_p pre_n rep_en vdd vss preamp
xlatch    pre_p pre_n strobe cmp vdd vss strongarm

.ends jialna
