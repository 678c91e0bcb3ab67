* ------------------------------------------------------------------
* gain_stage.spice  cascoded common-source stage with poly load
* ------------------------------------------------------------------

.subckt gain_stage in out iref vdd vss

* bias diode and gate feed
* one 0.42 um finger at 20 uA sets the 48 uA/um density that the amplifier copies
xm_diode   iref   iref  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1    ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* 21 kohm with the coupling capacitor puts the high-pass corner near 8 MHz
xr_bias    iref   gate  vss         sky130_fd_pr__res_high_po   w=0.35  l=20

* input coupling
* 1 pF in series with about 60 fF of gate costs 0.5 dB
xc_in      in     gate              sky130_fd_pr__cap_mim_m3_1  w=22    l=22

* amplifier
* 100 copies of the diode finger, short channel for bandwidth
xm_amp     drain  gate  vss    vss  sky130_fd_pr__nfet_01v8     w=42    l=0.15  nf=100  ad=12.18   as=12.18   pd=142   ps=142
* cascode with its gate on vdd cuts the Miller part of the input capacitance
xm_casc    out    vdd   drain  vss  sky130_fd_pr__nfet_01v8     w=42    l=0.15  nf=100  ad=12.18   as=12.18   pd=142   ps=142

* load
* four 1.08 kohm legs give 270 ohm, about 0.5 V of drop at 1.8 mA
xr_load1   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load2   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load3   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4
xr_load4   vdd    out   vss         sky130_fd_pr__res_high_po   w=2     l=5.4

* wire load estimate
c_in_wire   in   vss  20f
* wire load estimate
c_out_wire  out  vss  20f

.ends gain_stage
