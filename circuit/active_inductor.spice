* ------------------------------------------------------------------
* active_inductor.spice  gyrator-C active inductor to ground
* ------------------------------------------------------------------
.subckt active_inductor port bias vdd vss

* ------------------------------------------------------------------
* code compression
* ------------------------------------------------------------------
* The DAC current passes through two Widlar stages in series, so the
* cell's currents move 14% from code 0 to code 31 while the DAC's move
* 2.7 times, and the inductance holds over the code range. The stage
* output is near PTAT over R, which holds the core's gm within about
* 10% over temperature, so its spread over the corners follows res_high_po.

* DAC diode, 21 uA at mid code, weak inversion for a log-law Widlar
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=20    l=1     nf=2  ad=5.8     as=5.8     pd=41.16   ps=41.16
* gate filters keep the mirrors' noise out of the band: pole near 57 MHz
xcfb  bias  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* first Widlar, 16x the diode, 4.1 uA
xmw1  pw    bias  sw1   vss  sky130_fd_pr__nfet_01v8     w=320   l=1     nf=32 ad=92.8    as=92.8    pd=658.56  ps=658.56
* 39 kOhm in six legs
xrw1a sw1   rw1a  vss   sky130_fd_pr__res_high_po w=1 l=19.01
xrw1b rw1a  rw1b  vss   sky130_fd_pr__res_high_po w=1 l=19.01
xrw1c rw1b  rw1c  vss   sky130_fd_pr__res_high_po w=1 l=19.01
xrw1d rw1c  rw1d  vss   sky130_fd_pr__res_high_po w=1 l=19.01
xrw1e rw1d  rw1e  vss   sky130_fd_pr__res_high_po w=1 l=19.01
xrw1f rw1e  vss   vss   sky130_fd_pr__res_high_po w=1 l=19.01
* PMOS diode of the first stage, long for matching at 4 uA
xmpw  pw    pw    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=1     nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
* pole near 6 MHz
xcfw  pw    vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* second Widlar, 16x the PMOS diode, 7.1 uA
xmw2  nm    pw    sw2   vdd  sky130_fd_pr__pfet_01v8     w=32    l=1     nf=8  ad=9.28    as=9.28    pd=68.64   ps=68.64
* 20 kOhm in three legs
xrw2a vdd   rw2a  vdd   sky130_fd_pr__res_high_po w=1 l=19.205
xrw2b rw2a  rw2b  vdd   sky130_fd_pr__res_high_po w=1 l=19.205
xrw2c rw2b  sw2   vdd   sky130_fd_pr__res_high_po w=1 l=19.205

* ------------------------------------------------------------------
* bias mirrors
* ------------------------------------------------------------------
* NMOS diode, 1 um like its copies, so the follower sink keeps its
* margin at ff_hot where the level shift is largest
xmnm  nm    nm    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
* pole near 11 MHz
xcfm  nm    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* feed of the PMOS diode, 2.5x, 18 uA
xmnf  pm    nm    vss   vss  sky130_fd_pr__nfet_01v8     w=5     l=1     nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58
* PMOS diode, narrow so the load runs near 0.3 V of overdrive
xmpm  pm    pm    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.2   l=0.7   nf=1  ad=1.218   as=1.218   pd=8.98    ps=8.98
* pole near 11 MHz
xcfp  pm    vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gyrator node load, 0.38 mA; its drain is most of the gyrator capacitance
xmpl  y     pm    vdd   vdd  sky130_fd_pr__pfet_01v8     w=98    l=0.7   nf=14 ad=28.42   as=28.42   pd=204.12  ps=204.12
* level-shift current, 5 uA into the transconductor's gate resistor
xmpg  g     pm    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.85  l=0.7   nf=1  ad=0.2465  as=0.2465  pd=2.28    ps=2.28
* cascode bias feed, 10 uA
xmpc  cas   pm    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2.1   l=0.7   nf=1  ad=0.609   as=0.609   pd=4.78    ps=4.78
* cascode gate diode, long, so the transconductor keeps 0.18 V or more
xmcd  cas   cas   vss   vss  sky130_fd_pr__nfet_01v8     w=1.1   l=4     nf=1  ad=0.319   as=0.319   pd=2.78    ps=2.78
* pole near 23 MHz, so the diode's noise does not reach the gyrator node
xccs  cas   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* follower sink, 5x, 38 uA of which 5 uA is the level-shift current
xms   s     nm    vss   vss  sky130_fd_pr__nfet_01v8     w=10    l=1     nf=1  ad=2.9     as=2.9     pd=20.58   ps=20.58

* ------------------------------------------------------------------
* feed at the cascode source
* ------------------------------------------------------------------
* 0.4 mA of the transconductor's current enters below the cascode, so
* gm1 can grow without growing the gyrator node's load. The source
* resistor halves the feed's noise current, and node d has the headroom
* for its drop at 1.62 V. Short devices keep the capacitance at d, and
* with it the cascode's pole, low.
xmpd  d     pm    spd   vdd  sky130_fd_pr__pfet_01v8     w=182   l=0.5   nf=26 ad=52.78   as=52.78   pd=379.08  ps=379.08
* 0.26 kOhm
xrpd  vdd   spd   vdd   sky130_fd_pr__res_high_po w=20 l=15

* ------------------------------------------------------------------
* gyrator
* ------------------------------------------------------------------
* The transconductor's gate sits 0.27 to 0.43 V above the port node, set
* by the level-shift current through rg and bypassed by cg. This lowers
* the gyrator node by as much and gives its load the headroom it needs
* at 1.62 V and -40 C.
* 69 kOhm in four legs, and 0.8 pF to carry the signal past it
xrga  g     rga   vss   sky130_fd_pr__res_high_po w=0.35 l=16.26
xrgb  rga   rgb   vss   sky130_fd_pr__res_high_po w=0.35 l=16.26
xrgc  rgb   rgc   vss   sky130_fd_pr__res_high_po w=0.35 l=16.26
xrgd  rgc   x     vss   sky130_fd_pr__res_high_po w=0.35 l=16.26
xcg   g     x     sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* transconductor, 7.5 mS at 0.79 mA, narrow because its gate is most of the port capacitance
xm1   d     g     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=24    l=0.15  nf=6  ad=6.96    as=6.96    pd=51.48   ps=51.48
* cascode, 0.22 um so its output conductance adds little series loss at the fast corners
xm3   y     cas   d     vss  sky130_fd_pr__nfet_01v8_lvt w=32    l=0.22  nf=4  ad=9.28    as=9.28    pd=66.32   ps=66.32
* follower, 0.70 mS at 33 uA, short for a small gate load on the gyrator node
xm2   vdd   y     s     vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=2  ad=3.48    as=3.48    pd=25.16   ps=25.16
* follower degeneration, 1.4 kOhm; it sets the loss and flattens it over code
xr2   s     x     vss   sky130_fd_pr__res_high_po w=1 l=3.2

* Phase advance at the gyrator node. The pole at d lags gm1 and gives the
* port a negative conductance near 2 GHz, most at the slow corners. A
* gate-oxide capacitor in series with 3.9 kOhm of poly adds a zero that
* cancels it, and the zero moves down with the resistor corner as the
* pole does with the bias current. Both are sized for the drawn cell,
* whose strips and wiring put about 40 fF on d.
xrz   y     z     vss   sky130_fd_pr__res_high_po w=1 l=11
* 20 fF of gate oxide, which does not follow the MIM corner
xmcz  vss   z     vss   vss  sky130_fd_pr__nfet_01v8     w=2.3   l=1     nf=1  ad=0.667   as=0.667   pd=5.18    ps=5.18

* coupling capacitor, 3.7 pF, keeps DC off the port. Its plates' wiring
* capacitance adds to the input and lowers the input resonance and the
* noise figure at 2.4 GHz, while its reactance in series with the
* inductance sets the noise current at 0.8 GHz; 3.7 pF balances the two
* on the extracted core. Two MIMs are stacked, six units each, with x on
* the shared metal4 plate, so that x carries no bottom plate.
xcca1 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xcca2 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xcca3 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xcca4 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xcca5 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xcca6 x     port  sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
xccb1 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43
xccb2 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43
xccb3 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43
xccb4 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43
xccb5 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43
xccb6 port  x     sky130_fd_pr__cap_mim_m3_2 w=12.43 l=12.43

.ends active_inductor
