* ------------------------------------------------------------------
* input_stage.spice  gm-boosted common-gate input stage
* ------------------------------------------------------------------
.subckt input_stage in out bias vbn vcas vdd vss

* The devices that the replica and the booster bias copy are written one
* line a finger, as drawn. The kit scales a device's corner shift of the
* threshold by the instance's width, so one multi-finger line would take
* a wide device's corner and part from the extracted core's fingers.

* ------------------------------------------------------------------
* input-node sink
* ------------------------------------------------------------------
* bias diode, 20.6 uA at mid code, shared with the replica's sink
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* sink, 20 unit fingers for 0.42 mA at mid code, which centres the search over the corners
xms_1  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_2  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_3  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_4  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_5  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_6  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_7  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_8  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_9  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_10 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_11 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_12 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_13 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_14 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_15 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_16 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_17 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_18 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_19 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_20 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode noise is multiplied by 20 in the sink, so its gate is filtered near 10 MHz
xcf   bias  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* common-gate device and load
* ------------------------------------------------------------------
* CG, 48 um at about 11 uA/um, near weak inversion, so its gm follows the constant-gm current and the code
xmcg_1  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_2  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_3  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_4  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_5  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_6  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_7  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_8  out  gate  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
* R_D, 600 ohm, the largest that keeps 0.1 V of CG margin at code 31 and ff_hot, for its noise
xrd   vdd_d out   vss   sky130_fd_pr__res_high_po w=4  l=5.5
* always-on header, equal to the replica's enable switch
xmhd  vdd_d vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28

* ------------------------------------------------------------------
* booster
* ------------------------------------------------------------------
* 2 pF coupling, 93% of the input step reaches the gate; two MIMs stacked
* with bgate on the shared met4 plate, so the gate sees no bottom plate
xcca  bgate in sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xccb  in bgate sky130_fd_pr__cap_mim_m3_2 w=21.93 l=21.93
* 20 kohm gate feed, 40 ns with the coupling capacitor, settled well before done
xrb   vbn   bgate vss   sky130_fd_pr__res_high_po w=0.35 l=19
* booster, 22 fingers of the bias diode's in gm_bias, constant gm near 38 mS for its noise share
xmb_1  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_2  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_3  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_4  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_5  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_6  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_7  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_8  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_9  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_10 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_11 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_12 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_13 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_14 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_15 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_16 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_17 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_18 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_19 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_20 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_21 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_22 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* cascode, 0.25 um like the diode's own, holds the booster's V_DS at the diode's and keeps C_gd off the coupling divider
xmc_1  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_2  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_3  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_4  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_5  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_6  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_7  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_8  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_9  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_10 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_11 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_12 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_13 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_14 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_15 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_16 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_17 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_18 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_19 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_20 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_21 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_22 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* R_L, 65 ohm for A = gm_B x R_L near 2.5, four parallel legs
xrl1  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl2  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl3  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl4  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
* always-on header, equal to the replica's enable switch
xmhl  vdd_l vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4

.ends input_stage
