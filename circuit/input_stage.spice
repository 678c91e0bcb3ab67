* ------------------------------------------------------------------
* input_stage.spice  gm-boosted common-gate input stage
* ------------------------------------------------------------------
.subckt input_stage in out bias vdd vss

* ------------------------------------------------------------------
* input-node sink
* ------------------------------------------------------------------
* bias diode, 20.6 uA at mid code, strong inversion to keep the sink gm low
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
* sink, 24 unit fingers for 0.49 mA at mid code
xms   in    bias  vss   vss  sky130_fd_pr__nfet_01v8     w=24   l=1    nf=24 ad=6.96   as=6.96   pd=61.92  ps=61.92
* diode noise is multiplied by 24 in the sink, so its gate is filtered near 10 MHz
xcf   bias  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* common-gate device and load
* ------------------------------------------------------------------
* CG, moderate inversion so that its gm follows the code
xmcg  out   gate  in    vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15 nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32
* R_D, 400 ohm
xrd   vdd_d out   vss   sky130_fd_pr__res_high_po w=4  l=3.65
* always-on header, 4x the replica's enable switch so the two stages scale exactly
xmhd  vdd_d vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28

* ------------------------------------------------------------------
* booster
* ------------------------------------------------------------------
* gm_b above 28 mS, A = gm/ID x (vdd - V_G) so its width also sets the boost
xmb   gate  in    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=88   l=0.15 nf=16 ad=25.52  as=25.52  pd=185.28 ps=185.28
* R_L, 89 ohm for A = 2.5
xrl   vdd_l gate  vss   sky130_fd_pr__res_high_po w=16 l=3.08
* always-on header, 4x the replica's enable switch
xmhl  vdd_l vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4

* ------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------
* wire load estimate
cwin  in    vss   20f
* wire load estimate
cwg   gate  vss   20f

.ends input_stage
