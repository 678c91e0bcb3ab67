* ------------------------------------------------------------------
* gm_replica.spice  full-scale input stage with test current
* ------------------------------------------------------------------
.subckt gm_replica bias_cg vbn vcas itest en track test vrep vref vdd vss

* The devices that the replica and the booster bias copy are written one
* line a finger, as drawn. The kit scales a device's corner shift of the
* threshold by the instance's width, so one multi-finger line would take
* a wide device's corner and part from the extracted core's fingers.

* ------------------------------------------------------------------
* control inverters
* ------------------------------------------------------------------
xmie1 enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmie2 enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmit1 testb test  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmit2 testb test  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xmtk1 trackb track vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmtk2 trackb track vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------
* sink, on the main stage's bias diode
* ------------------------------------------------------------------
* The sink's gate is switched onto the main stage's diode, so the two
* sinks share one diode and differ only by their own mismatch.
xmgs  sgate en    bias_cg vss sky130_fd_pr__nfet_01v8    w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* PMOS beside the NMOS pass device, the diode sits near 1 V at code 31 and 1.98 V
xmgsp sgate enb   bias_cg vdd sky130_fd_pr__pfet_01v8    w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* gate clamp, holds the sink off when disabled
xmgof sgate enb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* sink, equal to the main one
xms_1  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_2  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_3  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_4  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_5  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_6  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_7  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_8  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_9  vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_10 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_11 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_12 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_13 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_14 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_15 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_16 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_17 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_18 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_19 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_20 vrep  sgate  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* vrep clamp, defines the node when disabled
xmclr vrep  enb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* common-gate device and load
* ------------------------------------------------------------------
* CG, equal to the main one
xmcg_1  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_2  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_3  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_4  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_5  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_6  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_7  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_8  outr  gater  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 405 ohm, stands in for the main drain load at 1.6 GHz
* The main CG drain sees its 600 ohm R_D in parallel with the gain stage's
* input and the drawn wiring at 1.6 GHz, and the short CG carries that load
* into the input conductance. A DC test cannot see the capacitance, so the
* replica gets a smaller resistor. Its length and the width of the vrep
* source below were set together, where the error is least over code and
* corner.
xrd   vdd_d outr  vss   sky130_fd_pr__res_high_po w=4  l=3.75
* enable header, equal to the main stage's always-on one
xmhd  vdd_d enb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28

* ------------------------------------------------------------------
* booster
* ------------------------------------------------------------------
* coupling, equal to the main one
xcca  bgr vrep sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xccb  vrep bgr sky130_fd_pr__cap_mim_m3_2 w=21.93 l=21.93
* track switch, ties the gate to the shared bias diode while a code settles
* No resistor feeds the gate, so the held bias sees the test step fully.
* vbn sits near 0.8 V, where neither half conducts well at ss_cold, so the
* gate with its 2 pF must be settled by a wide pair within the 50 ns trial
* cycle. The PMOS is twice the NMOS so their channel charges cancel.
xmtn  bgr   track vbn   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmtp  bgr   trackb vbn  vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2  ad=2.32   as=2.32   pd=17.16  ps=17.16
* booster and cascode, equal to the main ones
xmb_1  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_2  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_3  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_4  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_5  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_6  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_7  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_8  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_9  bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_10 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_11 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_12 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_13 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_14 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_15 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_16 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_17 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_18 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_19 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_20 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_21 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_22 bdr  bgr  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_1  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_2  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_3  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_4  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_5  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_6  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_7  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_8  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_9  gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_10 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_11 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_12 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_13 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_14 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_15 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_16 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_17 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_18 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_19 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_20 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_21 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_22 gater  vcas  bdr  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* R_L, equal to the main one
xrl1  vdd_l gater vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl2  vdd_l gater vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl3  vdd_l gater vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl4  vdd_l gater vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
* enable header, equal to the main stage's always-on one
xmhl  vdd_l enb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4

* ------------------------------------------------------------------
* test current
* ------------------------------------------------------------------
* receiver of the DAC's i_rep, five unit fingers
xmtd  itest itest vss   vss  sky130_fd_pr__nfet_01v8     w=5    l=1    nf=5  ad=1.45   as=1.45   pd=11.9   ps=11.9
* gate clamp, holds the test mirrors off when disabled
xmtof itest enb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* 20 fingers, 4 x i_rep = 0.2 x the sink current
xmtn2 tp    itest vss   vss  sky130_fd_pr__nfet_01v8     w=20   l=1    nf=20 ad=5.8    as=5.8    pd=51.6   ps=51.6
* centring sink, 10 fingers for half the test current
* The idle current is raised by half the test current so that the step
* swings the CG current symmetrically about its bias, and the chord
* conductance equals the small-signal one to second order.
xmsc  vrep  itest vss   vss  sky130_fd_pr__nfet_01v8     w=10   l=1    nf=10 ad=2.9    as=2.9    pd=25.8   ps=25.8
* PMOS diode and two sources, long and wide because their ratio is the measurement
xmtpd tp    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=40   l=2    nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64
xmpof tp    en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* vrep source, 1.5% wider than the vref source
* The 4.9 fF from in to out on the drawn main stage takes part of its
* Re(Yin) at 1.6 GHz, nearly the same fraction at every code, and no drain
* resistor copies that at DC. The wider source makes the replica read lower
* by a fixed fraction, set on the extracted core's trimmed Re(Zin).
xmt1  t1    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=40.59 l=2   nf=8  ad=11.771 as=11.771 pd=85.82  ps=85.82
* vref source
xmt2  t2    tp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=40   l=2    nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64
* steering pairs, the current goes to vss while test is low so the sources stay saturated
xms1  vrep  testb t1    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmx1  vss   test  t1    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xms2  vref  testb t2    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmx2  vss   test  t2    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------
* reference
* ------------------------------------------------------------------
* R_ref, four 206 ohm units in parallel, 51.5 ohm at tt
xrr1  vref  vss   vss   sky130_fd_pr__res_high_po w=8  l=3.79
xrr2  vref  vss   vss   sky130_fd_pr__res_high_po w=8  l=3.79
xrr3  vref  vss   vss   sky130_fd_pr__res_high_po w=8  l=3.79
xrr4  vref  vss   vss   sky130_fd_pr__res_high_po w=8  l=3.79

.ends gm_replica
