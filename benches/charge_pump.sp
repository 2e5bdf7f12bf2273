* Charge pump bench
.include circuits/charge_pump.spice
.options method=trap

* supplies
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {avdd}

* pump bias from the bias block
iibias avdd ibias 25u

* vmid through 10 kohm, the bias block's estimated output resistance
vmid_source vmid_ideal 0 1.25
rmid vmid_ideal vmid 10k

* detector outputs, 1 kohm drivers with 30 ps edges
vup up_ideal 0 pwl(0n 0 15n 0 15.03n {vdd} 18n {vdd} 18.03n 0 40n 0 40.03n {vdd} 41n {vdd} 41.03n 0 60n 0 60.03n {vdd} 60.15n {vdd} 60.18n 0)
vupb upb_ideal 0 pwl(0n {vdd} 15n {vdd} 15.03n 0 18n 0 18.03n {vdd} 40n {vdd} 40.03n 0 41n 0 41.03n {vdd} 60n {vdd} 60.03n 0 60.15n 0 60.18n {vdd})
vdn dn_ideal 0 pwl(0n 0 25n 0 25.03n {vdd} 28n {vdd} 28.03n 0 50n 0 50.03n {vdd} 51n {vdd} 51.03n 0 60n 0 60.03n {vdd} 60.15n {vdd} 60.18n 0)
vdnb dnb_ideal 0 pwl(0n {vdd} 25n {vdd} 25.03n 0 28n 0 28.03n {vdd} 50n {vdd} 50.03n 0 51n 0 51.03n {vdd} 60n {vdd} 60.03n 0 60.15n 0 60.18n {vdd})
rup up_ideal up 1k
rupb upb_ideal upb 1k
rdn dn_ideal dn 1k
rdnb dnb_ideal dnb 1k

* strobe from the divider, one 571 ps period
vstrobe strobe_ideal 0 pwl(0n 0 80n 0 80.03n {vdd} 80.571n {vdd} 80.601n 0 88n 0 88.03n {vdd} 88.571n {vdd} 88.601n 0 96n 0 96.03n {vdd} 96.571n {vdd} 96.601n 0 104n 0 104.03n {vdd} 104.571n {vdd} 104.601n 0)
rstrobe strobe_ideal strobe 1k

* DAC code from the logic, codes +1, +16, -16 and +31 in turn
vdac0 dac0_ideal 0 pwl(0n 0 74n 0 74.03n {vdd} 82.3n {vdd} 82.33n 0 98.3n 0 98.33n {vdd})
vdac123 dac123_ideal 0 pwl(0n 0 98.3n 0 98.33n {vdd})
vdac4 dac4_ideal 0 pwl(0n 0 82.3n 0 82.33n {vdd})
vsign sign_ideal 0 pwl(0n 0 90.3n 0 90.33n {vdd} 98.3n {vdd} 98.33n 0)
rdac0 dac0_ideal dac0 1k
rdac1 dac123_ideal dac1 1k
rdac2 dac123_ideal dac2 1k
rdac3 dac123_ideal dac3 1k
rdac4 dac4_ideal dac4 1k
rsign sign_ideal dac_sign 1k

* calibration request, gain 0 or 1 times dvdd
ecal cal_ideal 0 dvdd 0 0
rcal cal_ideal cal 1k

* vctrl forced through a switch, released for the preset run
* The control is 1 + gain * release, so a gain of -1 opens the switch at 5 ns.
vone one 0 1
vrelease release 0 pwl(0 0 5n 0 5.1n 1)
erelease hold one release 0 0
sforce vctrl vforce hold 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vforce vforce 0 1.25

* 100 pF on vctrl
xcload vctrl 0 cap_cmim w=258u l=258u

* start-up guesses
* Plain Newton fails from zero when an ideal source drives ibias, so ibias is guessed at 0.76 V and vctrl and the dummy at the middle of the range.
* The forcing switch still needs gmin stepping at vctrl 0.4 V.
.nodeset v(ibias)=0.76 v(vctrl)=1.25 v(xdut.dummy)=1.25

* device under test

xdut up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac_sign strobe cal vctrl ibias vmid avdd dvdd 0 charge_pump

.control
set noaskquit
let lsb_charge = 15.625e-6 * 571e-12
let worst_mismatch = 0

* measure at each vctrl level
foreach tag 040 125 210
  let level = $tag / 100
  alter vforce dc = $&level
  echo "charge_pump bench: vctrl $&level V"
  tran 1p 111n 0 5.74p
  rusage trantime

  * idle offset and held currents
  meas tran idle avg i(vforce) from=10n to=14.5n
  meas tran iup avg i(vforce) from=16.5n to=18n
  meas tran idn avg i(vforce) from=26.5n to=28n
  let up_ua = (iup - idle) * 1e6
  let down_ua = (idle - idn) * 1e6
  let mismatch = 200 * (up_ua - down_ua) / (up_ua + down_ua)
  if abs(mismatch) > abs(worst_mismatch)
    let worst_mismatch = mismatch
  end

  * pulse charges, idle current removed
  meas tran qup integ i(vforce) from=39.5n to=47n
  meas tran qdn integ i(vforce) from=49.5n to=57n
  meas tran qboth integ i(vforce) from=59.5n to=67n
  let up_fc = (qup - idle * 7.5e-9) * 1e15
  let down_fc = (qdn - idle * 7.5e-9) * 1e15
  let both_fc = (qboth - idle * 7.5e-9) * 1e15

  * DAC charges in LSB, sink counted positive
  meas tran qc1 integ i(vforce) from=79.5n to=86.5n
  meas tran qc2 integ i(vforce) from=87.5n to=94.5n
  meas tran qc3 integ i(vforce) from=95.5n to=102.5n
  meas tran qc4 integ i(vforce) from=103.5n to=110.5n
  let code1 = -(qc1 - idle * 7e-9) / lsb_charge
  let code2 = -(qc2 - idle * 7e-9) / lsb_charge
  let code3 = -(qc3 - idle * 7e-9) / lsb_charge
  let code4 = -(qc4 - idle * 7e-9) / lsb_charge

  * supply power, idle and over the run
  meas tran ia_idle avg i(vavdd) from=10n to=14.5n
  meas tran id_idle avg i(vdvdd) from=10n to=14.5n
  meas tran ia_run avg i(vavdd) from=0n to=111n
  meas tran id_run avg i(vdvdd) from=0n to=111n
  let avdd_idle_mw = -ia_idle * v(avdd)[0] * 1e3
  let dvdd_idle_mw = -id_idle * v(dvdd)[0] * 1e3
  let avdd_run_mw = -ia_run * v(avdd)[0] * 1e3
  let dvdd_run_mw = -id_run * v(dvdd)[0] * 1e3

  echo "up_vc{$tag}_ua = $&up_ua"
  echo "down_vc{$tag}_ua = $&down_ua"
  echo "mismatch_vc{$tag}_pct = $&mismatch"
  echo "up_1ns_vc{$tag}_fc = $&up_fc"
  echo "down_1ns_vc{$tag}_fc = $&down_fc"
  echo "both_150ps_vc{$tag}_fc = $&both_fc"
  echo "dac_p1_vc{$tag}_lsb = $&code1"
  echo "dac_p16_vc{$tag}_lsb = $&code2"
  echo "dac_m16_vc{$tag}_lsb = $&code3"
  echo "dac_p31_vc{$tag}_lsb = $&code4"
  echo "avdd_idle_vc{$tag}_mw = $&avdd_idle_mw"
  echo "dvdd_idle_vc{$tag}_mw = $&dvdd_idle_mw"
  echo "avdd_run_vc{$tag}_mw = $&avdd_run_mw"
  echo "dvdd_run_vc{$tag}_mw = $&dvdd_run_mw"
  destroy all
end
echo "mismatch_pct = $&worst_mismatch"

* preset from 0.4 V with the pump held off
echo "charge_pump bench: calibration preset"
alter vforce dc = 0.4
alter @ecal[gain] = 1
alter @erelease[gain] = -1
tran 1n 3u 0 1n
meas tran cal_end avg v(vctrl) from=2.9u to=3u
meas tran cal_vmid avg v(vmid) from=2.9u to=3u
let cal_error_mv = (cal_end - cal_vmid) * 1e3
meas tran cal_settle when v(vctrl)=1.24 rise=1
let cal_settle_us = cal_settle * 1e6
echo "cal_vctrl_v = $&cal_end"
echo "cal_error_mv = $&cal_error_mv"
echo "cal_settle_us = $&cal_settle_us"
.endc

.end
