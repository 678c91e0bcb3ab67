* mismatch: main-to-replica device pairs at their operating points
* ------------------------------------------------------------------
* mismatch.sp  random ratio of each main-to-replica device pair
* ------------------------------------------------------------------
* Each pair repeats the sizes of circuit/input_stage.spice and
* circuit/gm_replica.spice at the mid-code operating point, so one
* mismatch sample gives the random ratio that each pair puts between the
* main stage and the replica. Every figure is a ratio less one, in %.

vsup   vdd 0 {vdd}

* ------------------------------------------------------------------
* sinks on the shared diode
* ------------------------------------------------------------------
isd    vdd sd 20.6u
xmsd   sd   sd  0 0 sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xmsa   sa   sd  0 0 sky130_fd_pr__nfet_01v8     w=20   l=1    nf=20 ad=5.8    as=5.8    pd=51.6   ps=51.6
xmsb   sb   sd  0 0 sky130_fd_pr__nfet_01v8     w=20   l=1    nf=20 ad=5.8    as=5.8    pd=51.6   ps=51.6
vsa    vsink sa 0
vsb    vsink sb 0
vsink  vsink 0 0.8

* ------------------------------------------------------------------
* CG pair at equal current
* ------------------------------------------------------------------
xmca   vdd  gcg ca 0 sky130_fd_pr__nfet_01v8_lvt w=48   l=0.15 nf=8  ad=13.92  as=13.92  pd=100.64 ps=100.64
xmcb   vdd  gcg cb 0 sky130_fd_pr__nfet_01v8_lvt w=48   l=0.15 nf=8  ad=13.92  as=13.92  pd=100.64 ps=100.64
vgcg   gcg 0 1.5
ica    ca 0 0.42m
icb    cb 0 0.42m

* ------------------------------------------------------------------
* boosters at one gate voltage
* ------------------------------------------------------------------
xgmb   vbn vcas icode vdd 0 gm_bias
vcode  icode 0 0.9
xmba   ba   vbn 0  0 sky130_fd_pr__nfet_01v8_lvt w=121  l=0.15 nf=22 ad=35.09  as=35.09  pd=254.76 ps=254.76
xmbb   bb   vbn 0  0 sky130_fd_pr__nfet_01v8_lvt w=121  l=0.15 nf=22 ad=35.09  as=35.09  pd=254.76 ps=254.76
vba    vbd ba 0
vbb    vbd bb 0
vbd    vbd 0 0.6

* ------------------------------------------------------------------
* load resistors and test-current sources
* ------------------------------------------------------------------
* four parallel legs each, as drawn
xrla1  rla  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrla2  rla  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrla3  rla  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrla4  rla  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrlb1  rlb  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrlb2  rlb  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrlb3  rlb  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
xrlb4  rlb  0 0 sky130_fd_pr__res_high_po w=5.5  l=3.1
vrla   vrl rla 0
vrlb   vrl rlb 0
vrl    vrl 0 0.2

itd    tp 0 82u
xmtd   tp   tp  vdd vdd sky130_fd_pr__pfet_01v8 w=40   l=2    nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64
xmt1   t1   tp  vdd vdd sky130_fd_pr__pfet_01v8 w=40   l=2    nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64
xmt2   t2   tp  vdd vdd sky130_fd_pr__pfet_01v8 w=40   l=2    nf=8  ad=11.6   as=11.6   pd=84.64  ps=84.64
vt1    t1 tl 0
vt2    t2 tl 0
vtl    tl 0 0.9

* R_ref, four units in parallel, against its nominal 51.55 ohm
xrr1   rr 0 0 sky130_fd_pr__res_high_po w=8  l=3.79
xrr2   rr 0 0 sky130_fd_pr__res_high_po w=8  l=3.79
xrr3   rr 0 0 sky130_fd_pr__res_high_po w=8  l=3.79
xrr4   rr 0 0 sky130_fd_pr__res_high_po w=8  l=3.79
vrr    rr 0 0.005

* ------------------------------------------------------------------
* gain stage bias: one amplifier finger copied ten times
* ------------------------------------------------------------------
igd    vdd gd 200u
xmgd   gd   gd  0 0 sky130_fd_pr__nfet_01v8     w=4.2  l=0.18 nf=1  ad=1.218  as=1.218  pd=9.98   ps=9.98
xmga   ga   gd  0 0 sky130_fd_pr__nfet_01v8     w=42   l=0.18 nf=10 ad=12.18  as=12.18  pd=89.8   ps=89.8
vga    vgd ga 0
vgd    vgd 0 0.6

.control
op
let sink_pct = (i(vsb)/i(vsa) - 1)*100
let cg_gm_pct = (@m.xmcb.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xmca.msky130_fd_pr__nfet_01v8_lvt[gm] - 1)*100
let booster_gm_pct = (@m.xmbb.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xmba.msky130_fd_pr__nfet_01v8_lvt[gm] - 1)*100
let rl_pct = (i(vrla)/i(vrlb) - 1)*100
let test_pct = (i(vt2)/i(vt1) - 1)*100
let rref_pct = (0.005/(-i(vrr))/51.55 - 1)*100
let gain_bias_pct = (i(vga)/2m - 1)*100
print sink_pct cg_gm_pct booster_gm_pct rl_pct test_pct rref_pct gain_bias_pct
.endc
.end
