* Loop with the pump and filter on transistors

.include circuits/bias.spice
.include circuits/charge_pump.spice
.include circuits/loop_filter.spice

.param fref=125e6 nratio=27.86 fvco={fref*nratio} kvco=145e6 vlock=1.25
.param perr=1n tref=8n
.param dlogic=300p dmmd=20p dbridge=1p

* Preset the VCO phase so that the first divider edge follows the reference
* by perr. The divider waits 13 input periods after reset, which ends between
* the second and third clock edges, so its first edge is the 16th clock edge.
.param tstep=5.74p tstop=0.6u
.param phase0={32 - fvco*(tref + perr - dmmd)}

.options method=trap

* supplies
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {avdd}

* reference, 1 ps edges so that the bridge fires on a breakpoint
vref refa 0 pulse(0 {vdd} {tref-1p} 1p 1p {0.5/fref-1p} {1/fref})
vreset reseta 0 pwl(0 {vdd} 1n {vdd} 1.001n 0)
aref [refa reseta] [ref_d reset_d] bridge_in
ahigh one tie_high
alow zero tie_low

* VCO phase integrator, phase in cycles relative to the lock frequency
bvco 0 phase i={kvco}*(v(vctrl)-{vlock})
cphase phase 0 1
bvco_out vco 0 v={vdd/2}*(1+sin(2*pi*({fvco}*time+v(phase))))

* divide-by-2 from the same phase
bdiv2 div2 0 v={vdd/2}*(1+sin(pi*({fvco}*time+v(phase))))
aclk [div2] [clk_d] bridge_in

* divider, loads m at its output edge
* Run the deck in a folder two levels below build, because the cosimulation
* paths are relative to it and a run with a wrong path hangs instead of failing.
* Each d_cosim instance needs its own irreversible value, or ngspice crashes.
ammd [reset_d clk_d m4 m3 m2 m1 m0] [fdiv_d strobe_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["../../logic/mmd_model.vvp"] delay={dmmd} irreversible=2

* loop logic
alogic [zero ref_d fdiv_d reset_d]
+ [band2 band1 band0 clk_en cal dac_sign dac4 dac3 dac2 dac1 dac0 m4 m3 m2 m1 m0] logic
.model logic d_cosim simulation="../../logic/loop_logic.so" delay={dlogic}

* tristate detector, 150 ps reset
aup one ref_d zero pfd_reset up_d upb_d pfd_flop
adn one fdiv_d zero pfd_reset dn_d dnb_d pfd_flop
aboth [up_d dn_d] both_d pfd_and
adelay both_d pfd_reset pfd_delay

* analog copies
aout [up_d upb_d dn_d dnb_d strobe_d dac_sign dac4 dac3 dac2 dac1 dac0]
+ [up upb dn dnb strobe sign d4 d3 d2 d1 d0] bridge_out

* bias, enabled from the logic supply
xbias dvdd ib_cp ib_vco ib_div vmid avdd 0 bias

* VCO and divider bias diodes, stand-ins
xvco_diode ib_vco ib_vco 0 0 sg13_hv_nmos w=10u l=1u
xdivider_diode ib_div ib_div 0 0 sg13_hv_nmos w=10u l=1u

* pump with quantisation DAC, calibration off
vcalibrate calibrate 0 0
xcp up upb dn dnb d0 d1 d2 d3 d4 sign strobe calibrate in ib_cp vmid avdd dvdd 0 charge_pump

* loop filter on transistors
xlf in vctrl 0 loop_filter

* behavioural VCO's varactor load, 1.45 pF at tt
* The filter has no capacitor of its own at vctrl, so this load sets its third pole.
cvaractor vctrl 0 1.45p

* Every XSPICE delay is set here because the defaults are 1 ns.
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={dbridge} fall_delay={dbridge}
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model tie_high d_pullup load=1e-12
.model tie_low d_pulldown load=1e-12
.model pfd_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
.model pfd_and d_and rise_delay=130p fall_delay=10p
.model pfd_delay d_buffer rise_delay=10p fall_delay=10p

.ic v(phase)={phase0} v(in)={vlock} v(xlf.zero)={vlock} v(vctrl)={vlock}
.nodeset v(ib_cp)=0.76 v(xcp.dummy)={vlock}

.csparam tref_c={tref} tstep_c={tstep} tstop_c={tstop} half_c={vdd/2}
.csparam period_c={1/fref}

.control
save phase vctrl up dn strobe sign d4 d3 d2 d1 d0
tran $&tstep_c $&tstop_c 0 $&tstep_c
rusage time
let vctrl_end_v = v(vctrl)[length(v(vctrl)) - 1]
echo vctrl_end_v = $&vctrl_end_v

* detector and DAC in seconds of phase
let detector = (v(up) - v(dn))/(2*half_c)
let magnitude = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/(2*half_c)
let dac = v(strobe)*(1 - v(sign)/half_c)*magnitude/(2*half_c)/16
linearize detector dac
let detector_charge = integ(detector)
let dac_charge = integ(dac)

* Cut each reference cycle half a period before its edge, where both
* detector outputs and the strobe are low.
* measure the first and the last 32 cycles
let cycles = 32
let last_first = floor((tstop_c - tref_c)/period_c - 0.5) - cycles + 2
let window = 0
while window < 2
  if window = 0
    let first = 1
  else
    let first = last_first
  end
  let phase_error = vector(cycles)
  let commanded = vector(cycles)
  let k = 0
  while k < cycles + 1
    let cut = floor((tref_c + (first + k - 1.5)*period_c)/tstep_c + 0.5)
    let detector_now = detector_charge[$&cut]
    let dac_now = dac_charge[$&cut]
    if k > 0
      let j = k - 1
      let phase_error[$&j] = detector_now - detector_last
      let commanded[$&j] = dac_now - dac_last
    end
    let detector_last = detector_now
    let dac_last = dac_now
    let k = k + 1
  end

  let residual = phase_error - commanded
  let mean_error_ps = mean(phase_error)*1e12
  let mean_residual_ps = mean(residual)*1e12
  let rms_residual_ps = sqrt(mean(residual*residual) - mean(residual)^2)*1e12
  let peak_residual_ps = vecmax(abs(residual))*1e12
  if window = 0
    let initial_ps = phase_error[0]*1e12
    echo initial_phase_error_ps = $&initial_ps
    echo first_phase_error_ps = $&mean_error_ps
    echo first_residual_ps = $&mean_residual_ps
  else
    echo last_phase_error_ps = $&mean_error_ps
    echo last_residual_ps = $&mean_residual_ps
    echo last_residual_rms_ps = $&rms_residual_ps
    echo last_residual_peak_ps = $&peak_residual_ps
  end
  let window = window + 1
end

* Read the CPU time of the whole run from the kernel, because rusage only
* prints it as text. The lookup takes the first ngspice of this process group.
set ngspice_pid = `pgrep -g 0 -x ngspice`
set ngspice_stat = ( `cat /proc/$ngspice_pid/stat` )
let cpu_s = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo cpu_s = $&cpu_s
.endc

.end
