* active_inductor testbench: impedance and noise at mid code

* ------------------------------------------------------------------
* supply and bias
* ------------------------------------------------------------------
vsup   vdd 0 {vdd}
ibias  vdd bias 20.6u

* ------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------
xdut   port bias vdd 0 active_inductor

* current drive into the port with a noiseless 50 ohm source
iin    0 port dc 0 ac 1
rsrc   port 0 50 noisy=0

* absolute temperature for the noise reference
btemp  tkelvin 0 v=temper+273.15
rtemp  tkelvin 0 1meg

.control
set noaskquit
op
print v(xdut.x) v(xdut.y) v(xdut.d1) v(xdut.cgate) i(vsup)

* impedance: port voltage over the 1 A drive, minus the 50 ohm source
ac dec 200 10meg 10g
let ztot = v(port)
let yai = 1/ztot - 1/50
let zai = 1/yai
let rez = real(zai)
let imz = imag(zai)
meas ac ai_re_min_ohm min rez from=10meg to=10g

* self-resonance: the last fall of Im(Z) through zero. It reads 0 where
* the inductor is never inductive in the sweep, and the sweep's top
* where it stays inductive to 10 GHz.
let freq = real(frequency)
let count = length(imz)
let ai_srf_ghz = 0
if imz[count-1] gt 0
  let ai_srf_ghz = freq[count-1]/1e9
end
let k = 1
while k lt count
  if (imz[k-1] gt 0) and (imz[k] le 0)
    let ai_srf_ghz = (freq[k-1] + (freq[k]-freq[k-1])*imz[k-1]/(imz[k-1]-imz[k]))/1e9
  end
  let k = k + 1
end
print ai_re_min_ohm ai_srf_ghz

* port capacitance, taken well above resonance where the gyrator has faded
ac lin 1 6.3g 6.3g
let cx = imag(1/v(port) - 1/50)/(2*pi*frequency)
set cx_s = $&cx

* inductance and loss at 1.6 GHz, with the port capacitance removed
ac lin 1 1.6g 1.6g
let yai = 1/v(port) - 1/50
let w = 2*pi*frequency
let bl = w*$cx_s - imag(yai)
let ai_l_nh = real(1/(w*bl))*1e9
let ai_loss_ms = real(yai)*1e3
let ai_q = real(bl/real(yai))
let ai_cx_ff = $cx_s*1e15
print ai_l_nh ai_q ai_loss_ms ai_cx_ff

* noise current into a noiseless 50 ohm source, as a share of 4kT/50
noise v(port) iin lin 1 0.8g 0.8g
let kt4 = 4*1.380649e-23*(v(op1.tkelvin))
let ai_noise_factor = inoise_spectrum^2/(kt4/50)
print ai_noise_factor
.endc
.end
