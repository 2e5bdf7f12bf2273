Loop filter impedance and values
.options method=trap

.include circuits/loop_filter.spice

* drive in with a 1 A test current
iin 0 in dc 0 ac 1
xfilter in vctrl vss loop_filter
vss vss 0 0

* load vctrl with the VCO control input, 0.25 pF from the VCO bench
cvaractor vctrl 0 0.25p

* short vctrl for the first read-back
rshort vctrl 0 1m

.control
let w1 = 2*pi*1e6

* read back R1, C1, C2 and R3, vctrl shorted
* The current left after R3 charges C1 (seen at the zero node) and C2 (seen at in), so the real and imaginary parts at 1 MHz give both.
ac lin 1 1e6 1e6
let vin = v(in)
let vzero = v(xfilter.zero)
let ir3 = v(vctrl)/1e-3
let r3 = real(vin/ir3)
let charge = (1 - ir3)/j(w1)
let determinant = real(vzero)*imag(vin) - imag(vzero)*real(vin)
let c1 = (real(charge)*imag(vin) - imag(charge)*real(vin))/determinant
let c2 = (real(vzero)*imag(charge) - imag(vzero)*real(charge))/determinant
let r1 = real((vin - vzero)/j(w1*c1*vzero))
let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r3_kohm = r3/1e3
echo r1_kohm = $&r1_kohm
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo r3_kohm = $&r3_kohm
set r3_ohm = $&r3

* read back C3 with the varactor load, vctrl open
alter rshort = 1e12
ac lin 1 1e6 1e6
let vin = v(in)
let vout = v(vctrl)
let c3_pf = 1e12*real((vin - vout)/j(w1*$r3_ohm*vout))
echo c3_pf = $&c3_pf

* measure impedance, VCO load on
ac dec 200 1e4 1e9
let zin = v(in)
let zmag = mag(zin)
let zphase = 180/pi*cph(zin)
meas ac z_100khz_ohm find zmag at=1e5
meas ac z_100khz_deg find zphase at=1e5
meas ac z_1p5mhz_ohm find zmag at=1.5e6
meas ac z_1p5mhz_deg find zphase at=1.5e6
meas ac z_15mhz_ohm find zmag at=1.5e7
meas ac z_15mhz_deg find zphase at=1.5e7

* loop gain at the least, design and greatest Kvco of the VCO bench's lock windows
* Icp stays at 250 uA here, whereas the bias holds Icp times R1 constant, so the crossover at
* slow and fast moves less in the loop than printed. The margin has the detector's 4 ns
* half-period delay and one 571 ps MMD input period taken off.
foreach kvco 105 165 192
  let loop_gain = 250e-6*$kvco*1e6*v(vctrl)/j(28*2*pi*real(frequency))
  let loop_mag = mag(loop_gain)
  let loop_phase = 180 + 180/pi*cph(loop_gain)
  meas ac crossover_hz when loop_mag=1
  meas ac margin_deg find loop_phase at=crossover_hz
  let crossover_mhz = crossover_hz/1e6
  let value = margin_deg - 360*crossover_hz*(4e-9 + 0.571e-9)
  echo crossover_kvco{$kvco}_mhz = $&crossover_mhz
  echo margin_kvco{$kvco}_deg = $&value
end
.endc

.end
