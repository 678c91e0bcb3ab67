* startup_ramp: calibration after a supply ramp or from a settled supply
* ------------------------------------------------------------------
* startup_ramp.sp  calibration after power-up, en a fixed wait later
* ------------------------------------------------------------------
* jialna.startup_ramp_run adds the corner's models, the cells and the
* parameters ramp and power_wait after the title line. With ramp = 1,
* vdd and iref rise from zero in 1 us. With ramp = 0 they start settled
* from the operating point, and en falls and rises once more, because
* the operating point leaves the idle replica in a state that a powered
* die never has. rst_n rises 0.5 us after the ramp ends and en
* power_wait after it.

.include circuit/lna_core.spice
.include circuit/jialna.spice
.include logic/jialna_cal.spice

.option reltol=1e-4
.option klu

.param ramp_end = 1u
.param rst_at   = {ramp_end + 0.5u}
.param en_at    = {ramp_end + power_wait}
.param en_off   = {en_at + 2u}
.param en_again = {en_off + 0.3u}
.param stop_at  = {en_at + 2.2u + (1 - ramp) * (en_again - en_at)}
.csparam stop_at = {stop_at}

* ------------------------------------------------------------------
* Supply and reference, ramped or settled
* ------------------------------------------------------------------
vsupply   vdd 0 pwl(0 {vdd * (1 - ramp)} {ramp_end} {vdd})
iref      vdd iref pwl(0 {20u * (1 - ramp)} {ramp_end} 20u)

* ------------------------------------------------------------------
* Control inputs through 100 ohm with 1 ns edges
* ------------------------------------------------------------------
vclock    clock_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vreset    reset_src 0 pwl(0 0 {rst_at} 0 {rst_at + 1n} {vdd})
venable   enable_src 0 pwl(0 0 {en_at} 0 {en_at + 1n} {vdd} {en_off} {vdd} {en_off + 1n} {vdd * ramp}
+                          {en_again} {vdd * ramp} {en_again + 1n} {vdd})
rclock    clock_src clk 100
rreset    reset_src rst_n 100
renable   enable_src en 100

* ------------------------------------------------------------------
* Macro, quiet source and 50 ohm load
* ------------------------------------------------------------------
rsource   src_r 0 50
csource   src_r rf_in 47p
cpad      rf_in 0 300f
xdut      rf_in rf_out iref clk rst_n en done code4 code3 code2 code1 code0 vdd 0 jialna
cload     rf_out load 47p
rload     load 0 50

.control
save v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.i_cg)
tran 2n $&stop_at
set wr_vecnames
set wr_singlescale
wrdata power_up.dat v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.i_cg)
.endc

.end
