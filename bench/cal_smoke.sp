jialna calibration loop smoke test, logic through d_cosim and the comparator
* ------------------------------------------------------------------
* cal_smoke.sp  Calibration loop against a target code
* ------------------------------------------------------------------

.include $ROOT/logic/jialna_cal.spice

.param target=21
.param period=50n

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------
vsupply vdd 0 {vdd}

vclk   clk_src 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk   clk_src clk 100
vrst   rst_src 0 pwl(0 0 97n 0 98n {vdd})
rrst   rst_src rst_n 100
ven    en_src 0 pwl(0 0 303n 0 304n {vdd})
ren    en_src en 100

* ------------------------------------------------------------------
* Replica and reference steps
* ------------------------------------------------------------------
* Behavioural stand-ins for gm_replica. test switches a step of 5 mV
* onto the reference node, and onto the replica node a step that is
* 1.4% larger for every code below the target (conductance too small),
* from 50 ohm sources as the full-scale replica and R_ref give.
.param step=5m
btrial trial 0 v = (v(code4)>vdd/2)*16 + (v(code3)>vdd/2)*8 + (v(code2)>vdd/2)*4
+                + (v(code1)>vdd/2)*2 + (v(code0)>vdd/2)
bref   ref_src 0 v = step * v(test) / vdd
rref   ref_src vref 50
brep   rep_src 0 v = 0.8 + step * (1 + 0.014 * ({target} + 0.5 - v(trial))) * v(test) / vdd
rrep   rep_src vrep 50
crep   vrep 0 0.2p

* ------------------------------------------------------------------
* Logic and comparator
* ------------------------------------------------------------------
xcal   clk rst_n en cmp code4 code3 code2 code1 code0 rep_en track sample test strobe done
+      vdd 0 jialna_cal
xpre   vrep vref sample prep pren rep_en vdd 0 preamp
xlatch prep pren strobe cmp vdd 0 strongarm

* DAC switch gates and replica enable
cload4 code4  0 20f
cload3 code3  0 20f
cload2 code2  0 20f
cload1 code1  0 20f
cload0 code0  0 20f
cloadr rep_en 0 20f
cloadk track  0 20f
cloadt test   0 20f
cloadd done   0 20f

* The comparator decides on about 1 mV, below the default reltol.
.option reltol=1e-4

.control
tran 1n 2.4u
meas tran t_en   when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_time_us = (t_done - t_en)*1e6
let last = length(time) - 1
let code = 16*(v(code4)[last] gt 0.9) + 8*(v(code3)[last] gt 0.9) + 4*(v(code2)[last] gt 0.9) + 2*(v(code1)[last] gt 0.9) + (v(code0)[last] gt 0.9)
echo "cal_time_us = $&cal_time_us"
echo "code = $&code"
.endc

.end
