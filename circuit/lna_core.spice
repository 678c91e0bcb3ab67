* ------------------------------------------------------------------
* lna_core.spice  drawn core: inductor, input stage, gain stage
* ------------------------------------------------------------------
* Level above the leaf cells. Decks include it after the cells.

.subckt lna_core rf_in out bias_ai bias_cg iref vbn vcas vdd vss

* input match
xinductor rf_in bias_ai vdd vss active_inductor
xinput    rf_in cg_out bias_cg vbn vcas vdd vss input_stage

* gain
xgain     cg_out out iref vdd vss gain_stage

.ends lna_core
