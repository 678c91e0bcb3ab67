* ------------------------------------------------------------------
* strongarm.spice  StrongARM latch with NAND set-reset output
* ------------------------------------------------------------------

.subckt strongarm inp inn strobe out vdd vss

* ------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------
* The pair is low-threshold because the preamplifier sets its common
* mode near 0.75 V, which leaves little VGS at ss_cold and 1.62 V.
xmtail   tail    strobe  vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak tail, slow integration and small kickback
xm1      dip     inp     tail    vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ long and wide for a few mV of offset
xm2      din     inn     tail    vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.5  nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ matches xm1
xm3      latn    latp    dip     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled, regenerates
xm4      latp    latn    din     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xm3
xm5      latn    latp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled, restores high side
xm6      latp    latn    vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xm5

* Precharge
xmpr1    latn    strobe  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets in a few ns
xmpr2    latp    strobe  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmpr1
xmpr3    dip     strobe  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears memory on the pair drains
xmpr4    din     strobe  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmpr3

* ------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------
* Two inverters isolate each latch node from the NAND pair. A NAND input
* loads its node with a gate capacitance that depends on the stored
* state, which made the latch repeat its previous decision.
xmbn1_p  setb_n  latn    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ isolation inverter
xmbn1_n  setb_n  latn    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ isolation inverter
xmbn2_p  setb    setb_n  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores polarity
xmbn2_n  setb    setb_n  vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ restores polarity
xmbp1_p  rstb_n  latp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmbn1_p
xmbp1_n  rstb_n  latp    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xmbn1_n
xmbp2_p  rstb    rstb_n  vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmbn2_p
xmbp2_n  rstb    rstb_n  vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xmbn2_n

* latn falls when inp is higher, which sets q. Both NAND inputs rest
* high during precharge, so q holds the last decision.
xmq_pa   q       setb    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmq_pb   q       qb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmq_na   q       setb    q_mid   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmq_nb   q_mid   qb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmqb_pa  qb      rstb    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmqb_pb  qb      q       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmqb_na  qb      rstb    qb_mid  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND
xmqb_nb  qb_mid  q       vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum NAND

* Output driver, with a matching dummy on q
xmo_p    out     qb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the logic input
xmo_n    out     qb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the logic input
xmd_p    qd      q       vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ load dummy, balances q and qb
xmd_n    qd      q       vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load dummy, balances q and qb

.ends strongarm
