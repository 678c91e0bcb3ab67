* ------------------------------------------------------------------
* preamp.spice  Three-stage offset-storing comparator preamplifier
* ------------------------------------------------------------------

.subckt preamp inp inn sample outp outn en vdd vss

* ------------------------------------------------------------------
* Control
* ------------------------------------------------------------------
xmen_p   en_b     en       vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmen_n   en_b     en       vss      vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic
xmsa_p   sample_b sample   vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmsa_n   sample_b sample   vss      vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic

* Every storage switch is closed from en rising until en_dly rises 70 to
* 135 ns later. The first sample then starts from a settled bias, since a
* 65 pF input capacitor takes longer than one sample to charge from 0 V.
xrdly    en       dly_rc   vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ 150 k, with xcdly about 100 ns to the inverter threshold
xcdly    dly_rc   vss      sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF
xmd1_p   dly_b    dly_rc   vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmd1_n   dly_b    dly_rc   vss      vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic
xmd2_p   en_dly   dly_b    vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmd2_n   en_dly   dly_b    vss      vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic

* store = sample or not en_dly
* store falls at a current set by xmslew, in 6 to 12 ns. A fast edge split
* the switches' channel charge by the capacitance of the two input nodes,
* and 3 pF on vrep against 0.1 pF on vref left about 0.2 mV in the stored
* level at tt. A slow edge lets the storage loop take the charge up.
xmst_pa  store_b  sample_b vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmst_pb  store_b  en_dly   vdd      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmst_na  store_b  sample_b st_mid   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmst_nb  st_mid   en_dly   vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmsb1_p  store_c  store_b  vdd      vdd   sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of four
xmsb1_n  store_c  store_b  vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out of four
xmsb2_p  store    store_c  vdd      vdd   sky130_fd_pr__pfet_01v8     w=8     l=0.15 nf=2  ad=2.32 as=2.32 pd=17.16 ps=17.16  $ charges 460 um of switch gates
xmsb2_n  store    store_c  slew     vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch for the limited pull-down
xmslew   slew     nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=8     l=1    nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half the reference current

* ------------------------------------------------------------------
* Bias and load supply
* ------------------------------------------------------------------
* The tail currents follow (vdd - V_GS)/R and the loads are res_high_po of
* the same type, so every drain sits 0.03 to 0.14 V above the reference
* diode's V_GS at every corner. That keeps the drains low enough for NMOS
* storage switches at 1.62 V and -40 C.
xmbsw    bias_top en_b     vdd      vdd   sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, 55 mV drop at 63 uA
xrbias   bias_top nbias    vss  sky130_fd_pr__res_high_po w=1 l=53  $ 17.6 k, 63 uA at tt
xmref    nbias    nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=16    l=1    nf=1  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ diode, long for the 1:62 mirror
xmoff    nbias    en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the mirrors off with en low
xmhead   vdd_load en_b     vdd      vdd   sky130_fd_pr__pfet_01v8     w=400   l=0.35 nf=40 ad=116.0 as=116.0 pd=823.2 ps=823.2  $ 70 mV drop at 3.7 mA, long for leakage at ff_hot

* ------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------
* The input capacitors store each input's idle level. Their sampled noise
* sets most of the comparator's noise, and the 50 ohm sources set their
* charging time. 65 pF settles a 20 mV change of the idle level to 3 uV
* within one sample.
xcsp01   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 36 x 1.8 pF, 16 uV of stored noise at ff_hot
xcsp02   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp03   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp04   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp05   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp06   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp07   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp08   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp09   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp10   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp11   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp12   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp13   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp14   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp15   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp16   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp17   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp18   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp19   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp20   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp21   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp22   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp23   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp24   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp25   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp26   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp27   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp28   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp29   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp30   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp31   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp32   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp33   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp34   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp35   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsp36   inp      g1p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn01   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ matches xcsp01
xcsn02   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn03   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn04   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn05   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn06   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn07   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn08   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn09   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn10   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn11   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn12   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn13   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn14   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn15   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn16   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn17   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn18   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn19   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn20   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn21   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn22   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn23   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn24   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn25   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn26   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn27   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn28   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn29   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn30   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn31   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn32   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn33   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn34   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn35   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xcsn36   inn      g1n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit

xmt1a    tail1    nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=500   l=1    nf=25 ad=145.0 as=145.0 pd=1014.5 ps=1014.5  $ half of the 3.0 mA tail at tt, in light triode
xmt1b    tail1    nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=500   l=1    nf=25 ad=145.0 as=145.0 pd=1014.5 ps=1014.5  $ matches xmt1a
xm1pa    d1n      g1p      tail1    vss   sky130_fd_pr__nfet_01v8_lvt w=600   l=0.5  nf=30 ad=174.0 as=174.0 pd=1217.4 ps=1217.4  $ weak inversion, 1/gm of 35 ohm for the storage loop
xm1pb    d1n      g1p      tail1    vss   sky130_fd_pr__nfet_01v8_lvt w=600   l=0.5  nf=30 ad=174.0 as=174.0 pd=1217.4 ps=1217.4  $ second half of xm1pa
xm1na    d1p      g1n      tail1    vss   sky130_fd_pr__nfet_01v8_lvt w=600   l=0.5  nf=30 ad=174.0 as=174.0 pd=1217.4 ps=1217.4  $ matches xm1pa
xm1nb    d1p      g1n      tail1    vss   sky130_fd_pr__nfet_01v8_lvt w=600   l=0.5  nf=30 ad=174.0 as=174.0 pd=1217.4 ps=1217.4  $ matches xm1pb
xrl1p    vdd_load d1p      vss  sky130_fd_pr__res_high_po w=4 l=7.4  $ 700 ohm, stage gain 16
xrl1n    vdd_load d1n      vss  sky130_fd_pr__res_high_po w=4 l=7.4  $ matches xrl1p

* Storage switches tie each gate to its own drain. Each sits in an isolated
* p-well tied to its drain, because a body at vss leaves it too weak at
* 0.7 V and -40 C.
xms1p    g1p      store    d1n      d1n   sky130_fd_pr__nfet_01v8_lvt w=200   l=0.15 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8  $ under 10 ohm against 50 ohm of source
xms1n    g1n      store    d1p      d1p   sky130_fd_pr__nfet_01v8_lvt w=200   l=0.15 nf=10 ad=58.0 as=58.0 pd=405.8 ps=405.8  $ matches xms1p
xmc1p    d1p      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp, so the gates start low when en rises
xmc1n    d1n      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmc1p

* ------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------
* Each coupling capacitor stores the previous stage's output level, so
* only stage 3's offset and the latch's are left, divided by about 2000.
xccp1    d1p      g2p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 5 x 1.8 pF, divided by stage 1's gain
xccp2    d1p      g2p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccp3    d1p      g2p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccp4    d1p      g2p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccp5    d1p      g2p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccn1    d1n      g2n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ matches xccp1
xccn2    d1n      g2n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccn3    d1n      g2n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccn4    d1n      g2n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit
xccn5    d1n      g2n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ unit

xmt2     tail2    nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=112   l=1    nf=14 ad=32.48 as=32.48 pd=232.12 ps=232.12  $ 7 x the reference, 0.4 mA at tt
xm2p     d2n      g2p      tail2    vss   sky130_fd_pr__nfet_01v8_lvt w=240   l=0.5  nf=12 ad=69.6 as=69.6 pd=486.96 ps=486.96  $ weak inversion for gain 13
xm2n     d2p      g2n      tail2    vss   sky130_fd_pr__nfet_01v8_lvt w=240   l=0.5  nf=12 ad=69.6 as=69.6 pd=486.96 ps=486.96  $ matches xm2p
xrl2p    vdd_load d2p      vss  sky130_fd_pr__res_high_po w=1 l=14.2  $ 5 k, about stage 1's drop
xrl2n    vdd_load d2n      vss  sky130_fd_pr__res_high_po w=1 l=14.2  $ matches xrl2p
xms2p    g2p      store    d2n      d2n   sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58  $ isolated p-well as xms1p
xms2n    g2n      store    d2p      d2p   sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15 nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xms2p
xmc2p    d2p      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
xmc2n    d2n      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmc2p

* ------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------
xcc3p    d2p      g3p      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, its noise divided by 180
xcc3n    d2n      g3n      sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ matches xcc3p
xmt3     tail3    nbias    vss      vss   sky130_fd_pr__nfet_01v8_lvt w=64    l=1    nf=8  ad=18.56 as=18.56 pd=132.64 ps=132.64  $ 4 x the reference, 0.22 mA at tt
xm3p     d3n      g3p      tail3    vss   sky130_fd_pr__nfet_01v8_lvt w=64    l=0.5  nf=4  ad=18.56 as=18.56 pd=130.32 ps=130.32  $ gain 11, offset divided by 2000
xm3n     d3p      g3n      tail3    vss   sky130_fd_pr__nfet_01v8_lvt w=64    l=0.5  nf=4  ad=18.56 as=18.56 pd=130.32 ps=130.32  $ matches xm3p
xrl3p    vdd_load d3p      vss  sky130_fd_pr__res_high_po w=1 l=25.6  $ 8.7 k, about stage 1's drop
xrl3n    vdd_load d3n      vss  sky130_fd_pr__res_high_po w=1 l=25.6  $ matches xrl3p
xms3p    g3p      store    d3n      d3n   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 nf=1  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ isolated p-well as xms1p
xms3n    g3n      store    d3p      d3p   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15 nf=1  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches xms3p
xmc3p    d3p      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
xmc3n    d3n      en_b     vss      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmc3p

* ------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------
* The filter sets the noise bandwidth outside every storage loop. A load
* capacitor on a stage drain slowed that stage's recovery from overdrive
* and left tens of uV in the stored level. The filter capacitor is shorted
* while storing, so no decision is carried into the next.
xrfp     d3p      outp     vss  sky130_fd_pr__res_high_po w=1 l=20  $ 6.9 k, with xcf 14 ns differential
xrfn     d3n      outn     vss  sky130_fd_pr__res_high_po w=1 l=20  $ matches xrfp
xcf      outp     outn     sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF across the outputs
xmsf     outp     store    outn     vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets xcf in a few ns

* wire load estimate, input capacitor arrays
cwg1p    g1p      vss  100f
cwg1n    g1n      vss  100f
* wire load estimate, with the p-well of xms1p and xms1n
cwd1p    d1p      vss  150f
cwd1n    d1n      vss  150f
* wire load estimate
cwg2p    g2p      vss  20f
cwg2n    g2n      vss  20f
* wire load estimate
cwd2p    d2p      vss  20f
cwd2n    d2n      vss  20f
* wire load estimate
cwd3p    d3p      vss  10f
cwd3n    d3n      vss  10f
* wire load estimate
cwoutp   outp     vss  10f
cwoutn   outn     vss  10f

.ends preamp
