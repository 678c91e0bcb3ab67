* ------------------------------------------------------------------
* gain_stage.spice  cascoded common-source stage with poly load
* ------------------------------------------------------------------

.subckt gain_stage in out iref vdd vss

* bias feed, x10 copy of i_gain for a diode as wide as one amplifier finger
* receiver of i_gain, long for an accurate copy
xm_recv    iref   iref  vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1    ad=1.16    as=1.16    pd=8.58  ps=8.58
xm_copy    pfeed  iref  vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1    ad=1.16    as=1.16    pd=8.58  ps=8.58
* PMOS 1:10 mirror, 200 uA into the bias diode
xm_pdiode  pfeed  pfeed vdd    vdd  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=2    ad=2.32    as=2.32    pd=17.16 ps=17.16
xm_pcopy   dbias  pfeed vdd    vdd  sky130_fd_pr__pfet_01v8     w=80    l=1     nf=20   ad=23.2    as=23.2    pd=171.6 ps=171.6
* one amplifier finger at 200 uA sets the density that the ten-finger amplifier copies
* A single 0.42 um finger copied a hundred times gave 40% sigma in the
* amplifier current; one 4.2 um finger copied ten times gives under 3%.
xm_diode   dbias  dbias vss    vss  sky130_fd_pr__nfet_01v8     w=4.2   l=0.18  nf=1    ad=1.218   as=1.218   pd=9.98  ps=9.98
* 21 kohm with the coupling capacitor puts the high-pass corner near 8 MHz
xr_bias    dbias  gate  vss         sky130_fd_pr__res_high_po   w=0.35  l=20

* input coupling
* 1 pF in series with about 60 fF of gate costs 0.5 dB; two MIMs stacked
* with the gate on the shared met4 plate, so the gate sees no bottom plate
xc_in1     gate   in                sky130_fd_pr__cap_mim_m3_1  w=15.56 l=15.56
xc_in2     in     gate              sky130_fd_pr__cap_mim_m3_2  w=15.56 l=15.56

* amplifier
* ten copies of the diode finger, 2 mA
xm_amp     drain  gate  vss    vss  sky130_fd_pr__nfet_01v8     w=42    l=0.18  nf=10   ad=12.18   as=12.18   pd=89.8  ps=89.8
* cascode with its gate on vdd cuts the Miller part of the input capacitance
xm_casc    out    vdd   drain  vss  sky130_fd_pr__nfet_01v8     w=42    l=0.15  nf=10   ad=12.18   as=12.18   pd=89.8  ps=89.8

* load
* four 1.08 kohm legs give 270 ohm, about 0.5 V of drop at 1.8 mA
xr_load1   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load2   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load3   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load4   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4

.ends gain_stage
