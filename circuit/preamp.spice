* ------------------------------------------------------------------
* preamp.spice  Offset-storing preamplifier for the comparator
* ------------------------------------------------------------------

.subckt preamp inp inn sample outp outn en vdd vss

* ------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------
xmen_p   en_b    en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmen_n   en_b    en      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic
xmsam_p  sample_b sample  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmsam_n  sample_b sample  vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* The reference current and the loads are both res_high_po, so the
* output drop tracks vdd less one VGS and not the sheet resistance.
xmbsw    bias_top en_b    vdd     vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, 20 mV drop at 40 uA
xrbias   bias_top nbias   vss  sky130_fd_pr__res_high_po w=1 l=76  $ 26 k, 40 uA at tt
xmref    nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=8    l=1    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ gm/ID 10, long for the 1:4 mirror
xmoff    nbias   en_b    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the mirror off with en low
xmtail   tail    nbias   vss     vss  sky130_fd_pr__nfet_01v8     w=32   l=1    nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ 4x reference, 160 uA

* ------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------
xcsp     inp     gatep   sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 2 pF, kT/C 50 uV at 85 C and little loss to the Miller load
xcsn     inn     gaten   sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ matches xcsp
xm1      outn    gatep   tail    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ gm/ID 17 at 80 uA
xm2      outp    gaten   tail    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5  nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ matches xm1
xrlp     vdd     outp    vss  sky130_fd_pr__res_high_po w=1 l=32  $ 10.9 k, 0.85 V drop
xrln     vdd     outn    vss  sky130_fd_pr__res_high_po w=1 l=32  $ matches xrlp
xcbp     outp    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, limits noise bandwidth and latch kickback
xcbn     outn    vss     sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ matches xcbp

* ------------------------------------------------------------------
* Offset storage switches
* ------------------------------------------------------------------
* With sample high each gate is tied to its own drain, so the coupling
* capacitors hold the pair's offset against the quiescent vrep and vref.
xmsw1n   gatep   sample  outn    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, injection is common mode
xmsw1p   gatep   sample_b outn    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at 1 V common mode
xmsw2n   gaten   sample  outp    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmsw1n
xmsw2p   gaten   sample_b outp    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmsw1p

* wire load estimate
cwirep   outp    vss  10f
* wire load estimate
cwiren   outn    vss  10f

.ends preamp
