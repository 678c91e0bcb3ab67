* ------------------------------------------------------------------
* input_stage.spice  gm-boosted common-gate input stage
* ------------------------------------------------------------------
.subckt input_stage in out bias vbn vcas vdd vss

* ------------------------------------------------------------------
* input-node sink
* ------------------------------------------------------------------
* bias diode, 20.6 uA at mid code, shared with the replica's sink
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* sink, 20 unit fingers for 0.42 mA at mid code, which centres the search over the corners
xms   in    bias  vss   vss  sky130_fd_pr__nfet_01v8     w=20   l=1    nf=20 ad=5.8    as=5.8    pd=51.6   ps=51.6
* diode noise is multiplied by 20 in the sink, so its gate is filtered near 10 MHz
xcf   bias  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* common-gate device and load
* ------------------------------------------------------------------
* CG, 48 um at about 11 uA/um, near weak inversion, so its gm follows the constant-gm current and the code
xmcg  out   gate  in    vss  sky130_fd_pr__nfet_01v8_lvt w=48   l=0.15 nf=8  ad=13.92  as=13.92  pd=100.64 ps=100.64
* R_D, 600 ohm, the largest that keeps 0.1 V of CG margin at code 31 and ff_hot, for its noise
xrd   vdd_d out   vss   sky130_fd_pr__res_high_po w=4  l=5.5
* always-on header, equal to the replica's enable switch
xmhd  vdd_d vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28

* ------------------------------------------------------------------
* booster
* ------------------------------------------------------------------
* 2 pF coupling, 93% of the input step reaches the gate
xcc   in    bgate sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* 20 kohm gate feed, 40 ns with the coupling capacitor, settled well before done
xrb   vbn   bgate vss   sky130_fd_pr__res_high_po w=0.35 l=19
* booster, 22 fingers of the bias diode's in gm_bias, constant gm near 38 mS for its noise share
xmb   bdrain bgate vss  vss  sky130_fd_pr__nfet_01v8_lvt w=121  l=0.15 nf=22 ad=35.09  as=35.09  pd=254.76 ps=254.76
* cascode, 0.25 um like the diode's own, holds the booster's V_DS at the diode's and keeps C_gd off the coupling divider
xmc   gate  vcas  bdrain vss sky130_fd_pr__nfet_01v8_lvt w=121  l=0.25 nf=22 ad=35.09  as=35.09  pd=254.76 ps=254.76
* R_L, 65 ohm for A = gm_B x R_L near 2.5
xrl   vdd_l gate  vss   sky130_fd_pr__res_high_po w=22 l=3.08
* always-on header, equal to the replica's enable switch
xmhl  vdd_l vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4

* ------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------
* wire load estimate
cwin  in    vss   20f
* wire load estimate
cwg   gate  vss   20f

.ends input_stage
