* ------------------------------------------------------------------
* gm_replica.spice  quarter-scale input stage with test current
* ------------------------------------------------------------------
.subckt gm_replica bias en test vrep vref vdd vss

* ------------------------------------------------------------------
* control inverters
* ------------------------------------------------------------------
xmie1 enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmie2 enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmit1 testb test  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmit2 testb test  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------
* bias and enable
* ------------------------------------------------------------------
* feed switch, opens the diode when disabled
* A PMOS is placed beside the NMOS pass device because the diode sits near
* 1.1 V at code 31, where the NMOS alone cannot pass the DAC current.
xmen  nb    en    bias  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmenp nb    enb   bias  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* bias diode, same as the main stage
xmd   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* mirror gate clamp, holds every NMOS mirror off when disabled
xmoff nb    enb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* gate filter, same pole as the main stage
xcf   nb    vss   sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* vrep clamp, defines the node when disabled
xmclr vrep  enb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* quarter-scale stage
* ------------------------------------------------------------------
* sink, 6 unit fingers
xms   vrep  nb    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=1    nf=6  ad=1.74   as=1.74   pd=15.48  ps=15.48
* centring sink, half the test current
* The idle current is raised by half the test current so that the 20% test
* step is centred on the bias. A one-sided step reads the chord conductance
* near 90% of the bias, which is about 5% low.
xmsc  vrep  nb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.6  l=1    nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78
* CG, a quarter of the main one
xmcg  outr  gater vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
* booster, a quarter of the main one
xmb   gater vrep  vss   vss  sky130_fd_pr__nfet_01v8_lvt w=22   l=0.15 nf=4  ad=6.38   as=6.38   pd=46.32  ps=46.32
* enable headers, a quarter of the main stage's always-on ones
xmhd  vdd_d enb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
xmhl  vdd_l enb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=100  l=0.15 nf=20 ad=29     as=29     pd=211.6  ps=211.6
* 4 x 324 ohm in series, the real part of the main drain load at 1.6 GHz
* The main CG drain sees R_D in parallel with about 120 fF at 1.6 GHz, and
* the short CG carries that load into the input conductance. A DC test
* cannot see the capacitance, so the replica gets the real part instead.
xrd1  vdd_d rd1   vss   sky130_fd_pr__res_high_po w=4  l=2.7
xrd2  rd1   rd2   vss   sky130_fd_pr__res_high_po w=4  l=2.7
xrd3  rd2   rd3   vss   sky130_fd_pr__res_high_po w=4  l=2.7
xrd4  rd3   outr  vss   sky130_fd_pr__res_high_po w=4  l=2.7
* 4 x R_L in series
xrl1  vdd_l rl1   vss   sky130_fd_pr__res_high_po w=16 l=3.08
xrl2  rl1   rl2   vss   sky130_fd_pr__res_high_po w=16 l=3.08
xrl3  rl2   rl3   vss   sky130_fd_pr__res_high_po w=16 l=3.08
xrl4  rl3   gater vss   sky130_fd_pr__res_high_po w=16 l=3.08

* ------------------------------------------------------------------
* test current
* ------------------------------------------------------------------
* 0.2 x the replica sink, one finger of the five-finger unit gives 25 uA at mid code
xmtn  tp    nb    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=1    nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98
xmtp  tp    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
* PMOS gate clamp to vdd when disabled
xmpof tp    en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* equal sources for the replica node and the reference
xmt1  t1    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
xmt2  t2    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
* steering pairs, the current goes to vss while test is low so the sources stay saturated
xms1  vrep  testb t1    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmx1  vss   test  t1    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xms2  vref  testb t2    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmx2  vss   test  t2    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* reference
* ------------------------------------------------------------------
* R_ref, 201.5 ohm, half an LSB below 4 x 50.7 ohm
* The search keeps a bit while the replica is below target and leaves
* Re(Zin) 0 to 1 LSB high, so the target is moved half an LSB (0.63%).
xrref vref  vss   vss   sky130_fd_pr__res_high_po w=8  l=3.675

.ends gm_replica
