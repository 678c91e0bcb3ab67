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

* KLU factors the extracted core's matrix in half the time of the default
* solver.
.option klu

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------
vsupply   vdd 0 {vdd}
iref      vdd iref 20u

* ------------------------------------------------------------------
* Control inputs through 100 ohm with 1 ns edges
* ------------------------------------------------------------------
* en waits until the boost loop has settled at the reset code (about
* 180 ns a time constant at the slow corners), so that tone 1 reads it.
vclock    clock_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vreset    reset_src 0 pwl(0 0 20n 0 21n {vdd})
venable   enable_src 0 pwl(0 0 1000n 0 1001n {vdd})
rclock    clock_src clk 100
rreset    reset_src rst_n 100
renable   enable_src en 100

* ------------------------------------------------------------------
* RF source: 1 mV EMF at 1.6 GHz, gated by the bench
* ------------------------------------------------------------------
* Tone 1 reads Re(Zin) at the reset code, tone 2 after calibration,
* each from 10 ns after it starts. At 10 mV the input stage compresses
* and Re(Zin) reads about 0.3 ohm high at tt, so the tone is kept small.
vgate     tone_gate 0 pwl(0 0 939n 0 940n 1 961n 1 962n 0 3.099u 0 3.1u 1)
btone     emf 0 v = 0.001*sin(2*pi*1.6e9*time)*v(tone_gate)
rsource   emf src_r 50
vsense    src_r src 0
csource   src rf_in 47p
cpad      rf_in 0 300f

* The trapezoidal step warps every reactance, and at the 25 to 35 ps
* that the small tone allows Re(Zin) reads 0.05 to 0.1 ohm low. This
* isolated network holds the step near 15 ps inside the two windows and
* is off elsewhere, so the stretches without a tone run at up to 2 ns.
vpace     pace_gate 0 pwl(0 0 948n 0 949n 1 961n 1 962n 0 3.108u 0 3.109u 1)
bpace     pace 0 v = sin(2*pi*1.6e9*time)*v(pace_gate)
rpace     pace pace_c 1k
cpace     pace_c 0 1p

* ------------------------------------------------------------------
* Macro and 50 ohm load
* ------------------------------------------------------------------
xdut      rf_in rf_out iref clk rst_n en done code4 code3 code2 code1 code0 vdd 0 jialna
cload     rf_out load 47p
rload     load 0 50

.control
save v(src) i(vsense) v(emf) v(load) v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
+ v(xdut.vref) @m.xdut.xreplica.xms2.msky130_fd_pr__pfet_01v8[id]
tran 2n 3.121u
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(src) i(vsense) v(emf) v(load) v(done) v(en) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
+ v(xdut.vref) @m.xdut.xreplica.xms2.msky130_fd_pr__pfet_01v8[id]
.endc

.end
