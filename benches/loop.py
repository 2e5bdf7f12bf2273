"""Closed loop on transistors, and the behavioural model's bench."""

import argparse
import copy
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, ngspice  # noqa: E402

REFERENCE_PERIOD = 8e-9
DIVISION = 27.86
MEAN_MODULUS = DIVISION / 2
INPUT_PERIOD = REFERENCE_PERIOD / MEAN_MODULUS
TARGET_GHZ = DIVISION / REFERENCE_PERIOD / 1e9
STEP = REFERENCE_PERIOD / DIVISION / 50
BANDS = 8
LAST_CYCLES = 32
PHASE_ERROR = 300e-12
SHORT_CYCLES = 10
SETTLE_TIME = 0.6e-6
# The whole transistor run at tt stops at 420 ns to stay within 30 CPU minutes; its last 32 cycles
# then drift by 6.9 ps, against 6.6 ps at 500 ns (CI-1122's 500 ns run cut short by hand).
WHOLE_SETTLE_TIME = 0.42e-6
PRERUN_TIME = 12e-9
PRERUN_REFERENCE = 0.6e-9
PRERUN_MATCH = 50e-12
# The divider stand-in leaves its reset before the logic does, so that, like the transistor
# divider, it makes one edge in the logic's reset and falls after it, and the logic's MASH takes
# its first step on the first counted edge.
DIVIDER_RESET_END = 0.6e-9
DIVIDER_START = 0
SETTLE_START = 6e-9

# The logic's d_cosim delay stays above the largest time step, because d_cosim drops an output
# change that falls due inside a step. Buffers bring the DAC pins to edges.DAC_PIN_TIME.
LOGIC_DELAY = 300e-12
FDIV_BRIDGE_DELAY = 1e-12
OUT_BRIDGE_EDGE = 50e-12
STARTUP = 2e-9
EARLIEST_REFERENCE = 0.1e-9
LOCK_RUN = 40e-9
PARALLEL_RUNS = 3
# The stand-in's outputs change this long after each clock edge: the halving flop and d_cosim.
STAND_IN_DELAY = 21e-12
MMD_DECK = ngspice.ROOT / "benches" / "mmd.sp"
FILTER_DECK = ngspice.ROOT / "benches" / "loop_filter.sp"
MMD_FIGURES = ("input_period_ps", "fdiv_delay_ps", "strobe_width_ps", "strobe_to_fdiv_ps", "fdiv_rise_ps", "fdiv_fall_ps",
               "strobe_rise_ps", "strobe_fall_ps")
STATIC_OFFSET_BUDGET = 50e-12
# The band pins stay low until the logic drives them and then hold band 4 until the band write
# lands, so the behavioural oscillator keeps the measured curves of bands 0 and 4 for its start.
START_BANDS = (0, 4)

# registers written through the logic's bus master at reset
CTRL = 0x00
BAND = 0x04
NFRAC = 0x08
QNC = 0x10
CTRL_ENABLE = 1 << 0
CTRL_BAND_OVERRIDE = 1 << 2
CTRL_PRESET = 1 << 4
NFRAC_CODE = round((28 - DIVISION) / 2 * 2**24)
QNC_TRIM = 18
QNC_CANCEL = 1 << 8
DAC_GAIN = (112 + QNC_TRIM) / 128

# loop filter and pump as designed, for the preset of the filter's capacitors
PUMP_CURRENT = 250e-6
FILTER = {"r1": 7.0e3, "c1": 85e-12, "c2": 1.05e-12, "r3": 2.0e3, "c3": 1.56e-12}

LOGIC = ngspice.ROOT / "build" / "logic"

# probe names in the transistor loop, keyed by the names the measurement uses
PROBES = {
    "ref": "v(xts.xpfd.clkr)", "div": "v(xts.xpfd.clkd)", "clock": "v(xts.clk_div)", "vctrl": "v(xts.vctrl)",
    "vcp": "v(xts.vcp)", "zero": "v(xts.xlf.zero)",
    **{f"m{bit}": f"v(m{bit})" for bit in range(5)},
    **{f"d{bit}": f"v(dac{bit})" for bit in range(edges.DAC_BITS)},
    "iavdd": "i(vavdd)", "idvdd": "i(vdvdd)",
}


@dataclass
class Start:
    """Calibrated operating point of one corner, shared by every loop run there."""

    band: int
    lock_v: float
    vmid_v: float
    kvco_hz_per_v: float
    first_edge_s: float = 0.0
    first_code: int = 0
    receiver_delay_s: float = 150e-12
    power_up_edge_s: float = 0.0
    prerun_cpu_s: float = 0.0
    extra: dict = field(default_factory=dict)


# register set-up of the logic

def register_writes(band):
    """Writes at reset: band held, cancellation on, N = 27.86, loop enabled in its preset state."""
    return [
        (0, BAND, band),
        (0, NFRAC, NFRAC_CODE),
        (0, QNC, QNC_CANCEL | QNC_TRIM),
        (0, CTRL, CTRL_ENABLE | CTRL_BAND_OVERRIDE | CTRL_PRESET),
    ]


def write_logic_setup(folder, writes):
    """logic_setup.mem for the logic's bus master, one 64-bit word a write, ended by all ones."""
    lines = []
    for cycle, address, data in writes:
        if not (0 <= cycle < 1 << 24 and 0 <= address < 1 << 8 and 0 <= data < 1 << 32):
            raise ValueError(f"register write out of range: cycle {cycle}, address {address:#x}, data {data:#x}")
        lines.append(f"{cycle:06x}{address:02x}{data:08x}")
    lines.append("f" * 16)
    (Path(folder) / "logic_setup.mem").write_text("\n".join(lines) + "\n")


LINK_LOCK = threading.Lock()


def link_logic(folder):
    # Runs side by side share a folder, so the link is made once under a lock and never
    # replaced while another run may be loading it.
    cosim = LOGIC / "loop_logic.so"
    if not cosim.is_file():
        raise ngspice.SimulationError(f"no {cosim}; run 'make logic-cosim' first")
    link = Path(folder) / "loop_logic.so"
    with LINK_LOCK:
        if link.is_symlink() and link.resolve() == cosim.resolve():
            return
        link.unlink(missing_ok=True)
        link.symlink_to(cosim)


# calibration

def band_levels(band):
    return [f"{{vdd*{(band >> bit) & 1}}}" for bit in range(3)]


def oscillator_deck(band, control, stop, name):
    """Tank, first divider and converter alone, with the loop's time step."""
    levels = band_levels(band)
    return f"""
.include circuits/wires.spice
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
* the output buffer and divider inputs on clk_div, estimated
cload clk_div 0 15f

* routes as at the top level
{ngspice.route_loads("tank_p", "tank_n", "div_p", "div_n", "clk_div", "vctrl", "ib_cp", "ib_vco", "ib_div", "vmid")}
.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap
.tran {STEP} {stop} 0 {STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(tank_p) v(tank_n) v(vmid)
quit
.endc
"""


def oscillator_ghz(context, band, control, stop=14e-9):
    """VCO frequency and vmid at one band and control voltage, over the run's second half."""
    name = f"oscillator-b{band}-{control:.4f}"
    context.run(name, f"VCO band {band} at {control:.4f} V", oscillator_deck(band, control, stop, name))
    wave = edges.read_waveform(context.folder / f"{name}.txt", ["v(tank_p)", "v(tank_n)", "v(vmid)"])
    crossings = edges.rising_edges(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0)
    late = crossings[crossings > stop / 2]
    if len(late) < 10:
        raise ngspice.SimulationError(f"the VCO did not oscillate in band {band} at {control:.3f} V")
    return (len(late) - 1) / (late[-1] - late[0]) / 1e9, float(wave["v(vmid)"][-1])


def choose_band(at_vmid, target=TARGET_GHZ):
    """Band whose frequency at vmid lies nearest the target; the lower band on a tie."""
    if not at_vmid:
        raise edges.MeasureError("no band measured")
    for band, ghz in at_vmid.items():
        if not np.isfinite(ghz) or ghz <= 0:
            raise edges.MeasureError(f"band {band} has no frequency ({ghz})")
    return min(sorted(at_vmid), key=lambda band: abs(at_vmid[band] - target))


def lock_voltage(points, target=TARGET_GHZ):
    """Control voltage for the target from the last two (volts, GHz) points, and the gain there in Hz/V."""
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if v1 == v2 or f1 == f2:
        raise edges.MeasureError("two calibration points at the same voltage or frequency")
    gain = (f2 - f1) / (v2 - v1)
    return v2 + (target - f2) / gain, gain * 1e9


def calibrate(context, pool):
    """Band nearest the target at vmid, then the control voltage that gives the target there."""
    _, vmid = oscillator_ghz(context, 0, context.avdd / 2)
    runs = {band: pool.submit(oscillator_ghz, context, band, vmid) for band in range(BANDS)}
    at_vmid = {band: run.result()[0] for band, run in runs.items()}
    for band, ghz in at_vmid.items():
        print(f"loop: band {band} runs at {ghz:.4f} GHz at vmid {vmid:.3f} V")
    band = choose_band(at_vmid)
    control = vmid + 0.15 * np.sign(TARGET_GHZ - at_vmid[band])
    first = pool.submit(oscillator_ghz, context, band, vmid, LOCK_RUN)
    second = pool.submit(oscillator_ghz, context, band, control, LOCK_RUN)
    points = [(vmid, first.result()[0]), (control, second.result()[0])]
    for _ in range(3):
        control, gain = lock_voltage(points)
        control = float(np.clip(control, 0.3, context.avdd - 0.3))
        ghz, _ = oscillator_ghz(context, band, control, LOCK_RUN)
        points.append((control, ghz))
        print(f"loop: band {band} at {control:.4f} V runs at {ghz:.5f} GHz")
        if abs(ghz - TARGET_GHZ) < 1e-4:
            break
    control, gain = lock_voltage(points)
    if gain <= 0:
        raise edges.MeasureError(f"the VCO gain near lock is {gain / 1e6:.1f} MHz/V, not positive")
    print(f"loop: band {band}, lock voltage {control:.4f} V, gain {gain / 1e6:.1f} MHz/V")
    return Start(band=band, lock_v=float(control), vmid_v=vmid, kvco_hz_per_v=float(gain))


# filter preset

def loop_matrix(kvco_hz_per_v, pump_current=PUMP_CURRENT, filter_values=FILTER):
    """Averaged loop in the state (phase error in s, C1, C2 and C3 voltages from lock)."""
    r1, c1, c2, r3, c3 = (filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    oscillator = DIVISION / REFERENCE_PERIOD
    return np.array([
        [0.0, 0.0, 0.0, -kvco_hz_per_v / oscillator],
        [0.0, -1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [pump_current / REFERENCE_PERIOD / c2, 1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0.0, 0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])


def filter_preset(lock_v, phase_error, kvco_hz_per_v, pump_current=PUMP_CURRENT, filter_values=FILTER):
    """Filter voltage that gives a start with this phase error no part in the loop's slow mode.

    A start with every capacitor at the lock voltage excites the mode near the zero, whose slow
    tail outlasts the run. C1 is lowered instead by about the charge the correction will bring.
    C2 and C3 are preset with C1, because they share its voltage through R1 within a few
    nanoseconds, long before the reference's first edge. A positive phase error means the divider
    is late.
    """
    if kvco_hz_per_v <= 0 or pump_current <= 0:
        raise edges.MeasureError("the preset needs a positive oscillator gain and pump current")
    matrix = loop_matrix(kvco_hz_per_v, pump_current, filter_values)
    rates, vectors = np.linalg.eig(matrix)
    left = np.linalg.inv(vectors)
    zero = 1 / (filter_values["r1"] * filter_values["c1"])
    slow = np.abs(rates) < 3 * zero

    # slow modes' share of the phase error, from the error and from a common filter offset
    from_error = left[slow] @ np.array([phase_error, 0, 0, 0]) * vectors[0, slow]
    from_filter = left[slow] @ np.array([0, 1.0, 1.0, 1.0]) * vectors[0, slow]
    error_parts = np.concatenate([from_error.real, from_error.imag])
    filter_parts = np.concatenate([from_filter.real, from_filter.imag])
    offset = -float(error_parts @ filter_parts / (filter_parts @ filter_parts))
    return {"zero": lock_v + offset, "in": lock_v + offset, "vctrl": lock_v + offset}


# operating point aid

def code_zero_sources():
    """Sources holding the DAC pins at code 0."""
    word = edges.dac_word(0)
    return "\n".join(f"vcode{bit} dac{bit} 0 {{vdd}}" if (word >> bit) & 1 else f"vcode{bit} dac{bit} 0 0"
                     for bit in range(edges.DAC_BITS))


def dac_pin_delay():
    """Buffers that bring the logic's DAC outputs to the pins edges.DAC_PIN_TIME after the fdiv pin.

    Both times are taken at half the supply. Every other output keeps LOGIC_DELAY. Both loops
    take fdiv into the logic from its pin through an input bridge, and the DAC pins leave through
    output bridges.
    """
    lead = FDIV_BRIDGE_DELAY + OUT_BRIDGE_EDGE / 2
    delay = edges.DAC_PIN_TIME - LOGIC_DELAY - lead
    if delay <= 0:
        raise edges.MeasureError(f"a DAC pin time of {edges.DAC_PIN_TIME * 1e12:.0f} ps is inside the logic's own delay")
    lines = [f"adacdelay{bit} dac{bit}_l dac{bit}_d dac_delay" for bit in range(edges.DAC_BITS)]
    lines.append(f".model dac_delay d_buffer rise_delay={delay * 1e12:.1f}p fall_delay={delay * 1e12:.1f}p")
    return "\n".join(lines)


def pump_deck(vctrl):
    """Bias block and pump alone, idle, with vctrl held: the loop's pump at its operating point."""
    return f"""
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
xbias dvdd ib_cp ib_vco ib_div vmid avdd 0 bias
xvcoload ib_vco ib_vco 0 0 npn13G2 Nx=1
xdivload ib_div ib_div 0 0 npn13G2 Nx=1
vhold vctrl 0 {vctrl:.6f}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vstrobe strobe 0 0
vcal cal 0 0
{code_zero_sources()}
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vctrl ib_cp vmid avdd dvdd 0 charge_pump
.options rshunt=1e10
.control
op
print all
quit
.endc
"""


def pump_nodesets(context, vctrl, prefix, name):
    """.nodeset lines for the pump's and bias block's nodes, from their operating point alone.

    The pump's balance and follower amplifiers close loops at DC, and the whole loop's operating
    point failed by every method from a cold guess, while the pump alone converges in a second.
    """
    text, _ = context.run(name, "pump and bias at the loop's operating point", pump_deck(vctrl))
    found = dict(re.findall(r"(?m)^(x(?:cp|bias)\.[\w.]+)\s+=\s+([-+\d.eE]+)\s*$", text))
    if len(found) < 20 or "xcp.pgate" not in found or "xcp.dummy" not in found:
        raise ngspice.SimulationError(f"{name}: the pump's operating point printed {len(found)} nodes")
    lines = [f".nodeset v({prefix}{node})={float(value):.6f}" for node, value in found.items()]
    # The balance and follower outputs are held through the operating point as well, and they
    # start exactly where the pump alone settles, so the slow balance loop has nothing to correct.
    lines.append(f".ic v({prefix}xcp.pgate)={float(found['xcp.pgate']):.6f} v({prefix}xcp.dummy)={float(found['xcp.dummy']):.6f}")
    return "\n".join(lines)


# loop deck

def reference_source(clear, begin, stop):
    """PWL reference: one pulse at clear, where given, then a pulse every period from begin, 100 ps edges."""
    starts = ([clear] if clear is not None else []) + list(np.arange(begin, stop, REFERENCE_PERIOD))
    points = [(0.0, "0")]
    for edge in starts:
        if edge <= points[-1][0]:
            raise edges.MeasureError(f"reference pulses overlap at {edge * 1e9:.3f} ns")
        points += [(edge, "0"), (edge + 100e-12, "{vdd}"), (edge + REFERENCE_PERIOD / 2, "{vdd}"), (edge + REFERENCE_PERIOD / 2 + 100e-12, "0")]
    text = " ".join(f"{instant:.6e} {level}" for instant, level in points[1:] if instant > 0)
    return f"vref ref_source 0 pwl(0 0 {text})"


def run_reference(start, reference_start, stop):
    """Reference of a loop run: the prerun's clearing pulse alone, or a clearing pulse on the
    divider's power-up edge and then a pulse every period from reference_start."""
    if reference_start < STARTUP:
        return reference_source(None, reference_start, reference_start + REFERENCE_PERIOD / 2)
    clear = start.power_up_edge_s - start.receiver_delay_s if start.power_up_edge_s else None
    return reference_source(clear, reference_start, stop)


def loop_deck(start, reference_start, stop, preset, name, aid="", clock_enabled=False):
    """The whole loop with the logic in d_cosim, the band and codes from the logic.

    With clock_enabled the output buffer runs, its clk_en held high as the logic holds it in lock.
    """
    probes = " ".join(PROBES.values())
    reference = run_reference(start, reference_start, stop)
    clk_en = "clk_en_logic" if clock_enabled else "clk_en"
    held = "* output enabled, as in lock\nvclken clk_en 0 {vdd}" if clock_enabled else ""
    return f"""
.include circuits/tonal_sweep.spice

* supplies
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}

* reference, 50 ohm source with 100 ps edges
* Its first pulse reaches the detector with the divider's power-up edge, so that the detector is
* cleared with almost no charge before the first measured cycle.
{reference}
rref ref_source ref_in 50
* bond pad and route, estimated
cpad ref_in 0 300f

* the IP, bias enabled from the logic supply
xts ref_in clk_out fdiv strobe outside m0 m1 m2 m3 m4 dac0 dac1 dac2 dac3 dac4 dac5 cal
+ band0 band1 band2 clk_en dvdd avdd dvdd 0 tonal_sweep
cload clk_out 0 200f

* logic, reset for its first nanosecond, registers from logic_setup.mem
vreset reset_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
ain [outside ref_in fdiv reset_source] [outside_d ref_d fdiv_d reset_d] bridge_in
alogic [outside_d ref_d fdiv_d reset_d]
+ [band2_d band1_d band0_d clk_en_d cal_d dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l m4_d m3_d m2_d m1_d m0_d] logic
aout [band2_d band1_d band0_d clk_en_d cal_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d m4_d m3_d m2_d m1_d m0_d]
+ [band2 band1 band0 {clk_en} cal dac5 dac4 dac3 dac2 dac1 dac0 m4 m3 m2 m1 m0] bridge_out
.model logic d_cosim simulation="./loop_logic.so" delay={LOGIC_DELAY * 1e12:.0f}p
{dac_pin_delay()}
{held}
* Every XSPICE delay is set, because the defaults are 1 ns.
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={FDIV_BRIDGE_DELAY * 1e12:.0f}p fall_delay={FDIV_BRIDGE_DELAY * 1e12:.0f}p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={OUT_BRIDGE_EDGE * 1e12:.0f}p t_fall={OUT_BRIDGE_EDGE * 1e12:.0f}p

* preset filter and oscillator start
.ic v(xts.xlf.zero)={preset['zero']:.6f} v(xts.vcp)={preset['in']:.6f} v(xts.vctrl)={preset['vctrl']:.6f}
.ic v(xts.tank_p)={{avdd+0.02}} v(xts.tank_n)={{avdd-0.02}}
{aid}

* detector idle at the start, because the operating point can leave up set
.ic v(xts.xpfd.qbu)={{vdd}} v(xts.xpfd.qbd)={{vdd}}

* The dynamic nodes of the divider and detector have no DC path while their clocks are parked,
* so 100 Gohm from every node to ground lets the operating point converge; it leaks 12 pA at 1.2 V.
.options method=trap rshunt=1e10
.control
save {probes}
tran {STEP} {stop} 0 {STEP}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {probes}
quit
.endc
"""


def loop_run(context, start, name, reference_start, stop, preset, clock_enabled=False):
    """Run the transistor loop and return its waveform under the measurement's names."""
    write_logic_setup(context.folder, register_writes(start.band))
    link_logic(context.folder)
    print(f"loop: {name} started, {stop * 1e9:.1f} ns")
    aid = pump_nodesets(context, preset["vctrl"], "xts.", f"{name}-pump")
    _, seconds = context.run(name, f"loop, {name}", loop_deck(start, reference_start, stop, preset, name, aid, clock_enabled))
    print(f"loop: {name} done, {seconds:.0f} s of CPU")
    wave = edges.read_waveform(context.folder / f"{name}.txt", list(PROBES.values()))
    return {"time": wave["time"], **{key: wave[probe] for key, probe in PROBES.items()}}, seconds


# behavioural oscillator and dividers

BEHAVIOURAL_PROBES = {
    "ref": "v(xpfd.clkr)", "div": "v(xpfd.clkd)", "clock": "v(clock)", "vctrl": "v(vctrl)",
    **{f"m{bit}": f"v(m{bit})" for bit in range(5)},
    **{f"d{bit}": f"v(dac{bit})" for bit in range(edges.DAC_BITS)},
    "iavdd": "i(vavdd)", "idvdd": "i(vdvdd)",
}


def divider_edges(context):
    """The mmd bench at the corner, for the divider stand-in's edges."""
    found, seconds = bench_figures(context, MMD_DECK, "mmd", ("count_errors", *MMD_FIGURES))
    if found.pop("count_errors") != 0:
        raise edges.MeasureError("the mmd bench counted divide errors")
    print("loop: mmd edges " + ", ".join(f"{name} {value:.1f}" for name, value in found.items()))
    return found | {"cpu_s": seconds}


def stand_in_edges(divider):
    """Buffers and bridges that put the stand-in's fdiv and strobe where the mmd bench puts them.

    Times are at half the supply from the input period's clock edge. The strobe falls
    strobe_to_fdiv before fdiv rises and rises one strobe width earlier. A bridge ramps from rail
    to rail, so its ramp is a 10 to 90% time over 0.8, and its pin crosses half the supply half a
    ramp after the bridge starts.
    """
    period = divider["input_period_ps"] * 1e-12
    fdiv = divider["fdiv_delay_ps"] * 1e-12
    strobe_fall = fdiv - divider["strobe_to_fdiv_ps"] * 1e-12
    strobe_rise = strobe_fall + period - divider["strobe_width_ps"] * 1e-12
    ramps = {name: divider[f"{name}_ps"] * 1e-12 / 0.8 for name in ("fdiv_rise", "fdiv_fall", "strobe_rise", "strobe_fall")}
    delays = {
        "fdiv_rise": fdiv - STAND_IN_DELAY - ramps["fdiv_rise"] / 2,
        "fdiv_fall": fdiv - STAND_IN_DELAY - ramps["fdiv_fall"] / 2,
        "strobe_rise": strobe_rise - STAND_IN_DELAY - ramps["strobe_rise"] / 2,
        "strobe_fall": strobe_fall - STAND_IN_DELAY - ramps["strobe_fall"] / 2,
    }
    short = [name for name, delay in delays.items() if not 0 < delay < period]
    if short:
        raise edges.MeasureError(f"the mmd bench's {', '.join(short)} edge can't be placed after the stand-in's own delay")
    ps = {name: value * 1e12 for name, value in (delays | {f"{name}_ramp": ramp for name, ramp in ramps.items()}).items()}
    return f"""afdivdelay fdiv_d fdiv_b fdiv_delay
astrobedelay strobe_d strobe_b strobe_delay
.model fdiv_delay d_buffer rise_delay={ps['fdiv_rise']:.1f}p fall_delay={ps['fdiv_fall']:.1f}p
.model strobe_delay d_buffer rise_delay={ps['strobe_rise']:.1f}p fall_delay={ps['strobe_fall']:.1f}p
afdivpin [fdiv_b] [fdiv] fdiv_bridge
astrobepin [strobe_b] [strobe] strobe_bridge
.model fdiv_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={ps['fdiv_rise_ramp']:.1f}p t_fall={ps['fdiv_fall_ramp']:.1f}p
.model strobe_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={ps['strobe_rise_ramp']:.1f}p t_fall={ps['strobe_fall_ramp']:.1f}p"""


def behavioural_deck(oscillator_text, reference, stop, preset, name, aid="", divider="divider_model.vvp", divider_edges_text=""):
    """Transistor bias, detector, pump and filter around the fitted oscillator and the divider stand-in."""
    probes = " ".join(BEHAVIOURAL_PROBES.values())
    return f"""
* supplies
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}

* reference, 50 ohm source with 100 ps edges, a clearing pulse on the divider's power-up edge
{reference}
rref ref_source ref_in 50
cpad ref_in 0 300f

* bias, its oscillator and divider outputs into those blocks' reference transistors
xbias dvdd ib_cp ib_vco ib_div vmid avdd 0 bias
xvcoload ib_vco ib_vco 0 0 npn13G2 Nx=1
xdivload ib_div ib_div 0 0 npn13G2 Nx=1

* fitted oscillator and first divider
{oscillator_text}
xosc vctrl band0 band1 band2 clk_d dvdd 0 oscillator_model
aclock [clk_d] [clock] bridge_out

* divider stand-in, counting both edges of clk_div / 2, out of reset before the logic, edges from the mmd bench
vdivreset divider_reset_source 0 pwl(0 {{vdd}} {DIVIDER_RESET_END:.4g} {{vdd}} {DIVIDER_RESET_END + 50e-12:.4g} 0)
adivreset [divider_reset_source] [divider_reset_d] bridge_in
ahalf clk_d half_d halve
ammd [divider_reset_d half_d m4_d m3_d m2_d m1_d m0_d] [fdiv_d strobe_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["{divider}"] delay=20p irreversible=2
{divider_edges_text}

* detector, pump and filter on transistors
xpfd ref_in fdiv up upb dn dnb outside dvdd 0 pfd logic_route={{wire_reference}}
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vcp ib_cp vmid avdd dvdd 0 charge_pump
xlf vcp vctrl 0 loop_filter

* routes as at the top level
.include circuits/wires.spice
{ngspice.route_loads("fdiv", "strobe", "up", "upb", "dn", "dnb", "ref_in", "outside",
                     *(f"dac{bit}" for bit in range(edges.DAC_BITS)), "cal", "vcp", "vctrl", "ib_cp", "vmid")}

* logic, reset for its first nanosecond, registers from logic_setup.mem
vreset reset_source 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
* The logic takes fdiv from its pin, as on the chip.
ain [outside ref_in fdiv reset_source] [outside_d ref_d fdiv_pin_d reset_d] bridge_in
alogic [outside_d ref_d fdiv_pin_d reset_d]
+ [band2_d band1_d band0_d clk_en_d cal_d dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l m4_d m3_d m2_d m1_d m0_d] logic
aout [band2_d band1_d band0_d cal_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d m4_d m3_d m2_d m1_d m0_d]
+ [band2 band1 band0 cal dac5 dac4 dac3 dac2 dac1 dac0 m4 m3 m2 m1 m0] bridge_out
.model logic d_cosim simulation="./loop_logic.so" delay={LOGIC_DELAY * 1e12:.0f}p
{dac_pin_delay()}
* Every XSPICE delay is set, because the defaults are 1 ns.
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={FDIV_BRIDGE_DELAY * 1e12:.0f}p fall_delay={FDIV_BRIDGE_DELAY * 1e12:.0f}p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={OUT_BRIDGE_EDGE * 1e12:.0f}p t_fall={OUT_BRIDGE_EDGE * 1e12:.0f}p
.model halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p

* preset filter, detector idle
.ic v(xlf.zero)={preset['zero']:.6f} v(vcp)={preset['in']:.6f} v(vctrl)={preset['vctrl']:.6f}
.ic v(xpfd.qbu)={{vdd}} v(xpfd.qbd)={{vdd}}
{aid}
.options method=trap rshunt=1e10
.control
save {probes}
tran {STEP} {stop} 0 {STEP}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {probes}
quit
.endc
"""


def behavioural_run(context, start, name, reference_begin, stop, preset):
    """Run the loop with the fitted oscillator and divider stand-in; returns its waveform."""
    from model import loop_model

    write_logic_setup(context.folder, register_writes(start.band))
    divider = loop_model.prepare(context.folder, DIVIDER_START)
    link_logic(context.folder)
    print(f"loop: {name} started, {stop * 1e9:.1f} ns, oscillator and dividers behavioural")
    aid = pump_nodesets(context, preset["vctrl"], "", f"{name}-pump")
    reference = run_reference(start, reference_begin, stop)
    body = behavioural_deck(start.extra["oscillator"], reference, stop, preset, name, aid, divider,
                            stand_in_edges(start.extra["divider_edges"]))
    _, seconds = context.run(name, f"loop with behavioural oscillator and dividers, {name}", body)
    print(f"loop: {name} done, {seconds:.0f} s of CPU")
    wave = edges.read_waveform(context.folder / f"{name}.txt", list(BEHAVIOURAL_PROBES.values()))
    return {"time": wave["time"], **{key: wave[probe] for key, probe in BEHAVIOURAL_PROBES.items()}}, seconds


def fitted_start(fit, band):
    """Lock voltage and gain of the fitted oscillator in the band given, from the fit record's tuning curve."""
    from model import oscillator

    vmid = float(fit["vmid_v"])
    control, hertz = oscillator.band_curves(fit, [band])[band]
    target = TARGET_GHZ * 1e9
    if not hertz[0] < target < hertz[-1]:
        raise edges.MeasureError(f"band {band} does not reach {TARGET_GHZ:.4f} GHz")
    low, high = float(control[0]), float(control[-1])
    for _ in range(60):
        middle = (low + high) / 2
        if oscillator.hermite(control, hertz, middle)[0] < target:
            low = middle
        else:
            high = middle
    lock = (low + high) / 2
    gain = float((oscillator.hermite(control, hertz, lock + 5e-3)[0] - oscillator.hermite(control, hertz, lock - 5e-3)[0]) / 10e-3)
    print(f"loop: fitted oscillator, band {band}, lock voltage {lock:.4f} V, gain {gain / 1e6:.1f} MHz/V")
    return Start(band=band, lock_v=lock, vmid_v=vmid, kvco_hz_per_v=gain)


# measurement

def cycle_moduli(wave, divided, threshold):
    """Modulus of the interval that ends at each divider edge from the second on.

    The divider takes a modulus written after its edge k for the interval from edge k+1 to k+2,
    so the modulus of the interval ending at edge n is the one in force just before edge n-1.
    """
    sampled = [edges.levels_at(wave["time"], wave[f"m{bit}"], divided - 200e-12, threshold) for bit in range(5)]
    return edges.moduli(sampled)[:-1]


def cycle_codes(wave, divided, threshold):
    """DAC code latched for the interval that ends at each divider edge.

    The strobe latches the code in the input period before the interval's closing edge.
    """
    instants = divided - 200e-12
    bits = [edges.levels_at(wave["time"], wave[f"d{bit}"], instants, threshold) for bit in range(edges.DAC_BITS)]
    return edges.dac_codes(bits)


def counted_moduli(wave, divided, threshold):
    """Input clock edges counted between successive divider edges."""
    clock = edges.rising_edges(wave["time"], wave["clock"], threshold)
    return np.array([np.count_nonzero((clock > start) & (clock <= end)) for start, end in zip(divided[:-1], divided[1:])])


def cycles(wave, threshold, gain=DAC_GAIN, check_mean=True, begin=0.0):
    """Per reference cycle: edges, moduli, counts and the phase error less the MASH's phase.

    The cumulative modulus phase gives the commanded phase, and the DAC codes, which carry the
    second-stage residue itself, show where the MASH started or set the constant.
    """
    for key in ("time", "ref", "div", "clock", "m0", "d0", f"d{edges.DAC_BITS - 1}"):
        if key not in wave:
            raise edges.MeasureError(f"no {key} column")
    reference = edges.rising_edges(wave["time"], wave["ref"], threshold)
    reference = reference[reference > begin]
    if len(reference) < 2:
        raise edges.MeasureError(f"{len(reference)} reference edges")
    divided = edges.rising_edges(wave["time"], wave["div"], threshold)
    divided = divided[divided > reference[0] - REFERENCE_PERIOD / 2]
    if len(divided) < 3:
        raise edges.MeasureError(f"{len(divided)} divider edges after the reference starts")
    modulus = cycle_moduli(wave, divided, threshold)
    counted = counted_moduli(wave, divided, threshold)
    codes = cycle_codes(wave, divided, threshold)
    if not (len(modulus) == len(counted) == len(codes) - 1 == len(divided) - 1):
        raise edges.MeasureError(f"{len(modulus)} moduli, {len(counted)} counts and {len(codes)} codes for {len(divided)} edges")
    commanded, first = edges.modulator_phase(modulus, codes, MEAN_MODULUS, INPUT_PERIOD, gain)
    pairs = edges.pair_edges(reference, divided, REFERENCE_PERIOD)
    residual = pairs[:, 1] - pairs[:, 0] - commanded
    mean = edges.check_mean_modulus(modulus, MEAN_MODULUS) if check_mean else float(np.mean(modulus))
    return {"reference": pairs[:, 0], "divided": divided, "modulus": modulus, "counted": counted, "codes": codes,
            "residual": residual, "mean_modulus": mean, "detector": pairs[:, 1] - pairs[:, 0],
            "modulator_start": -1 if first is None else first}


def settle_figures(wave, vdd, avdd, gain=DAC_GAIN, last=LAST_CYCLES, begin=0.0):
    """Figures of a settling run: lock phase error, drift, power and count errors."""
    found = cycles(wave, vdd / 2, gain, begin=begin)
    mean, rms, drift = edges.window_figures(found["residual"], last)
    reference = found["reference"]
    power = edges.mean_power(wave["time"], [wave["iavdd"], wave["idvdd"]], [avdd, vdd], reference[-last], reference[-1])
    return {
        "initial_phase_error_ps": found["residual"][0] * 1e12,
        "initial_detector_error_ps": found["detector"][0] * 1e12,
        "settle_phase_error_ps": abs(mean) * 1e12,
        "settle_phase_error_signed_ps": mean * 1e12,
        "settle_drift_ps": abs(drift) * 1e12,
        "settle_flatness_ps": edges.flatness(found["residual"], last) * 1e12,
        "settle_residual_rms_ps": rms * 1e12,
        "settle_mean_modulus": found["mean_modulus"],
        "settle_count_errors": int(np.count_nonzero(found["counted"] != found["modulus"])),
        "analog_power_mw": power * 1e3,
        "settle_cycles": len(found["residual"]),
    }, found


def filter_charge(wave, filter_values=FILTER):
    """Charge stored in the loop filter's capacitors, from its three node voltages."""
    return (filter_values["c1"] * wave["zero"] + filter_values["c2"] * wave["vcp"]
            + filter_values["c3"] * wave["vctrl"])


def short_run_figures(wave, vdd, lock_v, gain_sign, gain=DAC_GAIN, begin=0.0):
    """Count errors and wrong-sign reasons of a short run started in lock with a phase error."""
    found = cycles(wave, vdd / 2, gain, check_mean=False, begin=begin)
    last = (wave["time"] > found["reference"][-1] - REFERENCE_PERIOD) & (wave["time"] <= found["reference"][-1])
    if np.count_nonzero(last) < 2:
        raise edges.MeasureError("no points in the last reference cycle")
    vctrl_end = float(np.trapezoid(wave["vctrl"][last], wave["time"][last]) / np.ptp(wave["time"][last]))
    reasons = edges.correction_errors(found["residual"], lock_v, vctrl_end, gain_sign)
    paired_divided = found["reference"] + found["detector"]
    charges = edges.cycle_charges(wave["time"], filter_charge(wave), found["reference"], paired_divided)
    return {
        "count_errors": int(np.count_nonzero(found["counted"] != found["modulus"])),
        "reasons": reasons,
        "reference_start_ps": found["residual"][0] * 1e12,
        "modulator_start_edge": found["modulator_start"],
        "start_ps": found["residual"][0] * 1e12,
        "end_ps": found["residual"][-1] * 1e12,
        "vctrl_change_mv": (vctrl_end - lock_v) * 1e3,
        "cycles": len(found["counted"]),
        "cycle_charges": charges,
        "cycle_residual": found["residual"][:-1],
        "cycle_codes": found["codes"][:-1],
    }, found


# runs

def prerun(context, start, runner, name, reference, preset):
    """One prerun: power-up edge, first counted divider edge, its DAC code and the receiver's delay."""
    wave, seconds = (runner or loop_run)(context, start, name, reference, PRERUN_TIME, preset)
    threshold = context.vdd / 2
    found = edges.rising_edges(wave["time"], wave["div"], threshold)
    # The divider's output rises once while the supplies and bias come up, before the logic's reset ends.
    power_up = found[found <= STARTUP]
    found = found[found > STARTUP]
    early = found[found <= SETTLE_START]
    if len(early):
        raise edges.MeasureError(f"a divider edge at {early[0] * 1e9:.3f} ns, before the reference can start")
    if len(found) == 0:
        raise ngspice.SimulationError("the divider made no edge in the prerun")
    received = edges.rising_edges(wave["time"], wave["ref"], threshold)
    if len(received) == 0:
        raise ngspice.SimulationError("the detector saw no reference edge in the prerun")
    instant = found[:1] - 200e-12
    bits = [edges.levels_at(wave["time"], wave[f"d{bit}"], instant, threshold) for bit in range(edges.DAC_BITS)]
    code = int(edges.dac_codes(bits)[0])
    return {"power_up": float(power_up[0]) if len(power_up) else 0.0, "first": float(found[0]), "code": code,
            "receiver": float(received[0] - reference), "seconds": seconds}


def clearing_time(power_up, reference, receiver, tolerance=PRERUN_MATCH):
    """Source time of a clearing pulse that meets the power-up edge at the detector, or None when the
    prerun's pulse at reference already met it within the tolerance, or there was no power-up edge."""
    if power_up <= 0 or abs(reference + receiver - power_up) <= tolerance:
        return None
    clear = power_up - receiver
    if clear <= 0:
        raise edges.MeasureError(f"a power-up edge at {power_up * 1e9:.3f} ns leaves no time for a clearing pulse")
    return clear


def find_first_edge(context, start, runner=None, name="prerun", preset=None):
    """First divider edge at the detector after start-up, and its DAC code, from a short run.

    The filter starts at the preset given, that of the settling run where there is one, because
    the oscillator runs on it until the first edge. The runs after the prerun clear the detector
    with a pulse that meets the divider's power-up edge, so where the prerun's own pulse missed
    that edge a second prerun repeats it with the pulse placed as they will place it.
    """
    preset = preset or {"zero": start.lock_v, "in": start.lock_v, "vctrl": start.lock_v}
    found = prerun(context, start, runner, name, PRERUN_REFERENCE, preset)
    seconds = found["seconds"]
    clear = clearing_time(found["power_up"], PRERUN_REFERENCE, found["receiver"])
    if clear is not None:
        print(f"loop: {name} cleared at {PRERUN_REFERENCE * 1e9:.3f} ns for a power-up edge at {found['power_up'] * 1e9:.3f} ns, "
              f"repeated with the clearing pulse at {clear * 1e9:.3f} ns")
        receiver = found["receiver"]
        found = prerun(context, start, runner, f"{name}-cleared", clear, preset)
        found["receiver"] = receiver
        seconds += found["seconds"]
    start.power_up_edge_s = found["power_up"]
    start.receiver_delay_s = found["receiver"]
    start.first_edge_s = found["first"]
    start.first_code = found["code"]
    start.prerun_cpu_s = seconds
    print(f"loop: divider power-up edge at {start.power_up_edge_s * 1e9:.3f} ns, first edge at {start.first_edge_s * 1e9:.3f} ns, "
          f"DAC code {start.first_code}, reference reaches the detector {start.receiver_delay_s * 1e12:.0f} ps after its source")
    return start


def reference_start(start, phase_error):
    """Reference start that puts the divider's first edge phase_error late, less the MASH's phase there."""
    commanded = start.first_code * INPUT_PERIOD / 16 / DAC_GAIN
    begin = start.first_edge_s - phase_error - commanded - start.receiver_delay_s
    if begin < EARLIEST_REFERENCE:
        raise edges.MeasureError(f"the reference would start at {begin * 1e9:.3f} ns, before the logic's reset ends")
    return begin


def start_preset(start, phase_error, plain=False):
    """Preset for a start phase_error late, from the corner's filter where the bench has measured it."""
    if plain:
        return {"zero": start.lock_v, "in": start.lock_v, "vctrl": start.lock_v}
    values = start.extra.get("filter_values", FILTER)
    return filter_preset(start.lock_v, phase_error, start.kvco_hz_per_v, filter_values=values)


def bench_figures(context, deck, name, figures):
    """One block bench deck at the corner, its cell from the run's netlist; returns the figures named."""
    cells = tuple(f".include circuits/{cell}.spice" for cell in ngspice.CELLS)
    lines = deck.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if not line.lower().startswith(cells) and line.strip().lower() != ".end")
    child = context.child(name)
    print(f"loop: {name} bench at the corner started")
    text, seconds = child.run(name, f"{name} bench at the corner, for the loop bench", body, minutes=20)
    found = ngspice.values(text)
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise edges.MeasureError(f"the {name} bench printed no {', '.join(missing)}")
    return {figure: found[figure] for figure in figures}, seconds


def corner_filter(context):
    """R1, C1, C2, R3 and C3 with the varactor's load, from the loop filter bench at the corner."""
    found, _ = bench_figures(context, FILTER_DECK, "loop_filter", ("r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"))
    values = {"r1": found["r1_kohm"] * 1e3, "c1": found["c1_pf"] * 1e-12, "c2": found["c2_pf"] * 1e-12,
              "r3": found["r3_kohm"] * 1e3, "c3": found["c3_pf"] * 1e-12}
    print("loop: filter at the corner " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    return values


def write_cycles(path, found):
    """Phase error of each cycle of a settling run, for its plot."""
    table = np.column_stack([np.arange(len(found["residual"])), (found["reference"] + found["detector"]) * 1e6,
                             found["residual"] * 1e12, found["detector"] * 1e12])
    np.savetxt(path, table, fmt=["%d", "%.6f", "%.3f", "%.3f"],
               header="cycle, divider edge (us), phase error less the MASH phase (ps), at the detector (ps)")


def settling(context, start, length=SETTLE_TIME, phase_error=PHASE_ERROR, plain=False, runner=None, name="settle"):
    preset = start_preset(start, phase_error, plain)
    print(f"loop: {name} preset C1 {preset['zero']:.4f} V, C2 {preset['in']:.4f} V, C3 {preset['vctrl']:.4f} V")
    wave, seconds = (runner or loop_run)(context, start, name, reference_start(start, phase_error), length, preset)
    figures, found = settle_figures(wave, context.vdd, context.avdd, begin=start.first_edge_s - REFERENCE_PERIOD / 2)
    write_cycles(context.folder / f"{name}_cycles.txt", found)
    steps = int(round(length / STEP))
    figures |= {"settle_cpu_s": seconds, "settle_ms_per_step": seconds / steps * 1e3}
    if found["modulator_start"] != 0:
        print(f"loop: {name}: the moduli command the phase from divider edge {found['modulator_start']}, not from the first")
    print(f"loop: {name}: phase error {figures['initial_phase_error_ps']:.1f} ps at the start, "
          f"{figures['settle_phase_error_signed_ps']:.2f} ps over the last {LAST_CYCLES} cycles, drift {figures['settle_drift_ps']:.2f} ps, flatness {figures['settle_flatness_ps']:.2f} ps")
    return figures, found


def behavioural_settling(context, start, length, phase_error):
    """Prerun and settling run with the fitted oscillator and the divider stand-in."""
    divider = start.extra["divider_edges"]
    if hasattr(divider, "result"):
        start.extra["divider_edges"] = divider = divider.result()
    start = find_first_edge(context, start, behavioural_run, "behavioural-prerun", start_preset(start, phase_error))
    figures, _ = settling(context, start, length, phase_error, runner=behavioural_run, name="behavioural-settle")
    keep = ("initial_phase_error_ps", "settle_phase_error_ps", "settle_phase_error_signed_ps", "settle_drift_ps", "settle_flatness_ps",
            "settle_residual_rms_ps", "settle_count_errors", "settle_cpu_s", "settle_ms_per_step", "settle_cycles")
    return ({name: figures[name] for name in keep} | {"behavioural_prerun_cpu_s": start.prerun_cpu_s}
            | {f"mmd_{name}": value for name, value in divider.items()})


def model_simulate(context, fit, name, stop, band, start_ic, reference_start, clear=None):
    """One model loop run with the transistor run's register writes; returns its event listings."""
    import model.bench
    from model import loop_model, oscillator

    child = context.child(name)
    divider = loop_model.prepare(child.folder, model.bench.STEP_DIVIDER_START, reset_strobe=True)
    text = oscillator.subcircuit(fit, child.folder, bands=[band], nominal=model.bench.NOMINAL_HZ, digital=True)
    body = loop_model.deck(fit, child.folder, register_writes(band), stop, text, start_ic=start_ic,
                           reference_start=reference_start, name=name, reset_end=model.bench.STEP_RESET,
                           events=model.bench.STEP_EVENTS, divider_reset_end=model.bench.STEP_DIVIDER_RESET,
                           divider=divider, clear=clear)
    print(f"loop: model {name}, {stop * 1e6:.2f} us")
    _, seconds = child.run(name, f"Model loop, {name}", body, minutes=20)
    return {node: loop_model.read_events(child.folder / f"{name}_{node}.txt") for node in model.bench.STEP_EVENTS}


def model_step(context, fit_future, start, length, phase_error):
    """The model's response to the settling run's phase step, per divider edge, from the same start.

    As in the transistor run, the filter starts at the preset (moved by the fitted band's own lock
    voltage less the transistor one), the reference clears the detector with one pulse that meets
    the divider's power-up edge at the detector's flip-flops, and the periodic reference puts the
    first counted divider edge phase_error late less the MASH's phase there. A first run without a
    reference finds the power-up edge, a second with the clearing pulse alone the first counted edge.
    """
    import model.bench
    from model import loop_model

    fit = fit_future.result() if hasattr(fit_future, "result") else fit_future
    preset = start_preset(start, phase_error)
    print("loop: model step response started")
    context = context.child("model-step")
    shift_v = model.bench.lock_voltage(fit, start.band, TARGET_GHZ * 1e9) - start.lock_v
    start_ic = {"in": preset["in"] + shift_v, "xfilter.zero": preset["zero"] + shift_v, "vctrl": preset["vctrl"] + shift_v}
    shift = {"ref_d": fit["pfd_delay_ps"] * 1e-12, "fdiv_d": fit["pfd_fdiv_delay_ps"] * 1e-12}
    far = 1.0

    events = model_simulate(context, fit, "power-up", model.bench.STEP_RESET + 1e-9, start.band, start_ic, far)
    edges_seen = loop_model.rising(*events["fdiv_d"])
    if edges_seen.size == 0 or edges_seen[0] >= model.bench.STEP_RESET:
        raise edges.MeasureError("the model divider made no edge inside the logic's reset")
    clear = float(edges_seen[0]) + shift["fdiv_d"] - shift["ref_d"]

    events = model_simulate(context, fit, "step-prerun", PRERUN_TIME + 12e-9, start.band, start_ic, far, clear)
    divided = loop_model.rising(*events["fdiv_d"])
    divided = divided[divided > model.bench.STEP_RESET]
    if divided.size == 0:
        raise edges.MeasureError("the model divider made no edge after the logic's reset")
    first = float(divided[0])
    instant = first - 200e-12
    bits = [loop_model.level_at(*events[f"dac{bit}_d"], instant) for bit in range(edges.DAC_BITS)]
    code = int(edges.dac_codes(bits)[0])
    begin = first + shift["fdiv_d"] - shift["ref_d"] - phase_error - code * INPUT_PERIOD / 16 / DAC_GAIN
    print(f"loop: model power-up edge at {edges_seen[0] * 1e9:.3f} ns, first edge at {first * 1e9:.3f} ns, "
          f"DAC code {code}, reference from {begin * 1e9:.3f} ns")

    events = model_simulate(context, fit, "step", begin + length, start.band, start_ic, begin, clear)
    names = {"ref": "ref_d", "div": "fdiv_d", "clock": "clk_d"}
    names |= {f"m{bit}": f"m{bit}" for bit in range(5)} | {f"d{bit}": f"dac{bit}_d" for bit in range(edges.DAC_BITS)}
    wave = model.bench.event_wave(events, names, fit["vdd"], shift)
    found = cycles(wave, fit["vdd"] / 2, begin=first + shift["fdiv_d"] - REFERENCE_PERIOD / 2)
    if found["modulator_start"] != 0:
        print(f"loop: model step: the moduli command the phase from divider edge {found['modulator_start']}, not from the first")
    print(f"loop: model step: phase error {found['residual'][0] * 1e12:.1f} ps at the first edge")
    return np.asarray(found["residual"], dtype=float)


def short_run(context, start, phase_error, name):
    """Ten cycles from lock with the reference placed so that the first divider edge is phase_error late.

    clk_en is held open, so the output buffer runs as it does in lock.
    """
    preset = {"zero": start.lock_v, "in": start.lock_v, "vctrl": start.lock_v}
    begin = reference_start(start, phase_error)
    stop = start.first_edge_s + SHORT_CYCLES * REFERENCE_PERIOD + 1e-9
    wave, seconds = loop_run(context, start, name, begin, stop, preset, clock_enabled=True)
    figures, found = short_run_figures(wave, context.vdd, start.lock_v, np.sign(start.kvco_hz_per_v),
                                       begin=start.first_edge_s - REFERENCE_PERIOD / 2)
    reference = found["reference"]
    figures["power_mw"] = edges.mean_power(wave["time"], [wave["iavdd"], wave["idvdd"]], [context.avdd, context.vdd],
                                           reference[1], reference[-1])
    if figures["modulator_start_edge"] != 0:
        raise edges.MeasureError(f"{name}: the moduli command the phase from divider edge {figures['modulator_start_edge']}, "
                                 "not from the first, so an interval ran on a held modulus")
    figures["cpu_s"] = seconds
    print(f"loop: {name}: phase error {figures['start_ps']:.1f} ps to {figures['end_ps']:.1f} ps, "
          f"vctrl {figures['vctrl_change_mv']:+.2f} mV, {figures['count_errors']} count errors in {figures['cycles']} cycles")
    for reason in figures["reasons"]:
        print(f"loop: {name}: wrong sign, {reason}")
    return figures


def balance_figures(left, balance, powers):
    """Charge a cycle at the balance point, the zero-charge point and the power, from the ten-cycle runs.

    The charge fit gives each cycle's charge as icp times its residual plus an offset, so the
    charge at the balance point is icp times the balance plus the offset, and the transistors'
    zero-charge point lies at minus the offset over icp.
    """
    lsb = left["icp_a"] * INPUT_PERIOD / 16
    offset = left["offset_lsb"] * lsb
    charge = left["icp_a"] * balance + offset
    zero_charge = -offset / left["icp_a"]
    power = float(np.mean(powers))
    print(f"loop: charge at the balance point {charge * 1e15:+.2f} fC a cycle, transistors' zero-charge point "
          f"{zero_charge * 1e12:+.1f} ps (plan's budget {STATIC_OFFSET_BUDGET * 1e12:.0f} ps), analog power {power * 1e3:.2f} mW "
          "with the output running")
    return {
        "balance_ps": balance * 1e12,
        "balance_charge_fc": charge * 1e15,
        "balance_charge_max_fc": abs(charge) * 1e15,
        "static_offset_ps": zero_charge * 1e12,
        "static_offset_max_ps": abs(zero_charge) * 1e12,
        "analog_power_mw": power * 1e3,
    }


def agreement(transistor, model_residual, phase_error):
    """100 x the largest model-transistor difference over the cycles, over the initial phase error."""
    transistor = np.asarray(transistor, dtype=float)
    model_residual = np.asarray(model_residual, dtype=float)
    cycles_compared = min(len(transistor), len(model_residual))
    if cycles_compared < LAST_CYCLES:
        raise edges.MeasureError(f"{cycles_compared} cycles to compare")
    if not (np.all(np.isfinite(transistor[:cycles_compared])) and np.all(np.isfinite(model_residual[:cycles_compared]))):
        raise edges.MeasureError("a phase error that is not finite")
    difference = np.abs(model_residual[:cycles_compared] - transistor[:cycles_compared])
    return 100 * float(difference.max()) / abs(phase_error)


# benches

def model_bench(context, parallel=1):
    import model.bench

    figures = model.bench.run(context, parallel)
    if not figures:
        raise ngspice.SimulationError("the model bench returned no figures")
    return figures


def measured_fit(context, band):
    import model.fit

    print(f"loop: block fit for the model's step response started, band {band}")
    return model.fit.measure(context.child("fit"), [band])


def oscillator_fit(context):
    import model.fit

    print("loop: oscillator fit for the behavioural settling run started")
    return model.fit.oscillator_fit(context.child("fit"), choose_band, START_BANDS)


def loop_bench(context, args):
    """tt: whole transistor settling run, ten-cycle runs and the model's step response side by side.

    slow and fast: ten-cycle runs on transistors and the settling run with the oscillator and
    dividers behavioural, fitted at the corner.
    """
    link_logic(context.folder)
    figures = {}
    whole = context.corner == "tt"
    with ThreadPoolExecutor(max_workers=args.parallel) as pool:
        if whole:
            start = calibrate(context, pool)
        else:
            fit, band = oscillator_fit(context)
            start = fitted_start(fit, band)
        start.extra["filter_values"] = corner_filter(context)
        # first edges with the settling run's preset and with the filter at lock
        settle_start = None
        if whole and not args.short_only:
            preset = start_preset(start, args.phase_error, args.plain_start)
            settle_start = find_first_edge(context, copy.deepcopy(start), name="prerun-settle", preset=preset)
        if not args.settle_only:
            start = find_first_edge(context, start)
        else:
            start = settle_start
        figures |= {"lock_band": start.band, "lock_vctrl_v": start.lock_v, "vmid_v": start.vmid_v,
                    "kvco_mhz_per_v": start.kvco_hz_per_v / 1e6}

        settle = step = behavioural = None
        whole_length = args.settle or WHOLE_SETTLE_TIME
        if whole and not args.short_only:
            settle = pool.submit(settling, context, settle_start, whole_length, args.phase_error, args.plain_start)
        if whole and not args.short_only and not args.plain_start and not args.no_model:
            fit = pool.submit(measured_fit, context, start.band)
            step = pool.submit(model_step, context, fit, settle_start, whole_length, args.phase_error)
        if not whole and not args.short_only:
            from model import oscillator

            behavioural_start = fitted_start(fit, band)
            behavioural_start.extra["oscillator"] = oscillator.subcircuit(fit, context.folder, bands=[band, *START_BANDS],
                                                                          digital=True)
            behavioural_start.extra["divider_edges"] = pool.submit(divider_edges, context)
            behavioural_start.extra["filter_values"] = start.extra["filter_values"]
            behavioural = pool.submit(behavioural_settling, context, behavioural_start, args.settle or SETTLE_TIME,
                                      args.phase_error)

        # settled figures and the balance point
        balance = 0.0
        if settle:
            found_figures, found = settle.result()
            found_figures["settle_power_gated_mw"] = found_figures.pop("analog_power_mw")
            figures |= found_figures
            figures["lock_phase_error_ps"] = figures["settle_phase_error_ps"]
            figures["settle_run_behavioural"] = 0
            if step:
                model_residual = step.result()
                figures["step_agreement_pct"] = agreement(found["residual"], model_residual, args.phase_error)
                figures["step_cycles_compared"] = min(len(found["residual"]), len(model_residual))
        if behavioural:
            figures |= behavioural.result()
            figures["settle_run_behavioural"] = 1
            print("loop: the settling figures at this corner come from the run with the oscillator and dividers behavioural")
        if settle or behavioural:
            balance = figures["settle_phase_error_signed_ps"] * 1e-12

        # ten cycles on transistors either side of the balance point, output running
        if not args.settle_only:
            print(f"loop: ten-cycle runs about {balance * 1e12:+.1f} ps")
            short = {name: pool.submit(short_run, context, start, balance + error, name)
                     for name, error in (("lead", -PHASE_ERROR), ("lag", PHASE_ERROR))}
            results = {name: run.result() for name, run in short.items()}
            figures |= {
                "count_errors": sum(result["count_errors"] for result in results.values()),
                "sign_errors": sum(1 for result in results.values() if result["reasons"]),
                "count_cycles": sum(result["cycles"] for result in results.values()),
                **{f"{name}_start_ps": result["start_ps"] for name, result in results.items()},
                **{f"{name}_end_ps": result["end_ps"] for name, result in results.items()},
                **{f"{name}_vctrl_change_mv": result["vctrl_change_mv"] for name, result in results.items()},
                **{f"{name}_cpu_s": result["cpu_s"] for name, result in results.items()},
            }
            left = edges.charge_left(*(np.concatenate([result[key] for result in results.values()])
                                       for key in ("cycle_charges", "cycle_residual", "cycle_codes")), INPUT_PERIOD)
            figures |= {"charge_left_offset_lsb": left["offset_lsb"], "charge_left_slope_lsb": left["slope_lsb"],
                        "charge_left_icp_ua": left["icp_a"] * 1e6}
            print(f"loop: charge left a cycle {left['offset_lsb']:+.3f} LSB {left['slope_lsb']:+.4f} LSB a code step, "
                  f"pump {left['icp_a'] * 1e6:.1f} uA from the fit")
            figures |= balance_figures(left, balance, [result["power_mw"] for result in results.values()])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["loop", "model"], default="loop")
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--settle", type=float, default=None,
                        help="length of the settling run in seconds (420 ns on transistors, 500 ns behavioural)")
    parser.add_argument("--phase-error", type=float, default=PHASE_ERROR, help="settling run's start, divider late, in seconds")
    parser.add_argument("--plain-start", action="store_true", help="settling run with every filter node at the lock voltage")
    parser.add_argument("--short-only", action="store_true", help="only the ten-cycle runs")
    parser.add_argument("--no-model", action="store_true", help="no model step response at tt")
    parser.add_argument("--settle-only", action="store_true", help="only the settling run")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS, help="ngspice runs at once")
    parser.add_argument("--circuits", help="folder of the cells' subcircuits for a hand run, circuits/ unless given")
    parser.add_argument("--logic", help="folder that holds loop_logic.so, build/logic unless given")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="another netlist of one cell for a hand run, such as an extracted one; may repeat")
    args = parser.parse_args()
    replace = {}
    for item in args.netlist:
        cell, _, path = item.partition("=")
        if not cell or not path:
            parser.error(f"--netlist takes CELL=PATH, not {item!r}")
        replace[cell] = path
    began = time.time()
    global LOGIC
    if args.logic:
        from model import loop_model

        LOGIC = Path(args.logic).resolve()
        loop_model.LOGIC = LOGIC / "loop_logic.so"
    folder = args.folder or ngspice.ROOT / "build" / "runs" / "loop" / f"{args.bench}-{args.corner}"
    context = ngspice.Context(args.corner, folder, args.circuits, replace)
    for cell, path in replace.items():
        print(f"loop: cell {cell} from {path}")
    print(f"loop: bench {args.bench}, corner {context.corner}, avdd {context.avdd} V, vdd {context.vdd} V")
    figures = model_bench(context, args.parallel) if args.bench == "model" else loop_bench(context, args)
    for name, seconds in context.runs:
        print(f"loop: run {name} took {seconds:.1f} s of CPU")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    figures["wall_s"] = time.time() - began
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    (context.folder / "results.txt").write_text(f"# loop.py --bench {args.bench}, corner {context.corner}, ended {stamp}\n" + "\n".join(lines) + "\n")
    print(f"loop: ended {stamp}, figures in {context.folder / 'results.txt'}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasureError, ImportError, OSError, ValueError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
