* ------------------------------------------------------------------
* buffer.spice  source-follower test buffer into 50 ohm
* ------------------------------------------------------------------

.subckt buffer in out iref vdd vss

* sink mirror, 250:1
* 6 uA/um saturates the sink near 0.15 V, and the 0.5 um length keeps its drain conductance under 1 mS
xm_diode   iref  iref  vss  vss  sky130_fd_pr__nfet_01v8      w=3.36  l=0.5   nf=4     ad=0.9744  as=0.9744  pd=9.04   ps=9.04
xm_sink    out   iref  vss  vss  sky130_fd_pr__nfet_01v8      w=840   l=0.5   nf=1000  ad=243.6   as=243.6   pd=2260   ps=2260

* follower
* the low threshold lifts the output for sink headroom, and 25 uA/um gives gm near 57 mS
xm_follow  vdd   in    out  vss  sky130_fd_pr__nfet_01v8_lvt  w=200   l=0.15  nf=40    ad=58      as=58      pd=423.2  ps=423.2

.ends buffer
