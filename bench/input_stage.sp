* input_stage testbench: boosted input conductance, replica tracking, boost loop and supply
* ------------------------------------------------------------------
* input_stage.sp  input stage and its replica against code
* ------------------------------------------------------------------
* The three blocks are drawn inside lna_core, so this block bench reads
* their schematics.
.include circuit/active_inductor.spice
.include circuit/input_stage.spice
.include circuit/gain_stage.spice

* ------------------------------------------------------------------
* supply, DAC currents and booster bias
* ------------------------------------------------------------------
vsup   vdd 0 {vdd}
iref   vdd iref 20u
xgmb   vbn vcas icode vdd 0 gm_bias
xdac   iref icode code4 code3 code2 code1 code0 bias_ai bias_cg itest bias_gain ibuf vdd 0 bias_dac
rbuf   ibuf 0 10k
vc4    code4 0 {vdd}
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0
* DACs at code 16 for the two Tian copies, each copy with a constant-gm
* reference of its own, so the probes' AC drive never reaches the stage
* under test through a shared vbn or vcas
xgmbt  vbnt vcast icodet vdd 0 gm_bias
vhigh  code_high 0 {vdd}
xdact  iref2 icodet code_high 0 0 0 0 bias_aia bias_cga bias_aib bias_ga ibt vdd 0 bias_dac
xdacu  iref3 icodeu code_high 0 0 0 0 bias_cgb bias_gb ibu1 ibu2 ibu3 vdd 0 bias_dac
xgmbu  vbnu vcasu icodeu vdd 0 gm_bias
iref2  vdd iref2 20u
iref3  vdd iref3 20u
rbt    ibt 0 10k
rbu1   ibu1 0 10k
rbu2   ibu2 0 10k
rbu3   ibu3 0 10k

* ------------------------------------------------------------------
* main stage with its active inductor, pad and gain stage
* ------------------------------------------------------------------
vs     src 0 dc 0 ac 1
rs     src a 50
cac    a in 20p
cpad   in 0 300f
xai    in bias_ai vdd 0 active_inductor
xdut   in out bias_cg vbn vcas vdd 0 input_stage
xgain  out gain_out bias_gain vdd 0 gain_stage

* ------------------------------------------------------------------
* drawn wiring of the main stage
* ------------------------------------------------------------------
* This block bench simulates the schematic, so the wiring of the drawn
* input stage and of the gain stage's input is added here from Magic's
* extraction of layout/input_stage.py and layout/gain_stage.py. Only the
* parts that move Re(Yin) at 1.6 GHz by about 0.05 mS or more are kept,
* and the Tian copies get the same. Magic's part from in to bgate and
* from the gain stage's in to its gate is left out, because it counts the
* metal over each MIM again. The replica is not drawn and gets none.
* input stage, CG finger strips from in to out
cwio   in out 4.9f
* input stage, booster gate track, bars and coupling capacitor edges
cwbg   xdut.bgate 0 16.2f
* input stage, out to vss
cwout  out 0 8.1f
* gain stage, input plate and the join from the input stage
cwgin  out 0 9.6f
* gain stage, gate routes and bias resistor
cwgg   xgain.gate 0 8.2f

* ------------------------------------------------------------------
* replica on the main stage's sink diode
* ------------------------------------------------------------------
* Phases as in one bit of the search: the trial code settles with track
* high, track falls, then the test current is switched on.
ven    en_src 0 {vdd}
ren    en_src en 100
vtrack track_src 0 pwl(0 {vdd} 60n {vdd} 61n 0)
rtrack track_src track 100
vtest  test_src 0 pwl(0 0 100n 0 101n {vdd})
rtest  test_src test 100
xrep   bias_cg vbn vcas itest en track test vrep vref vdd 0 gm_replica
* equal loads for the preamplifier's sampling capacitors
crep   vrep 0 2p
cref   vref 0 2p
irefp  0 vref dc 0 ac 0

* ------------------------------------------------------------------
* boost loop copy for the Tian probe
* ------------------------------------------------------------------
* The probe must cut the line between the cascode's drain and the CG
* gate, which is inside the cell, so this copy repeats the devices of
* circuit/input_stage.spice with the CG gate on its own port. It must be
* kept equal to the cell.
.subckt input_stage_tian in out bias vbn vcas vdd vss gate gcg
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xms_1  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_2  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_3  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_4  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_5  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_6  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_7  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_8  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_9  in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_10 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_11 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_12 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_13 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_14 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_15 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_16 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_17 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_18 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_19 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_20 in  bias  vss  vss  sky130_fd_pr__nfet_01v8 w=1      l=1     nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf   bias  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmcg_1  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_2  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_3  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_4  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_5  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_6  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_7  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcg_8  out  gcg  in  vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
xrd   vdd_d out   vss   sky130_fd_pr__res_high_po w=4  l=5.5
xmhd  vdd_d vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28
xcca  bgate in sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xccb  in bgate sky130_fd_pr__cap_mim_m3_2 w=21.93 l=21.93
xrb   vbn   bgate vss   sky130_fd_pr__res_high_po w=0.35 l=19
xmb_1  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_2  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_3  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_4  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_5  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_6  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_7  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_8  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_9  bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_10 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_11 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_12 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_13 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_14 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_15 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_16 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_17 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_18 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_19 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_20 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_21 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_22 bdrain  bgate  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_1  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_2  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_3  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_4  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_5  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_6  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_7  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_8  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_9  gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_10 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_11 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_12 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_13 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_14 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_15 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_16 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_17 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_18 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_19 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_20 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_21 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmc_22 gate  vcas  bdrain  vss  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xrl1  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl2  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl3  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xrl4  vdd_l gate  vss   sky130_fd_pr__res_high_po w=5.5 l=3.1
xmhl  vdd_l vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4
.ends input_stage_tian

* Two copies at code 16, one with the series voltage injection and one
* with the shunt current injection, so that one AC run gives both.
vsa    srca 0 dc 0
rsa    srca aa 50
caca   aa ina 20p
cpada  ina 0 300f
xaia   ina bias_aia vdd 0 active_inductor
xloopa ina outa bias_cga vbnt vcast vdd 0 greta gfwda input_stage_tian
xga    outa gouta bias_ga vdd 0 gain_stage
* drawn wiring, as on the main stage
cwioa  ina outa 4.9f
cwbga  xloopa.bgate 0 16.2f
cwouta outa 0 8.1f
cwgina outa 0 9.6f
cwgga  xga.gate 0 8.2f
vinja  gfwda greta dc 0 ac 1

vsb    srcb 0 dc 0
rsb    srcb ab 50
cacb   ab inb 20p
cpadb  inb 0 300f
xaib   inb bias_aib vdd 0 active_inductor
xloopb inb outb bias_cgb vbnu vcasu vdd 0 gretb gfwdb input_stage_tian
xgb    outb goutb bias_gb vdd 0 gain_stage
* drawn wiring, as on the main stage
cwiob  inb outb 4.9f
cwbgb  xloopb.bgate 0 16.2f
cwoutb outb 0 8.1f
cwginb outb 0 9.6f
cwggb  xgb.gate 0 8.2f
vinjb  gfwdb gretb dc 0 ac 0
iinjb  0 gfwdb dc 0 ac 1

.control
set noaskquit
op
let vdd_level = v(vdd)
set vdd_s0 = $&vdd_level

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
foreach code 0 15 16 17 31
  let bitv = 0
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s0
    alter vc$bit dc = $&level
  end

  op
  let vds_cg = v(out) - v(in) - @m.xdut.xmcg_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let headroom = v(vdd) - v(xdut.gate)
  let ib = @m.xdut.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22e3
  let vin_main = v(in)
  set vin_main_s = $&vin_main
  set vds_s = $&vds_cg
  set headroom_s = $&headroom
  set ib_s = $&ib
  let tian_offset = 1e3*max(abs(v(ina) - v(in)), abs(v(greta) - v(xdut.gate)))
  set tian_offset_s = $&tian_offset

  ac lin 1 1.6g 1.6g
  let gin = real((v(src)-v(a))/50/v(in))
  set gin_s = $&gin

  alter vs ac = 0
  alter irefp ac = 1
  ac lin 1 1k 1k
  let rref = real(v(vref))
  set rref_s = $&rref
  alter vs ac = 1
  alter irefp ac = 0

  * settled steps after track has fallen, read just before test and 70 ns on
  tran 0.2n 180n
  meas tran vrep_idle find v(vrep) at=99n
  meas tran vrep_test find v(vrep) at=170n
  meas tran vref_idle find v(vref) at=99n
  meas tran vref_test find v(vref) at=170n
  let step_rep = vrep_test - vrep_idle
  let step_ref = vref_test - vref_idle
  let step_ratio = step_ref/step_rep
  set step_ratio_s = $&step_ratio
  set step_rep_s = $&step_rep
  let step_diff = step_rep - step_ref
  set step_diff_s = $&step_diff
  set vin_rep_s = $&vrep_idle

  set gin_$code = $gin_s
  set step_$code = $step_diff_s
  let gin_ms_code$code = $gin_s*1e3
  let rep_error_pct_code$code = ($step_ratio_s/($rref_s*$gin_s) - 1)*100
  if $code <> 15
    if $code <> 17
      print gin_ms_code$code rep_error_pct_code$code
    end
  end
  if $code = 16
    let vin_main_v = $vin_main_s
    let vin_rep_v = $vin_rep_s
    let ib_booster_ma = $ib_s
    let rref_ohm = $rref_s
    let tian_copy_offset_mv = $tian_offset_s
    let rep_step_mv = $step_rep_s*1e3
    print vin_main_v vin_rep_v ib_booster_ma rref_ohm tian_copy_offset_mv rep_step_mv
    set ib_mid_s = $ib_s
  end
  if $code = 31
    let cg_vds_margin_v = $vds_s
    let cg_gate_headroom_v = $headroom_s
    print cg_vds_margin_v cg_gate_headroom_v
  end
end

* conductance step per code at mid code, and the same step as the
* comparator sees it: the difference of the two steps for one code
let lsb_pct = ($gin_17 - $gin_15)/2/$gin_16*100
let rep_lsb_uv = abs($step_15 - $step_17)/2*1e6
print lsb_pct rep_lsb_uv

* ------------------------------------------------------------------
* booster current against supply at mid code
* ------------------------------------------------------------------
alter vc4 dc = $vdd_s0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let vdd_nominal = v(vdd)
set vdd_s = $&vdd_nominal
alter vsup dc = 1.62
op
let ib_low = @m.xdut.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22e3
set ib_low_s = $&ib_low
alter vsup dc = 1.98
op
let ib_high = @m.xdut.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22e3
set ib_high_s = $&ib_high
alter vsup dc = $vdd_s
let ib_supply_pct = ($ib_high_s - $ib_low_s)/$ib_mid_s*100
print ib_supply_pct

* ------------------------------------------------------------------
* Tian loop gain of the boost loop at mid code
* ------------------------------------------------------------------
* Copy a takes 1 V in series and copy b takes 1 A into the CG gate side.
* v is the CG gate voltage and i the probe current from the booster side,
* and the return ratio is T = -D/(D+1) with D = i1*v2 - i2*v1 + i2.
op
ac dec 40 10meg 20g
let v1 = v(gfwda)
let i1 = -i(vinja)
let v2 = v(gfwdb)
let i2 = -i(vinjb)
let dd = i1*v2 - i2*v1 + i2
let tloop = -dd/(dd + 1)
let tloop_db = db(tloop)
let tloop_ph = cph(tloop)*180/pi
meas ac loop_gain_db find tloop_db at=100meg
let tloop_peak_db = vecmax(tloop_db)
if tloop_peak_db lt 0
  let loop_pm_deg = 180
else
  meas ac loop_ph_unity find tloop_ph when tloop_db=0 cross=last
  let loop_pm_deg = 180 + loop_ph_unity
end
print loop_gain_db tloop_peak_db loop_pm_deg
.endc
.end
