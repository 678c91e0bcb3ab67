* input_stage testbench: boosted input conductance, replica tracking and headroom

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

.control
set noaskquit

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
foreach code 0 16 31
  let idac = 11e-6 + $code*0.6e-6
  alter iai dc = idac
  alter icg dc = idac
  alter irep dc = idac

  op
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

  ac lin 1 1.6g 1.6g
  let gin = real((v(src)-v(a))/50/v(in))
  set gin_s = $&gin

  alter vs ac = 0
  alter iprobe ac = 1
  ac lin 1 1k 1k
  let grep = real(1/v(vrep))
  set grep_s = $&grep
  alter vs ac = 1
  alter iprobe ac = 0

  let gin_ms_code$code = $gin_s*1e3
  let rep_error_pct_code$code = (4*$grep_s/$gin_s - 1)*100
  print gin_ms_code$code rep_error_pct_code$code
  if $code = 16
    let vin_main_v = $vin_main_s
    let vin_rep_v = $vin_rep_s
    let ib_booster_ma = $ib_s
    print vin_main_v vin_rep_v ib_booster_ma
  end
  if $code = 31
    let cg_vds_margin_v = $vds_s
    let cg_gate_headroom_v = $headroom_s
    print cg_vds_margin_v cg_gate_headroom_v
  end
end

* ------------------------------------------------------------------
* replica test steps at mid code
* ------------------------------------------------------------------
alter iai dc = 20.6u
alter icg dc = 20.6u
alter irep dc = 20.6u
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
