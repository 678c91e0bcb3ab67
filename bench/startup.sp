* startup: reset, untrimmed tone, calibration, quiet window, trimmed tone
* ------------------------------------------------------------------
* startup.sp  start-up calibration of the whole macro
* ------------------------------------------------------------------
* Times are fixed by the bench. The post script takes every window
* after calibration from the rising edge of done and fails when done
* never rises.

.include circuit/lna_core.spice
.include circuit/jialna.spice
.include logic/jialna_cal.spice

* The last bits differ by well under a millivolt at the latch, and the
* default tolerance lets the time step decide them.
.option reltol=1e-4

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------
vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* ------------------------------------------------------------------
* Control inputs through 100 ohm with 1 ns edges
* ------------------------------------------------------------------
vclock    clock_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vreset    reset_src 0 pwl(0 0 20n 0 21n {vdd})
venable   enable_src 0 pwl(0 0 300n 0 301n {vdd})
rclock    clock_src clk 100
rreset    reset_src rst_n 100
renable   enable_src en 100

* ------------------------------------------------------------------
* RF source: 10 mV EMF at 1.6 GHz, gated by the bench
* ------------------------------------------------------------------
* Tone 1 runs at the reset code before en, tone 2 after calibration.
* The logic drives code 10000 only once reset is released, so tone 1 is
* read 230 ns later, when the booster's high-pass and the sink's filter
* have settled.
vgate     tone_gate 0 pwl(0 1 280n 1 281n 0 2.399u 0 2.4u 1)
btone     emf 0 v = 0.01*sin(2*pi*1.6e9*time)*v(tone_gate)
rsource   emf src_r 50
vsense    src_r src 0
csource   src rf_in 47p
cpad      rf_in 0 300f

* ------------------------------------------------------------------
* Macro and 50 ohm load
* ------------------------------------------------------------------
xdut      rf_in rf_out iref clk rst_n en done code4 code3 code2 code1 code0 vdd 0 jialna
cload     rf_out load 47p
rload     load 0 50

.control
save v(src) i(vsense) v(emf) v(load) v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
+ v(xdut.vref) @m.xdut.xreplica.xms2.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 2.43u
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(src) i(vsense) v(emf) v(load) v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
+ v(xdut.vref) @m.xdut.xreplica.xms2.msky130_fd_pr__pfet_01v8[id]
.endc

.end
