* ------------------------------------------------------------------
* active_inductor.spice  gyrator-C active inductor to ground
* ------------------------------------------------------------------
.subckt active_inductor port bias vdd vss

* ------------------------------------------------------------------
* bias mirrors
* ------------------------------------------------------------------
* input diode, 20.6 uA at mid code, long for mirror accuracy
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* follower sink, 1x, keeps the follower gm near 0.3 mS
xms   x     bias  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
* feed of the PMOS diode, 5x
xmn   pgate bias  vss   vss  sky130_fd_pr__nfet_01v8     w=20   l=1    nf=4  ad=5.8    as=5.8    pd=42.32  ps=42.32
* PMOS diode, 5 um unit fingers
xmpd  pgate pgate vdd   vdd  sky130_fd_pr__pfet_01v8     w=15   l=0.5  nf=3  ad=4.35   as=4.35   pd=31.74  ps=31.74
* gyrator node load, 6x, narrow because its drain capacitance is most of Cy
xmpl  y     pgate vdd   vdd  sky130_fd_pr__pfet_01v8     w=90   l=0.5  nf=18 ad=26.1   as=26.1   pd=190.44 ps=190.44
* cascode bias feed, one unit finger
xmpc  cgate pgate vdd   vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.5  nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58
* cascode gate diode, strong inversion for about 1 V
xmcd  cgate cgate vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=1    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ------------------------------------------------------------------
* gyrator
* ------------------------------------------------------------------
* transconductor, gm/ID near 18 for 10 mS at 0.6 mA
xm1   d1    x     vss   vss  sky130_fd_pr__nfet_01v8_lvt w=100  l=0.15 nf=20 ad=29     as=29     pd=211.6  ps=211.6
* cascode, long so its source pole adds the phase lag that cancels most of the shunt loss
xm3   y     cgate d1    vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.5 nf=12 ad=17.4   as=17.4   pd=126.96 ps=126.96
* follower back to the port node, short for a small Cgs, small gm because it is the shunt loss
xm2   vdd   y     x     vss  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58

* mirror gate filters, poles near 30 and 100 MHz, so mirror noise stays out of the band
xcfb  bias  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfp  pgate vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* coupling capacitor, 4.1 pF, keeps DC off the port
xcc   port  x     sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends active_inductor
