* active_inductor testbench: impedance, input resonance and noise against code
* ------------------------------------------------------------------
* active_inductor.sp  active inductor against DAC code
* ------------------------------------------------------------------
* The inductor is drawn inside lna_core, so this block bench reads its
* schematic. Its extracted figures are in the inductor's note, section 6.
.include circuit/active_inductor.spice

* ------------------------------------------------------------------
* supplies and DAC currents
* ------------------------------------------------------------------
vsup   vdd   0 {vdd}
vsupr  vddr  0 {vdd}
vsupd  vddd  0 {vdd}
vc4    code4 0 {vdd}
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 0

* Each copy of the inductor has its own constant-gm reference and DAC,
* as in the amplifier, so the two copies share no bias node.
iref   vddd  iref  20u
xgmb   vbn   vcas  icode vddd 0 gm_bias
xdac   iref  icode code4 code3 code2 code1 code0 bias_dac_out ibcg ibrep ibgain ibbuf vddd 0 bias_dac
* DAC current probe
vbias  bias_dac_out bias 0
irefr  vddd  irefr 20u
xgmbr  vbnr  vcasr icoder vddd 0 gm_bias
xdacr  irefr icoder code4 code3 code2 code1 code0 biasr ibcgr ibrepr ibgainr ibbufr vddd 0 bias_dac

* unused DAC outputs
rbcg    ibcg    0 10k
rbrep   ibrep   0 10k
rbgain  ibgain  0 10k
rbbuf   ibbuf   0 10k
rbcgr   ibcgr   0 10k
rbrepr  ibrepr  0 10k
rbgainr ibgainr 0 10k
rbbufr  ibbufr  0 10k

* ------------------------------------------------------------------
* inductor alone
* ------------------------------------------------------------------
* current drive into the port with a noiseless 50 ohm source
xdut   port  bias  vdd  0 active_inductor
iin    0     port  dc 0 ac 1
rsrc   port  0     50 noisy=0

* ------------------------------------------------------------------
* inductor on the input node
* ------------------------------------------------------------------
* 410 fF stands in for the pad and the input stage
xres   node  biasr vddr 0 active_inductor
cin    node  0     410f
ires   0     node  dc 0 ac 1
rres   node  0     50 noisy=0

* absolute temperature for the noise reference
btemp  tkelvin 0 v=temper+273.15
rtemp  tkelvin 0 1meg

.control
set noaskquit

* ------------------------------------------------------------------
* operating point at mid code
* ------------------------------------------------------------------
op
let ai_supply_ma = -i(vsup)*1e3
let ai_load_headroom_v = v(vdd) - v(xdut.y)
let ai_dac_ua = i(vbias)*1e6
print v(xdut.x) v(xdut.g) v(xdut.d) v(xdut.y) v(xdut.cas) ai_supply_ma ai_load_headroom_v ai_dac_ua
let vdd_level = v(vdd)
set vdd_s = $&vdd_level
let kt4 = 4*1.380649e-23*v(tkelvin)
set kt4_s = $&kt4

* ------------------------------------------------------------------
* code sweep
* ------------------------------------------------------------------
set re_min_s = 1e9
foreach code 0 3 16 28 31
  foreach bit 4 3 2 1 0
    let bitv = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = bitv*$vdd_s
    alter vc$bit dc = $&level
  end

  ac dec 200 10meg 10g
  let freq = real(frequency)
  let count = length(freq)
  let zai = 1/(1/v(port) - 1/50)
  let rez = real(zai)
  let imz = imag(zai)
  let imy = imag(1/v(node) - 1/50)

  * Input resonance: the first rise of Im(Y) through zero on the loaded
  * node. Im(Y) starts positive because the coupling capacitor blocks DC,
  * so the first rise follows the inductive region. It reads 0 where
  * there is none.
  let fres = 0
  let k = 1
  while k lt count
    if (fres eq 0) and (imy[k-1] le 0) and (imy[k] gt 0)
      let fres = freq[k-1] + (freq[k]-freq[k-1])*imy[k-1]/(imy[k-1]-imy[k])
    end
    let k = k + 1
  end

  * Inductive band around 1.6 GHz: the edges of the run of points with
  * Im(Z) above zero that holds 1.6 GHz, both at 1.6 GHz where Im(Z) is
  * not above zero there.
  let kmid = 0
  let k = 0
  while k lt count
    if (kmid eq 0) and (freq[k] ge 1.6e9)
      let kmid = k
    end
    let k = k + 1
  end
  let flo = 1.6e9
  let fhi = 1.6e9
  if imz[kmid] gt 0
    let flo = freq[0]
    let k = kmid
    let searching = 1
    while (searching eq 1) and (k gt 0)
      if imz[k-1] le 0
        let flo = freq[k-1] + (freq[k]-freq[k-1])*imz[k-1]/(imz[k-1]-imz[k])
        let searching = 0
      end
      let k = k - 1
    end
    let fhi = freq[count-1]
    let k = kmid
    let searching = 1
    while (searching eq 1) and (k lt count-1)
      if imz[k+1] le 0
        let fhi = freq[k] + (freq[k+1]-freq[k])*imz[k]/(imz[k]-imz[k+1])
        let searching = 0
      end
      let k = k + 1
    end
  end
  let imz_min = 1e9
  let rez_min = 1e9
  let k = 0
  while k lt count
    if (freq[k] ge 0.8e9) and (freq[k] le 2.4e9) and (imz[k] lt imz_min)
      let imz_min = imz[k]
    end
    if rez[k] lt rez_min
      let rez_min = rez[k]
    end
    let k = k + 1
  end
  set fres_s = $&fres
  set flo_s = $&flo
  set fhi_s = $&fhi
  set imz_min_s = $&imz_min
  set rez_min_s = $&rez_min

  * Self-resonance: the last fall of Im(Z) through zero. It reads 0 where
  * the inductor is never inductive in the sweep, and the sweep's top
  * where it stays inductive to 10 GHz.
  let fsrf = 0
  if imz[count-1] gt 0
    let fsrf = freq[count-1]
  end
  let k = 1
  while k lt count
    if (imz[k-1] gt 0) and (imz[k] le 0)
      let fsrf = freq[k-1] + (freq[k]-freq[k-1])*imz[k-1]/(imz[k-1]-imz[k])
    end
    let k = k + 1
  end
  set fsrf_s = $&fsrf

  * port capacitance, taken well above resonance where the gyrator has faded
  ac lin 1 6.3g 6.3g
  let cx = imag(1/v(port) - 1/50)/(2*pi*frequency)
  set cx_s = $&cx

  * inductance at 0.8 GHz, and inductance and loss at 1.6 GHz, with the
  * port capacitance removed
  ac lin 1 0.8g 0.8g
  let bl = 2*pi*frequency*$cx_s - imag(1/v(port) - 1/50)
  let lnh = real(1/(2*pi*frequency*bl))*1e9
  set l08_s = $&lnh
  ac lin 1 1.6g 1.6g
  let yai = 1/v(port) - 1/50
  let bl = 2*pi*frequency*$cx_s - imag(yai)
  let lnh = real(1/(2*pi*frequency*bl))*1e9
  let lossms = real(yai)*1e3
  let q = real(bl/real(yai))
  set l16_s = $&lnh
  set loss_s = $&lossms
  set q_s = $&q

  * noise current into a noiseless 50 ohm source, as a share of 4kT/50
  noise v(port) iin lin 1 0.8g 0.8g
  let nf = inoise_spectrum^2/($kt4_s/50)
  set nf08_s = $&nf
  noise v(port) iin lin 1 2.4g 2.4g
  let nf = inoise_spectrum^2/($kt4_s/50)
  set nf24_s = $&nf

  if ($code eq 3) or ($code eq 16) or ($code eq 28)
    let ai_res_ghz_code$code = $fres_s/1e9
    print ai_res_ghz_code$code
  end
  if ($code eq 0) or ($code eq 16) or ($code eq 31)
    let ai_inductive_min_ghz_code$code = $flo_s/1e9
    let ai_inductive_max_ghz_code$code = $fhi_s/1e9
    let ai_imz_min_ohm_code$code = $imz_min_s
    let ai_l_nh_code$code = $l16_s
    let ai_loss_ms_code$code = $loss_s
    let ai_noise_factor_code$code = $nf08_s
    print ai_inductive_min_ghz_code$code ai_inductive_max_ghz_code$code ai_imz_min_ohm_code$code
    print ai_l_nh_code$code ai_loss_ms_code$code ai_noise_factor_code$code
    if $rez_min_s lt $re_min_s
      set re_min_s = $rez_min_s
    end
  end
  if $code eq 16
    let ai_l_nh = $l16_s
    let ai_l08_nh = $l08_s
    let ai_q = $q_s
    let ai_loss_ms = $loss_s
    let ai_cx_ff = $cx_s*1e15
    let ai_srf_ghz = $fsrf_s/1e9
    let ai_noise_factor = $nf08_s
    let ai_noise_factor_2g4 = $nf24_s
    print ai_l_nh ai_l08_nh ai_q ai_loss_ms ai_cx_ff ai_srf_ghz
    print ai_noise_factor ai_noise_factor_2g4
  end
end

* least real part over codes 0, 16 and 31
let ai_re_min_ohm = $re_min_s
print ai_re_min_ohm
.endc
.end
