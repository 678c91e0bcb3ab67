* sparam_cal: calibration transient of the whole macro
* ------------------------------------------------------------------
* sparam_cal.sp  calibration run ahead of the S-parameter run
* ------------------------------------------------------------------
* jialna.sparam_run adds the corner's models and the cells after the
* title line, runs this deck, and takes the chosen code from it.

.include circuit/lna_core.spice
.include circuit/jialna.spice
.include logic/jialna_cal.spice

* The last bits differ by well under a millivolt at the latch, and the
* default tolerance lets the time step decide them.
.option reltol=1e-4

vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* control inputs through 100 ohm with 1 ns edges
vclock    clock_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vreset    reset_src 0 pwl(0 0 20n 0 21n {vdd})
venable   enable_src 0 pwl(0 0 100n 0 101n {vdd})
rclock    clock_src clk 100
rreset    reset_src rst_n 100
renable   enable_src en 100

* terminated ports
rsource   src 0 50
csource   src rf_in 47p
cpad      rf_in 0 300f
xdut      rf_in rf_out iref clk rst_n en done code4 code3 code2 code1 code0 vdd 0 jialna
cload     rf_out load 47p
rload     load 0 50

.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)
tran 1n 2.2u
let last = length(time) - 1
let half = v(vdd)[last] / 2
let done_level = v(done)[last] gt half
let code = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "done = $&done_level"
echo "code = $&code"
.endc

.end
