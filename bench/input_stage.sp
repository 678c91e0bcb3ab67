* input_stage testbench: boosted input conductance, replica tracking, boost loop and supply

* ------------------------------------------------------------------
* supply and DAC currents
* ------------------------------------------------------------------
vsup   vdd 0 {vdd}
iai    vdd bias_ai  20.6u
icg    vdd bias_cg  20.6u
irep   vdd bias_rep 20.6u

* ------------------------------------------------------------------
* main stage with its active inductor, pad and next-stage load
* ------------------------------------------------------------------
vs     src 0 dc 0 ac 1
rs     src a 50
cac    a in 20p
cpad   in 0 300f
xai    in bias_ai vdd 0 active_inductor
xdut   in out bias_cg vdd 0 input_stage
cload  out 0 80f

* ------------------------------------------------------------------
* replica, enabled, test current off
* ------------------------------------------------------------------
ven    en_src 0 {vdd}
ren    en_src en 100
vtest  test_src 0 pulse(0 {vdd} 20n 100p 100p 200n 400n)
rtest  test_src test 100
xrep   bias_rep en test vrep vref vdd 0 gm_replica
iprobe 0 vrep dc 0 ac 0
irefp  0 vref dc 0 ac 0

* second replica with the test current held on, for the settled steps
* that the comparator compares
irep2  vdd bias_rep2 20.6u
xrep2  bias_rep2 en en vrep2 vref2 vdd 0 gm_replica

* ------------------------------------------------------------------
* boost loop copy for the Tian probe
* ------------------------------------------------------------------
* The probe must cut the line between the booster drain and the CG gate,
* which is inside the cell, so this copy repeats the devices of
* circuit/input_stage.spice with the CG gate on its own port. It must be
* kept equal to the cell.
.subckt input_stage_tian in out bias vdd vss gate gcg
xmd   bias  bias  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xms   in    bias  vss   vss  sky130_fd_pr__nfet_01v8     w=24   l=1    nf=24 ad=6.96   as=6.96   pd=61.92  ps=61.92
xcf   bias  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmcg  out   gcg   in    vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15 nf=4  ad=6.96   as=6.96   pd=50.32  ps=50.32
xrd   vdd_d out   vss   sky130_fd_pr__res_high_po w=4  l=3.65
xmhd  vdd_d vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 nf=16 ad=23.2   as=23.2   pd=169.28 ps=169.28
xmb   gate  in    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=88   l=0.15 nf=16 ad=25.52  as=25.52  pd=185.28 ps=185.28
xrl   vdd_l gate  vss   sky130_fd_pr__res_high_po w=16 l=3.08
xmhl  vdd_l vss   vdd   vdd  sky130_fd_pr__pfet_01v8     w=400  l=0.15 nf=80 ad=116    as=116    pd=846.4  ps=846.4
* wire load estimate
cwin  in    vss   20f
* wire load estimate
cwg   gate  vss   20f
.ends input_stage_tian

* Two copies at code 16, one with the series voltage injection and one
* with the shunt current injection, so that one AC run gives both.
iaia   vdd bias_aia 20.6u
icga   vdd bias_cga 20.6u
vsa    srca 0 dc 0
rsa    srca aa 50
caca   aa ina 20p
cpada  ina 0 300f
xaia   ina bias_aia vdd 0 active_inductor
xloopa ina outa bias_cga vdd 0 greta gfwda input_stage_tian
cloada outa 0 80f
vinja  gfwda greta dc 0 ac 1

iaib   vdd bias_aib 20.6u
icgb   vdd bias_cgb 20.6u
vsb    srcb 0 dc 0
rsb    srcb ab 50
cacb   ab inb 20p
cpadb  inb 0 300f
xaib   inb bias_aib vdd 0 active_inductor
xloopb inb outb bias_cgb vdd 0 gretb gfwdb input_stage_tian
cloadb outb 0 80f
vinjb  gfwdb gretb dc 0 ac 0
iinjb  0 gfwdb dc 0 ac 1

.control
set noaskquit

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
foreach code 0 15 16 17 31
  let idac = 11e-6 + $code*0.6e-6
  alter iai dc = idac
  alter icg dc = idac
  alter irep dc = idac
  alter irep2 dc = idac

  op
  let step_ratio = (v(vref2) - v(vref))/(v(vrep2) - v(vrep))
  set step_ratio_s = $&step_ratio
  let vds_cg = v(out) - v(in) - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let headroom = v(vdd) - v(xdut.gate)
  let ib = @m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
  let vin_main = v(in)
  let vin_rep = v(vrep)
  set vin_main_s = $&vin_main
  set vin_rep_s = $&vin_rep
  set vds_s = $&vds_cg
  set headroom_s = $&headroom
  set ib_s = $&ib
  let tian_offset = 1e3*max(abs(v(ina) - v(in)), abs(v(greta) - v(xdut.gate)))
  set tian_offset_s = $&tian_offset

  ac lin 1 1.6g 1.6g
  let gin = real((v(src)-v(a))/50/v(in))
  set gin_s = $&gin

  alter vs ac = 0
  alter iprobe ac = 1
  alter irefp ac = 1
  ac lin 1 1k 1k
  let grep = real(1/v(vrep))
  let rref = real(v(vref))
  set grep_s = $&grep
  set rref_s = $&rref
  alter vs ac = 1
  alter iprobe ac = 0
  alter irefp ac = 0

  set gin_$code = $gin_s
  let gin_ms_code$code = $gin_s*1e3
  let rep_error_pct_code$code = (4*$step_ratio_s/($rref_s*$gin_s) - 1)*100
  let rep_ss_error_pct_code$code = (4*$grep_s/$gin_s - 1)*100
  if $code <> 15
    if $code <> 17
      print gin_ms_code$code rep_error_pct_code$code rep_ss_error_pct_code$code
    end
  end
  if $code = 16
    let vin_main_v = $vin_main_s
    let vin_rep_v = $vin_rep_s
    let ib_booster_ma = $ib_s
    let rref_ohm = $rref_s
    let tian_copy_offset_mv = $tian_offset_s
    print vin_main_v vin_rep_v ib_booster_ma rref_ohm tian_copy_offset_mv
    set ib_mid_s = $ib_s
    set rref_mid_s = $rref_s
  end
  if $code = 31
    let cg_vds_margin_v = $vds_s
    let cg_gate_headroom_v = $headroom_s
    print cg_vds_margin_v cg_gate_headroom_v
  end
end

* conductance step per code at mid code
let lsb_pct = ($gin_17 - $gin_15)/2/$gin_16*100
print lsb_pct

* ------------------------------------------------------------------
* booster current against supply at mid code
* ------------------------------------------------------------------
alter iai dc = 20.6u
alter icg dc = 20.6u
alter irep dc = 20.6u
alter irep2 dc = 20.6u
op
let vdd_nominal = v(vdd)
set vdd_s = $&vdd_nominal
alter vsup dc = 1.62
op
let ib_low = @m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
set ib_low_s = $&ib_low
alter vsup dc = 1.98
op
let ib_high = @m.xdut.xmb.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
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
ac dec 40 1meg 20g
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
if tloop_peak_db < 0
  let loop_pm_deg = 180
else
  meas ac loop_ph_unity find tloop_ph when tloop_db=0 cross=last
  let loop_pm_deg = 180 + loop_ph_unity
end
print loop_gain_db tloop_peak_db loop_pm_deg

* ------------------------------------------------------------------
* replica test steps at mid code
* ------------------------------------------------------------------
tran 20p 75n
meas tran vrep_before find v(vrep) at=19n
meas tran vrep_after find v(vrep) at=70.1n
meas tran vrep_early find v(vrep) at=30.1n
meas tran vref_before find v(vref) at=19n
meas tran vref_after find v(vref) at=70.1n
let vrep_step_mv = (vrep_after - vrep_before)*1e3
let vref_step_mv = (vref_after - vref_before)*1e3
let vrep_settle_10ns_pct = (vrep_early - vrep_after)/(vrep_after - vrep_before)*100
print vrep_step_mv vref_step_mv vrep_settle_10ns_pct
.endc
.end
