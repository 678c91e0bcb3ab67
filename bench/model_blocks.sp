* model_blocks: block runs that give the model's parameters
* ------------------------------------------------------------------
* model_blocks.sp  Block runs for the model's parameters
* ------------------------------------------------------------------
* jialna.model_run adds the corner's models and cells after the title
* line and reads the files written below. The three drawn blocks are
* read as schematics, as the block benches do, with the input stage's
* drawn wiring added as in bench/input_stage.sp.
.include circuit/active_inductor.spice
.include circuit/input_stage.spice
.include circuit/gain_stage.spice

* ------------------------------------------------------------------
* supply and code
* ------------------------------------------------------------------
vsup   vdd   0 {vdd}
vc4    code4 0 {vdd}
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0

* ------------------------------------------------------------------
* inductor alone
* ------------------------------------------------------------------
* Each block has a constant-gm reference and DAC of its own, so the
* blocks share no bias node.
irefa  vdd   irefa 20u
xgmba  vbna  vcasa icodea vdd 0 gm_bias
xdaca  irefa icodea code4 code3 code2 code1 code0 bias_ai_a cga repa gaina bufa vdd 0 bias_dac
rcga   cga   0 10k
rrepa  repa  0 10k
rgaina gaina 0 10k
rbufa  bufa  0 10k
xai    port  bias_ai_a vdd 0 active_inductor
iai    0     port dc 0 ac 1
rai    port  0    50 noisy=0

* ------------------------------------------------------------------
* input stage, loaded by the gain stage and buffer
* ------------------------------------------------------------------
irefb  vdd   irefb 20u
xgmbb  vbnb  vcasb icodeb vdd 0 gm_bias
xdacb  irefb icodeb code4 code3 code2 code1 code0 aib bias_cg_b itest gainb bufb vdd 0 bias_dac
raib   aib   0 10k
* sink reference current probe
vcg    bias_cg_b bias_cg 0
* source admittance for the noise runs: a noiseless resistor behind a
* 1 nF block, and a capacitor that the fourth run raises to 1 pF
iis    0     in   dc 0 ac 1
cblk   in    sn   1n
rsn    sn    0    50 noisy=0
csn    in    0    1a
xis    in    out  bias_cg vbnb vcasb vdd 0 input_stage
xgl    out   glo  gainb vdd 0 gain_stage
xbl    glo   blo  bufb  vdd 0 buffer
cpl    blo   pl   47p
rpl    pl    0    50 noisy=0
* drawn wiring, as in bench/input_stage.sp
cwio   in    out  4.9f
cwbg   xis.bgate 0 16.2f
cwout  out   0    8.1f
cwgin  out   0    9.6f
cwgg   xgl.gate 0 8.2f

* replica on the stage's sink diode, phases of one bit of the search
ven    en_src 0 {vdd}
ren    en_src en 100
vtrack track_src 0 pwl(0 {vdd} 60n {vdd} 61n 0)
rtrack track_src track 100
vtest  test_src 0 pwl(0 0 100n 0 101n {vdd})
rtest  test_src test 100
xrep   bias_cg vbnb vcasb itest en track test vrep vref vdd 0 gm_replica
crep   vrep  0 2p
cref   vref  0 2p
irefp  0     vref dc 0 ac 0

* ------------------------------------------------------------------
* gain stage and buffer into 50 ohm
* ------------------------------------------------------------------
irefc  vdd   irefc 20u
xgmbc  vbnc  vcasc icodec vdd 0 gm_bias
xdacc  irefc icodec code4 code3 code2 code1 code0 aic cgc repc gainc bufc vdd 0 bias_dac
raic   aic   0 10k
rcgc   cgc   0 10k
rrepc  repc  0 10k
vgs    gsin  0 dc 0 ac 1
xgc    gsin  gco  gainc vdd 0 gain_stage
xbc    gco   bco  bufc  vdd 0 buffer
cpc    bco   pc   47p
rpc    pc    0    50 noisy=0

.control
set noaskquit
set wr_vecnames
set wr_singlescale
option numdgt=10
op
let vdd_level = v(vdd)
set vdd_s = $&vdd_level

* ------------------------------------------------------------------
* gain chain, code independent
* ------------------------------------------------------------------
ac lin 39 0.2g 4g
wrdata model_gain_ac.dat v(pc)
noise v(pc) vgs lin 17 0.8g 2.4g
wrdata model_gain_noise.dat noise1.inoise_spectrum
destroy all

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s
    alter vc$bit dc = $&level
  end
  ac lin 39 0.2g 4g
  wrdata model_ai_ac_{$code}.dat v(port)
  wrdata model_is_ac_{$code}.dat v(in) v(out) v(xis.gate)
end

rusage time
* ------------------------------------------------------------------
* noise of the inductor and the input stage at codes 0, 16 and 31
* ------------------------------------------------------------------
foreach code 0 16 31
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s
    alter vc$bit dc = $&level
  end
  destroy all
  op
  let icg = i(vcg)
  set icg_s = $&icg
  echo "sink $code $icg_s"
  noise v(port) iai lin 17 0.8g 2.4g
  wrdata model_ai_noise_{$code}.dat noise1.onoise_spectrum
  destroy all
  foreach source 1 2 3 4
    if $source = 1
      alter rsn 50
      alter csn 1e-18
    end
    if $source = 2
      alter rsn 25
    end
    if $source = 3
      alter rsn 100
    end
    if $source = 4
      alter rsn 50
      alter csn 1e-12
    end
    destroy all
    ac lin 17 0.8g 2.4g
    wrdata model_is_src{$source}_ac_{$code}.dat v(in) v(out)
    destroy all
    noise v(out) iis lin 17 0.8g 2.4g
    wrdata model_is_src{$source}_noise_{$code}.dat noise1.onoise_spectrum
  end
  alter rsn 50
  alter csn 1e-18
end

rusage time
* ------------------------------------------------------------------
* replica steps at codes 0, 8, 16, 24 and 31
* ------------------------------------------------------------------
foreach code 0 8 16 24 31
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s
    alter vc$bit dc = $&level
  end
  tran 0.2n 180n
  meas tran vrep_idle find v(vrep) at=99n
  meas tran vrep_test find v(vrep) at=170n
  meas tran vref_idle find v(vref) at=99n
  meas tran vref_test find v(vref) at=170n
  let step_rep = vrep_test - vrep_idle
  let step_ref = vref_test - vref_idle
  set step_rep_s = $&step_rep
  set step_ref_s = $&step_ref
  echo "replica $code $step_rep_s $step_ref_s"
end

rusage time
* reference resistor, as the comparator's reference node sees it
op
alter iis ac = 0
alter irefp ac = 1
ac lin 1 1k 1k
let rref = real(v(vref))
set rref_s = $&rref
echo "rref_ohm = $rref_s"
echo "model_blocks = done"
.endc
.end
