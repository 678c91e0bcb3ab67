* ------------------------------------------------------------------
* gm_bias.spice  constant-gm bias of the boosters
* ------------------------------------------------------------------
.subckt gm_bias vbn vcas icode vdd vss

* The devices that the replica and the booster bias copy are written one
* line a finger, as drawn. The kit scales a device's corner shift of the
* threshold by the instance's width, so one multi-finger line would take
* a wide device's corner and part from the extracted core's fingers.

* ------------------------------------------------------------------
* booster diode and its cascode
* ------------------------------------------------------------------
* Two booster fingers, not one. The kit's corner shift of V_T grows as
* the total width falls, so a single finger drifts twice as far from the
* booster over the corners, and it matches worse.
xmd_1  ndrain  vbn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmd_2  ndrain  vbn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* booster cascode density, L=0.25 for low DIBL
xmdc_1  vbn  vcas  ndrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmdc_2  vbn  vcas  ndrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58

* vcas 0.45 V above vbn, so the diode sits near 0.37 V of V_DS at tt
xrca   vbn      ctap     vss  sky130_fd_pr__res_high_po  w=1     l=0.4
xrcb   ctap     vcas     vss  sky130_fd_pr__res_high_po  w=1     l=1

* ------------------------------------------------------------------
* degenerated side
* ------------------------------------------------------------------
* 16 booster fingers at 1/96 of the diode density
xmr_1  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_2  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_3  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_4  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_5  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_6  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_7  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_8  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_9  rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_10 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_11 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_12 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_13 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_14 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_15 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmr_16 rdrain  rgate  rsource  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58

* A 50 ns filter keeps a kick on vbn out of the mirror loop, whose slow
* pole would otherwise hold vbn off by more than 0.1 mV for 20 ns.
xrf    vbn      rgate    vss  sky130_fd_pr__res_high_po  w=0.35  l=49.5
xcf    rgate    vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* cascode from the tap keeps the supply off the short device
xmrc_1  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_2  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_3  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_4  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_5  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_6  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_7  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrc_8  pgate  ctap  rdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.5   nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* R, six segments of R_L's length so that both have one head share
xr1    rsource  r12      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08
xr2    r12      r23      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08
xr3    r23      r34      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08
xr4    r34      r45      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08
xr5    r45      r56      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08
xr6    r56      vss      vss  sky130_fd_pr__res_high_po  w=1.18  l=3.08

* ------------------------------------------------------------------
* PMOS mirror, 12:1
* ------------------------------------------------------------------
* unit finger w=4 l=1, near 0.6 uA/um for a low V_SG at 1.62 V
xmp    pgate    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8      w=48    l=1     nf=12   ad=13.92   as=13.92   pd=102.96  ps=102.96
* L=1 holds the ratio while vdd moves the drain
xmpo   vcas     pgate    vdd      vdd  sky130_fd_pr__pfet_01v8      w=576   l=1     nf=144  ad=167.04  as=167.04  pd=1235.52 ps=1235.52
* code reference for the DAC's coded outputs, 8:12 of the loop current, about 21 uA at tt
xmpc   icode    pgate    vdd      vdd  sky130_fd_pr__pfet_01v8      w=32    l=1     nf=8    ad=9.28    as=9.28    pd=68.64   ps=68.64

* ------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------
* With no current the weak pull-up raises start and the kick device
* pulls pgate into vbn. Once vbn is up, start sits near vss and the kick
* device is off, so only the pull-up's 0.8 to 2.4 uA remains.
* weak pull-up
xmsp   start    vss      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=8     nf=1    ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* sense, far stronger than the pull-up once vbn is up
xmsn   start    vbn      vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
* kick
xmsk   pgate    start    vbn      vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   nf=1    ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------
* decoupling
* ------------------------------------------------------------------
* 1.8 pF holds a 40 fC kick from the replica's track switch to 20 mV
xcbn   vbn      vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
* cascode gates, against the booster cascode's C_gd
xccas  vcas     vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* wire load estimate
cwbn   vbn      vss  50f
* wire load estimate
cwcas  vcas     vss  50f

.ends gm_bias
