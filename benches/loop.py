"""Closed loop on transistors."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, ngspice  # noqa: E402

REFERENCE_PERIOD = 8e-9
DIVISION = 27.86
TARGET_GHZ = DIVISION / REFERENCE_PERIOD / 1e9
STEP = REFERENCE_PERIOD / DIVISION / 50
SETTLE_TIME = 1.3e-6
PHASE_ERROR = 1e-9
LAST_CYCLES = 32
PRERUN_TIME = 20e-9
SETTLE_START = 6e-9
RECEIVER_DELAY = 80e-12
LOCK_RUN = 40e-9
BANDS = 8
LOGIC = ngspice.ROOT / "build" / "logic"



def band_levels(band):
    return [f"{{vdd*{(band >> bit) & 1}}}" for bit in range(3)]


def oscillator_deck(band, control, stop):
    """Tank, first divider and converter alone, with the loop's time step."""
    levels = band_levels(band)
    return f"""
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}
vcontrol vctrl 0 {control}
vb0 band0 0 {levels[0]}
vb1 band1 0 {levels[1]}
vb2 band2 0 {levels[2]}
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd 0 vco
xdiv2 tank_p tank_n div_p div_n ib_div avdd 0 div2_cml
xconv div_p div_n clk_div dvdd 0 cml2cmos
* pump's bias load
xcpload ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u
.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap
.tran {STEP} {stop} 0 {STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata oscillator.txt v(tank_p) v(tank_n) v(vmid)
quit
.endc
"""


def oscillator_ghz(context, band, control, stop=14e-9):
    """VCO frequency and vmid at one band and control voltage, over the run's second half."""
    context.run(f"oscillator-b{band}-{control:.3f}", f"VCO band {band} at {control:.3f} V", oscillator_deck(band, control, stop))
    wave = edges.read_waveform(context.folder / "oscillator.txt", ["v(tank_p)", "v(tank_n)", "v(vmid)"])
    crossings = edges.rising_edges(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
    late = crossings[crossings > stop / 2]
    if len(late) < 10:
        raise ngspice.SimulationError(f"the VCO did not oscillate in band {band} at {control:.3f} V")
    return (len(late) - 1) / (late[-1] - late[0]) / 1e9, float(wave["v(vmid)"][-1])


def calibrate(context):
    """Band nearest the target at vmid, then the control voltage that gives the target there."""
    _, vmid = oscillator_ghz(context, 0, context.avdd / 2)
    at_vmid = {}
    for band in range(BANDS):
        at_vmid[band], _ = oscillator_ghz(context, band, vmid)
        print(f"loop: band {band} runs at {at_vmid[band]:.4f} GHz at vmid")
    band = min(at_vmid, key=lambda key: abs(at_vmid[key] - TARGET_GHZ))
    points = [(vmid, oscillator_ghz(context, band, vmid, LOCK_RUN)[0])]
    control = vmid + 0.2 * np.sign(TARGET_GHZ - at_vmid[band])
    for _ in range(4):
        ghz, _ = oscillator_ghz(context, band, control, LOCK_RUN)
        points.append((control, ghz))
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(ghz - TARGET_GHZ) < 2e-4:
            break
        control = float(np.clip(v2 + (TARGET_GHZ - f2) * (v2 - v1) / (f2 - f1), 0.3, context.avdd - 0.3))
    print(f"loop: band {band}, lock voltage {control:.4f} V, {points[-1][1]:.4f} GHz")
    return band, control, vmid


def loop_deck(band, control, reference_start, stop):
    """The whole loop with the logic in d_cosim, started at the lock voltage."""
    levels = band_levels(band)
    probes = " ".join(PROBES)
    return f"""
.include circuits/tonal_sweep.spice

* supplies
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}

* reference, 50 ohm source with 100 ps edges, held low until its first edge
vref ref_source 0 pulse(0 {{vdd}} {reference_start} 100p 100p {{{REFERENCE_PERIOD / 2}-100p}} {REFERENCE_PERIOD})
rref ref_source ref_in 50
* bond pad and route, estimated
cpad ref_in 0 300f

* calibrated band, held by the band register
vb0 band0 0 {levels[0]}
vb1 band1 0 {levels[1]}
vb2 band2 0 {levels[2]}

* the IP, bias enabled from the logic supply
xts ref_in clk_out fdiv strobe outside m0 m1 m2 m3 m4 dac0 dac1 dac2 dac3 dac4 dac_sign cal
+ band0 band1 band2 clk_en dvdd avdd dvdd 0 tonal_sweep
cload clk_out 0 200f

* logic, reset for its first nanosecond
vreset reset_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
ain [outside ref_in fdiv reset_source] [outside_d ref_d fdiv_d reset_d] bridge_in
alogic [outside_d ref_d fdiv_d reset_d]
+ [band2_d band1_d band0_d clk_en_d cal_d dac_sign_d dac4_d dac3_d dac2_d dac1_d dac0_d m4_d m3_d m2_d m1_d m0_d] logic
aout [clk_en_d cal_d dac_sign_d dac4_d dac3_d dac2_d dac1_d dac0_d m4_d m3_d m2_d m1_d m0_d]
+ [clk_en cal dac_sign dac4 dac3 dac2 dac1 dac0 m4 m3 m2 m1 m0] bridge_out
aspare [band2_d band1_d band0_d] [spare2 spare1 spare0] bridge_out
.model logic d_cosim simulation="./loop_logic.so" delay=300p
* Every XSPICE delay is set, because the defaults are 1 ns.
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p

* preset lock voltage and oscillator start
.ic v(xts.vcp)={control} v(xts.xlf.zero)={control} v(xts.vctrl)={control}
.ic v(xts.tank_p)={{avdd+0.02}} v(xts.tank_n)={{avdd-0.02}}
.nodeset v(xts.ib_cp)=0.76 v(xts.xcp.dummy)={control}

* The dynamic nodes of the divider and detector have no DC path while their clocks are parked,
* so 100 Gohm from every node to ground lets the operating point converge; it leaks 12 pA at 1.2 V.
.options method=trap rshunt=1e10
.control
save {probes}
tran {STEP} {stop} 0 {STEP}
rusage time
set wr_singlescale
set wr_vecnames
wrdata loop.txt {probes}
quit
.endc
"""


def edge_times(context, stop, reference_start, name):
    """Run the loop and return its waveform columns."""
    body = loop_deck(context.band, context.control, reference_start, stop)
    text, seconds = context.run(name, f"loop, {name}", body)
    wave = edges.read_waveform(context.folder / "loop.txt", PROBES)
    (context.folder / "loop.txt").rename(context.folder / f"{name}.txt")
    return wave, text, seconds


PROBES = ["v(xts.xpfd.clkr)", "v(xts.xpfd.clkd)", "v(xts.clk_div)", "v(xts.vctrl)",
          "v(m0)", "v(m1)", "v(m2)", "v(m3)", "v(m4)", "i(vavdd)", "i(vdvdd)"]


def first_divider_edge(context):
    """First divider edge at the detector with the reference held low, from a short run."""
    wave, _, _ = edge_times(context, PRERUN_TIME, 1.0, "prerun")
    found = edges.rising_edges(wave["time"], wave["v(xts.xpfd.clkd)"], context.vdd / 2)
    found = found[found > SETTLE_START]
    if len(found) == 0:
        raise ngspice.SimulationError("the divider made no edge in the first run")
    return float(found[0])


def cycle_moduli(wave, divided, threshold):
    """Modulus of the interval that ends at each divider edge from the second on.

    The divider takes a modulus written after its edge k for the interval from edge k+1 to k+2,
    so the modulus of the interval ending at edge n is the one in force just before edge n-1.
    """
    sampled = [edges.levels_at(wave["time"], wave[f"v(m{bit})"], divided - 200e-12, threshold) for bit in range(5)]
    commanded = edges.moduli(sampled)
    return commanded[:-1]


def counted_moduli(wave, divided, threshold):
    """Input clock edges counted between successive divider edges."""
    clock = edges.rising_edges(wave["time"], wave["v(xts.clk_div)"], threshold)
    return np.array([np.count_nonzero((clock > start) & (clock <= end)) for start, end in zip(divided[:-1], divided[1:])])


def settling(context, length=SETTLE_TIME):
    """Whole settling run: preset lock voltage, divider late by the phase error, N = 27.86."""
    first = first_divider_edge(context)
    start = first - PHASE_ERROR - RECEIVER_DELAY
    print(f"loop: first divider edge at {first * 1e9:.3f} ns, reference starts at {start * 1e9:.3f} ns")
    wave, _, seconds = edge_times(context, length, start, "settle")
    threshold = context.vdd / 2
    reference = edges.rising_edges(wave["time"], wave["v(xts.xpfd.clkr)"], threshold)
    divided = edges.rising_edges(wave["time"], wave["v(xts.xpfd.clkd)"], threshold)
    divided = divided[divided > reference[0] - REFERENCE_PERIOD / 2]
    modulus = cycle_moduli(wave, divided, threshold)
    counted = counted_moduli(wave, divided, threshold)
    mean, rms = edges.lock_phase_error(reference, divided[1:], modulus, DIVISION / 2, REFERENCE_PERIOD, LAST_CYCLES)
    late = (wave["time"] >= reference[-LAST_CYCLES]) & (wave["time"] <= reference[-1])
    supply = -(context.avdd * wave["i(vavdd)"] + context.vdd * wave["i(vdvdd)"])
    power = np.trapezoid(supply[late], wave["time"][late]) / (wave["time"][late][-1] - wave["time"][late][0])
    steps = int(round(length / STEP))
    return {
        "initial_phase_error_ps": (divided[0] - reference[0]) * 1e12,
        "lock_phase_error_ps": abs(mean) * 1e12,
        "lock_phase_error_signed_ps": mean * 1e12,
        "lock_residual_rms_ps": rms * 1e12,
        "settle_count_errors": int(np.count_nonzero(counted[1:] != modulus[1:])),
        "analog_power_mw": power * 1e3,
        "settle_cpu_s": seconds,
        "settle_ms_per_step": seconds / steps * 1e3,
    }


def timing(context, cycles):
    """Short run from the same start, for the cost of a step."""
    first = first_divider_edge(context)
    stop = first + cycles * REFERENCE_PERIOD
    _, _, seconds = edge_times(context, stop, first - PHASE_ERROR - RECEIVER_DELAY, "timing")
    steps = int(round(stop / STEP))
    return {"timing_cycles": cycles, "timing_cpu_s": seconds, "timing_ms_per_step": seconds / steps * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--cycles", type=int, help="only time a run of this many reference cycles")
    parser.add_argument("--settle", type=float, default=SETTLE_TIME, help="length of the settling run in seconds")
    parser.add_argument("--folder", help="run folder for a hand run")
    args = parser.parse_args()
    began = time.time()
    context = ngspice.Context(args.corner, args.folder)
    cosim = LOGIC / "loop_logic.so"
    if not cosim.is_file():
        raise SystemExit(f"loop: no {cosim}; run 'make all' first")
    link = context.folder / "loop_logic.so"
    link.unlink(missing_ok=True)
    link.symlink_to(cosim)
    print(f"loop: corner {context.corner}, avdd {context.avdd} V, vdd {context.vdd} V")

    context.band, context.control, vmid = calibrate(context)
    figures = {"lock_band": context.band, "lock_vctrl_v": context.control, "vmid_v": vmid}
    if args.cycles:
        figures |= timing(context, args.cycles)
    elif context.corner == "tt":
        figures |= settling(context, args.settle)
    else:
        print(f"loop: the ten-cycle runs at corner {context.corner} are not built yet")
    figures["cpu_s"] = context.cpu_seconds
    figures["wall_s"] = time.time() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
