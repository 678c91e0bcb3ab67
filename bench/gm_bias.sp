gm_bias  booster bias, supply dependence, vbn kick and start-up

* ------------------------------------------------------------------
* gm_bias.sp  constant-gm bias with the booster path as its load
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* booster path, as in the input stage
* ------------------------------------------------------------------
.subckt booster_load vbn vcas vdd
* gate bias resistor, 40 kohm
xrg    vbn      bgate    0    sky130_fd_pr__res_high_po  w=0.35  l=39.5
* coupling capacitor, 1 pF, to the input node at AC ground
xcc    bgate    0        sky130_fd_pr__cap_mim_m3_1  w=22  l=22
* booster, 22 fingers of 5.5 um, one line a finger as drawn
xmb_1  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_2  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_3  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_4  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_5  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_6  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_7  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_8  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_9  bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_10 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_11 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_12 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_13 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_14 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_15 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_16 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_17 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_18 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_19 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_20 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_21 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmb_22 bdrain  bgate  0  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.15  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* booster cascode, the size that the diode's cascode copies
xmbc_1  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_2  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_3  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_4  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_5  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_6  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_7  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_8  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_9  cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_10 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_11 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_12 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_13 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_14 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_15 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_16 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_17 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_18 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_19 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_20 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_21 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
xmbc_22 cg_gate  vcas  bdrain  0  sky130_fd_pr__nfet_01v8_lvt w=5.5    l=0.25  nf=1  ad=1.595 as=1.595 pd=11.58 ps=11.58
* R_L, 89 ohm
xrl    vdd      cg_gate  0    sky130_fd_pr__res_high_po  w=22  l=3.08
.ends booster_load

* ------------------------------------------------------------------
* bias under test, on a DC supply
* ------------------------------------------------------------------
vsup   vdd      0        {vdd}
vcell  vdd      vdd_cell 0
xbias  vbn      vcas     icode    vdd_cell 0    gm_bias
xload  vbn      vcas     vdd      booster_load
* the DAC's code reference receiver
xrecv  icode    icode    0  0  sky130_fd_pr__nfet_01v8  w=8  l=2  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32

* 40 fC into vbn on each edge, the replica's track switch at a code step
vkick  kick     0        pwl(0 0  10n 0  10.1n 1  60n 1  60.1n 0)
ckick  kick     vbn      40f

* ------------------------------------------------------------------
* start-up copies, supply ramped in 100 us and in 1 ms
* ------------------------------------------------------------------
* The DC value gives each copy its own settled current at the operating
* point, and the transient starts from the ramp's zero.
vfast       vdd_fast      0  dc {vdd}  pwl(0 0  100u {vdd})
vfast_cell  vdd_fast      vdd_fast_cell  0
xbias_fast  vbn_fast  vcas_fast  icode_fast  vdd_fast_cell  0  gm_bias
xload_fast  vbn_fast  vcas_fast  vdd_fast  booster_load
xrecv_fast  icode_fast  icode_fast  0  0  sky130_fd_pr__nfet_01v8  w=8  l=2  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32

vslow       vdd_slow      0  dc {vdd}  pwl(0 0  1m {vdd})
vslow_cell  vdd_slow      vdd_slow_cell  0
xbias_slow  vbn_slow  vcas_slow  icode_slow  vdd_slow_cell  0  gm_bias
xload_slow  vbn_slow  vcas_slow  vdd_slow  booster_load
xrecv_slow  icode_slow  icode_slow  0  0  sky130_fd_pr__nfet_01v8  w=8  l=2  nf=4  ad=2.32  as=2.32  pd=18.32  ps=18.32

.control
set noaskquit

* ------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------
op
let ib = (@m.xload.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22)
let gm = (@m.xload.xmb_1.msky130_fd_pr__nfet_01v8_lvt[gm]*22)
let rl = (v(vdd) - v(xload.cg_gate))/ib
let ib_booster_ma = ib*1e3
let icode_ua = @m.xrecv.msky130_fd_pr__nfet_01v8[id]*1e6
print icode_ua
let gm_booster_ms = gm*1e3
let rl_ohm = rl
let boost_a = gm*rl
let booster_vds_v = v(xload.bdrain)
let diode_vds_v = v(xbias.ndrain)
let vds_offset_mv = (v(xload.bdrain) - v(xbias.ndrain))*1e3
let cg_gate_headroom_v = v(vdd) - v(xload.cg_gate)
let gm_bias_ua = i(vcell)*1e6
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print ib_booster_ma gm_booster_ms rl_ohm boost_a
print booster_vds_v diode_vds_v vds_offset_mv cg_gate_headroom_v
print gm_bias_ua vbn_v vcas_v
set supply_nominal = $&v(vdd)
set ib_nominal = $&ib
set cell_nominal = $&gm_bias_ua
set fast_nominal = $&i(vfast_cell)
set slow_nominal = $&i(vslow_cell)

* ------------------------------------------------------------------
* booster current at both supply limits
* ------------------------------------------------------------------
alter vsup dc = 1.62
op
let ib_low_now = @m.xload.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22
set ib_low = $&ib_low_now
alter vsup dc = 1.98
op
let ib_high_now = @m.xload.xmb_1.msky130_fd_pr__nfet_01v8_lvt[id]*22
set ib_high = $&ib_high_now
let ib_1v62_ma = $ib_low*1e3
let ib_1v98_ma = $ib_high*1e3
let ib_supply_pct = ($ib_high - $ib_low)/$ib_nominal*100
print ib_1v62_ma ib_1v98_ma ib_supply_pct
alter vsup dc = $supply_nominal

* ------------------------------------------------------------------
* vbn kick and recovery
* ------------------------------------------------------------------
* Recovery is the last time after each edge that vbn sits more than
* 0.1 mV from its value before the kick.
tran 10p 110n 0 50p
let deviation = abs(v(vbn) - v(vbn)[0])
let window_up = (time gt 10n) * (time lt 60n)
let window_down = time gt 60n
let vbn_kick_up_mv = vecmax(deviation*window_up)*1e3
let vbn_kick_down_mv = vecmax(deviation*window_down)*1e3
let outside_up = (deviation gt 1e-4)*window_up
let outside_down = (deviation gt 1e-4)*window_down
let vbn_recover_up_ns = (vecmax(outside_up*time) - 10n)*1e9
let vbn_recover_down_ns = (vecmax(outside_down*time) - 60n)*1e9
print vbn_kick_up_mv vbn_kick_down_mv vbn_recover_up_ns vbn_recover_down_ns

* ------------------------------------------------------------------
* start-up on slow ramps
* ------------------------------------------------------------------
* Each copy must end within 5% of its own settled current, which must be
* within 20% of the bias under test so that the zero state cannot pass.
* start_us counts from the ramp's 90% point and is zero when the
* current is already in the band there.
tran 0.2u 1.2m 0 1u
let error_fast = abs(i(vfast_cell)/$fast_nominal - 1)
let error_slow = abs(i(vslow_cell)/$slow_nominal - 1)
let outside_fast = error_fast gt 0.05
let outside_slow = error_slow gt 0.05
let last = length(time) - 1
let running_fast = abs($fast_nominal/($cell_nominal*1e-6) - 1) lt 0.2
let running_slow = abs($slow_nominal/($cell_nominal*1e-6) - 1) lt 0.2
let start_from_zero = (abs(i(vfast_cell)[0]) lt 1e-6) * (abs(i(vslow_cell)[0]) lt 1e-6)
let start_ok = running_fast * running_slow * start_from_zero * (1 - outside_fast[last]) * (1 - outside_slow[last])
let late_fast = vecmax(outside_fast*time) - 90u
let late_slow = vecmax(outside_slow*time) - 900u
let start_us = abs(late_fast*(late_fast gt 0))*1e6
let start_1ms_us = abs(late_slow*(late_slow gt 0))*1e6
let start_vdd_v = vecmax(outside_fast*v(vdd_fast))
let start_1ms_vdd_v = vecmax(outside_slow*v(vdd_slow))
print start_ok start_us start_1ms_us start_vdd_v start_1ms_vdd_v
.endc

.end
