"""Random jitter budget at the slow corner."""

import json

import numpy as np

from benches.edges import DAC_BITS, dac_word
from benches.ngspice import values
from model import loop_gain

REFERENCE_HZ = loop_gain.REFERENCE_HZ
DIVISION = 27.86
TARGET_HZ = DIVISION * REFERENCE_HZ
MMD_PERIOD_S = 2 / TARGET_HZ
LOW_HZ = 1e4
HIGH_HZ = 2e7
BOLTZMANN = 1.380649e-23

# oscillator kicks
STEPS_PER_CYCLE = 200
WARM_CYCLES = 14
KICKS_PER_NODE = 16
KICK_SPACING_CYCLES = 4
KICK_CHARGE_C = 20e-15
KICK_WIDTH_CYCLES = 0.03
SETTLE_CYCLES = 1.6
HARMONICS = 5
KICK_NODES = ("tank_p", "xvco.base_p", "xvco.emitter")
FORCED_NODES = ("tank_p", "tank_n", "xvco.base_p", "xvco.base_n", "xvco.emitter")
BIAS_POINTS = 16
DECADES_BELOW_CARRIER = 7

# MASH
CYCLES = 1 << 16
FRACTION_BITS = 24
SEED = 0x5A3C71
DEFAULT_TRIM = 18
DAC_LSB_PER_PERIOD = 16
SMOOTHING_BINS = 9
# lead charge of the up and down sides (C) and the times they build over (s)
NO_LEAD = (0.0, 1e-12, 0.0, 1e-12)


class BudgetError(Exception):
    """An input that the noise budget cannot use."""


def band_levels(band):
    return [f"{{vdd*{(band >> bit) & 1}}}" for bit in range(3)]


def oscillator_circuit(band, control):
    """Tank, bias block and divider load at one band and control voltage."""
    levels = band_levels(band)
    return f"""
* supplies and band
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}
vcontrol vctrl 0 {control:.6f}
vb0 band0 0 {levels[0]}
vb1 band1 0 {levels[1]}
vb2 band2 0 {levels[2]}

* oscillator with its coil, bias block and divider load
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd 0 vco
xdiv2 tank_p tank_n div_p div_n ib_div avdd 0 div2_cml
xconv div_p div_n clk_div dvdd 0 cml2cmos
xcpload ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u
"""


# oscillator sensitivity

def kick_plan(period_s):
    """Time and node of every kick, each node's kicks stepping through one cycle."""
    plan = []
    count = KICKS_PER_NODE * len(KICK_NODES)
    for k in range(count):
        node = KICK_NODES[k % len(KICK_NODES)]
        phase = ((k // len(KICK_NODES)) + (k % len(KICK_NODES)) / len(KICK_NODES)) / KICKS_PER_NODE
        start = (WARM_CYCLES + k * KICK_SPACING_CYCLES + phase) * period_s
        plan.append((start, node))
    return plan


def kick_source(name, node, starts, width):
    """Current source that pushes KICK_CHARGE_C into the node at each start, as triangles."""
    peak = 2 * KICK_CHARGE_C / width
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_deck(band, control, period_s):
    """One transient of the oscillator with every kick."""
    step = period_s / STEPS_PER_CYCLE
    plan = kick_plan(period_s)
    stop = plan[-1][0] + KICK_SPACING_CYCLES * period_s
    width = KICK_WIDTH_CYCLES * period_s
    sources = [kick_source(f"ikick{i}", node, [t for t, n in plan if n == node], width) for i, node in enumerate(KICK_NODES)]
    probes = " ".join(f"v({node})" for node in FORCED_NODES)
    return oscillator_circuit(band, control) + f"""
* charge kicks, {KICK_CHARGE_C * 1e15:.0f} fC each
{chr(10).join(sources)}

.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
* no transient fallback for the operating point, a failed one fails the run
optran 1 1 1 0 1u 0
run
set wr_singlescale
set wr_vecnames
wrdata kicks.txt {probes}
quit
.endc
""", plan


def crossings(time, signal):
    """Rising zero crossings, by a cubic through four samples around each."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(signal))]
    found = []
    for i in index:
        t = time[i - 1:i + 3]
        v = signal[i - 1:i + 3]
        centre = t[1]
        coefficients = np.polyfit(t - centre, v, 3)
        roots = np.roots(coefficients)
        roots = roots[np.isreal(roots)].real + centre
        roots = roots[(roots >= time[i]) & (roots <= time[i + 1])]
        found.append(roots[0] if len(roots) else time[i] - signal[i] * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))
    return np.array(found)


def phase_steps(edges, kicks, period_s):
    """Time shift of the crossings after each kick, from one least-squares fit of the whole run.

    Crossings within SETTLE_CYCLES of a kick are left out while the amplitude recovers.
    """
    edges = np.asarray(edges)
    kicks = np.asarray(kicks)
    if len(edges) < 10 or len(kicks) == 0:
        raise BudgetError("too few crossings or kicks to measure the sensitivity")
    keep = np.ones(len(edges), bool)
    for start in kicks:
        keep &= ~((edges > start) & (edges < start + SETTLE_CYCLES * period_s))
    keep &= edges > kicks[0] - 6 * period_s
    count = np.arange(len(edges), dtype=float)
    columns = [np.ones(len(edges)), count, (count / len(edges)) ** 2]
    columns += [(edges > start).astype(float) for start in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    return solution[3:], solution[1]


def kick_phases(edges, kicks, period_s):
    """Phase of each kick's charge centre in the cycle, from the last rising crossing before it."""
    phases = []
    for start in kicks:
        centre = start + KICK_WIDTH_CYCLES * period_s / 2
        before = edges[edges <= centre]
        if len(before) == 0:
            raise BudgetError("a kick came before the first crossing")
        phases.append(((centre - before[-1]) / period_s) % 1.0)
    return np.array(phases)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Cosine and sine coefficients of a periodic function sampled at the given phases."""
    columns = [np.ones(len(phases))]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        angle = 2 * np.pi * n * phases
        value = value + coefficients[2 * n - 1] * np.cos(angle) + coefficients[2 * n] * np.sin(angle)
    return value


def gamma_rms(values):
    """Root mean square of an ISF sampled uniformly over one cycle."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise BudgetError("ISF samples are empty or not finite")
    return float(np.sqrt(np.mean(values ** 2)))


def oscillator_sensitivity(context, band, control, period_s):
    """Phase change per injected charge (rad/C) at each kicked node, as Fourier coefficients."""
    body, plan = kick_deck(band, control, period_s)
    _, seconds = context.run("oscillator-kicks", "oscillator charge kicks", body, minutes=15)
    wave = read_columns(context.folder / "kicks.txt", ["time"] + [f"v({node})" for node in FORCED_NODES])
    time = wave["time"]
    edges = crossings(time, wave["v(tank_p)"] - wave["v(tank_n)"])
    kicks = np.array([start for start, _ in plan])
    shifts, period = phase_steps(edges, kicks, period_s)
    phases = kick_phases(edges, kicks, period)
    sensitivity = -2 * np.pi * shifts / period / KICK_CHARGE_C
    result = {"period_s": float(period), "cpu_s": seconds, "edges": edges, "wave": wave, "nodes": {}}
    for node in KICK_NODES:
        mine = np.array([n == node for _, n in plan])
        result["nodes"][node] = {"phase": phases[mine], "rad_per_c": sensitivity[mine],
                                 "fourier": fourier_fit(phases[mine], sensitivity[mine])}
    return result


def read_columns(path, names):
    """Columns of a wrdata file with vector names in its first line."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    columns = {}
    for name in names:
        if name not in header:
            raise BudgetError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name)]
    if not all(np.all(np.isfinite(c)) for c in columns.values()):
        raise BudgetError(f"{path} holds values that are not finite")
    return columns


# oscillator device noise

def bias_points(wave, edges, period_s, count=BIAS_POINTS):
    """Forced-node voltages at evenly spaced phases of the last whole cycle before the kicks."""
    start = edges[edges < (WARM_CYCLES - 1) * period_s][-1]
    phases = np.arange(count) / count
    times = start + phases * period_s
    voltages = np.array([[np.interp(t, wave["time"], wave[f"v({node})"]) for node in FORCED_NODES] for t in times])
    return phases, voltages


def node_weights(sensitivity, phase):
    """Phase sensitivity of each forced node at one phase; the n side is the p side half a cycle on."""
    nodes = sensitivity["nodes"]
    tank = nodes["tank_p"]["fourier"]
    base = nodes["xvco.base_p"]["fourier"]
    emitter = nodes["xvco.emitter"]["fourier"]
    return np.array([fourier_eval(tank, phase), fourier_eval(tank, phase + 0.5), fourier_eval(base, phase),
                     fourier_eval(base, phase + 0.5), fourier_eval(emitter, phase)])


def device_noise_deck(band, control, settings, carrier_hz):
    """Oscillator frozen at each bias point, noise of the weighted and the single node currents."""
    forcing = "\n".join(f"vf{i} {node} 0 dc 0" for i, node in enumerate(FORCED_NODES))
    weights = "\n".join(f"vh{i} weight{i} 0 dc 0" for i in range(len(FORCED_NODES)))
    total = " + ".join(f"v(weight{i})*i(vf{i})" for i in range(len(FORCED_NODES)))
    lines = []
    plot = 0
    start = carrier_hz / 10 ** (DECADES_BELOW_CARRIER)
    for point, (voltages, weight_sets) in enumerate(settings):
        lines += [f"alter vf{i} dc = {v:.6f}" for i, v in enumerate(voltages)]
        for name, weight in weight_sets:
            lines += [f"alter vh{i} dc = {w:.6e}" for i, w in enumerate(weight)]
            plot += 1
            lines += [f"noise v(out) vdummy dec 1 {start:.6e} {carrier_hz:.6e}", f"setplot noise{2 * plot - 1}",
                      f"wrdata noise_{point}_{name}.txt onoise_spectrum"]
        lines.append(f"echo \"oscillator noise: bias point {point + 1} of {len(settings)}\"")
    return oscillator_circuit(band, control) + f"""
* forced nodes and weights, the output a noiseless weighted sum of the forced currents
{forcing}
{weights}
bout out 0 v = {total}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.options method=trap
.control
* no transient fallback for the operating point, a failed one fails the run
optran 1 1 1 0 1u 0
set wr_singlescale
{chr(10).join(lines)}
quit
.endc
"""


def read_spectrum(path):
    """Frequency and single-sided density (squared units per Hz) of one noise run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise BudgetError(f"{path} is not a frequency, density table")
    return table[:, 0], table[:, 1] ** 2


def oscillator_noise(context, band, control, sensitivity):
    """Phase noise of the oscillator alone, single-sided, as S_phi(f) on the budget's grid."""
    period = sensitivity["period_s"]
    phases, voltages = bias_points(sensitivity["wave"], sensitivity["edges"], period)
    settings = []
    for phase, level in zip(phases, voltages):
        weight = node_weights(sensitivity, phase)
        sets = [("weighted", weight)]
        sets += [(f"node{i}", np.eye(len(FORCED_NODES))[i]) for i in range(len(FORCED_NODES))]
        settings.append((level, sets))
    _, seconds = context.run("oscillator-noise", "oscillator device noise at its bias points",
                             device_noise_deck(band, control, settings, 1 / period), minutes=10)
    folder = context.folder
    spectra = {}
    for k in range(len(phases)):
        for name in ["weighted"] + [f"node{i}" for i in range(len(FORCED_NODES))]:
            frequency, density = read_spectrum(folder / f"noise_{k}_{name}.txt")
            spectra[k, name] = density
    white = np.mean([spectra[k, "weighted"][-1] for k in range(len(phases))])

    # baseband excess over the carrier level, coherent through each node's mean sensitivity
    frequency = frequency[:-1]
    excess = np.zeros(len(frequency))
    for i in range(len(FORCED_NODES)):
        weights = np.array([node_weights(sensitivity, p)[i] for p in phases])
        density = np.array([spectra[k, f"node{i}"] for k in range(len(phases))])
        above = np.sqrt(np.clip(density[:, :-1] - density[:, -1:], 0, None))
        excess += np.mean(weights[:, None] * above, axis=0) ** 2
    return {"white_rad2_per_s2_hz": float(white), "frequency": frequency, "excess_rad2_per_s2_hz": excess,
            "cpu_s": seconds, "phases": phases}


def oscillator_phase_density(noise, frequency):
    """Free-running S_phi(f) in rad^2/Hz from the frequency-noise densities."""
    excess = np.exp(np.interp(np.log(frequency), np.log(noise["frequency"]), np.log(noise["excess_rad2_per_s2_hz"] + 1e-300)))
    return (noise["white_rad2_per_s2_hz"] + excess) / (2 * np.pi * np.asarray(frequency)) ** 2


# pump and bias

DAC_PINS = [f"dac{bit}" for bit in range(DAC_BITS)]
PUMP_PORTS = f"up upb dn dnb {' '.join(DAC_PINS)} strobe cal vctrl ib_pump vmid avdd dvdd 0"
# The DAC runs DAC_OFFSET + code sink units against a fixed DAC_OFFSET-unit source in every strobe, so its
# noise state is the strobe at code 0, in every strobe. A held nonzero code would leave the dummy node with
# the code's units unbalanced at DC, and that operating point gave 35 times the noise at 10 kHz.
DAC_NOISE_CODE = 0
PUMP_STATES = ("off", "up", "down", "both", "dac")
SENSED_BRANCHES = {"xup_off": ("up", "up_sense", "vup_sense up_sense dummy 0"),
                   "xdn_off": ("down", "down_sense", "vdown_sense dummy down_sense 0")}
# codes of the MASH at its largest trim, (112 + 31) / 128
LARGEST_CODE = 17
CODES = list(range(-LARGEST_CODE, LARGEST_CODE + 1))
# Every code sits between two code 0 strobes, whose mean is its baseline, and the codes alternate in sign.
# The DAC puts each code's units into the dummy node, so a plain ramp of codes would carry the dummy node far
# from vctrl, and the balance loop still drifts after the held currents.
CODE_SEQUENCE = [0] + [step for size in range(1, LARGEST_CODE + 1) for step in (size, 0, -size, 0)]
CODE_PERIOD_S = 3.2e-9
CODE_DELAY_S = 1.5e-9
IDLE_STROBES = [34e-9 + k * CODE_PERIOD_S for k in range(3)]
CODE_START_S = 34e-9 + 3 * CODE_PERIOD_S
WINDOW_BEFORE_S = 1.0e-9
WINDOW_AFTER_S = 2.0e-9
PUMP_STEP_S = 20e-12
EDGE_S = 40e-12


def pump_circuit():
    """Bias block feeding the pump, the pump's output held by vforce."""
    return f"""
* supplies
vdvdd dvdd 0 {{vdd}}
vavdd avdd 0 {{avdd}}
venable enable 0 {{vdd}}

* bias block, its pump current sensed
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
vsense ib_cp ib_pump 0
xvco_load ib_vco ib_vco 0 0 npn13G2 Nx=1
xdiv_load ib_div ib_div 0 0 npn13G2 Nx=1

* pump under test
xcp {PUMP_PORTS} charge_pump
"""


def logic_sources(vdd):
    """Detector, code, strobe and calibration inputs at their idle levels, each through 1 kohm, code 0 on the DAC."""
    names = ["up", "upb", "dn", "dnb", *DAC_PINS, "strobe", "cal"]
    high = {"upb", "dnb"} | {name for bit, name in enumerate(DAC_PINS) if (dac_word(0) >> bit) & 1}
    return "\n".join(f"v{name} {name}_level 0 dc {vdd if name in high else 0}\nr{name} {name}_level {name} 1k" for name in names)


def sensed_netlist(text):
    """Cell netlist with a zero-volt sense in each of the pump's idle branches.

    In lock the up and down currents flow into the dummy node for all but a few percent of each
    period, and the balance loop corrects them there, so their noise is read in that branch.
    """
    lines = text.splitlines()
    depth = 0
    found = set()
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "charge_pump"] or (depth and words[:1] == [".subckt"]):
            depth += 1
        elif words[:1] == [".ends"] and depth:
            depth -= 1
        elif depth == 1 and len(words) > 1 and words[0] in SENSED_BRANCHES and words[1] == "dummy":
            name, node, source = SENSED_BRANCHES[words[0]]
            lines[index] = " ".join([words[0], node] + words[2:]) + "\n" + source
            found.add(name)
    missing = {name for name, _, _ in SENSED_BRANCHES.values()} - found
    if missing:
        raise BudgetError(f"the pump has no idle {' or '.join(sorted(missing))} branch on its dummy node")
    return "\n".join(lines) + "\n"


def pump_noise_deck(control, vdd):
    """Pump output current noise in the idle and DAC states, the idle branches' noise, and the bias current's."""
    outputs = {"off": "i(vforce)", "up": "i(v.xcp.vup_sense)", "down": "i(v.xcp.vdown_sense)",
               "both": "i(v.xcp.vup_sense) - i(v.xcp.vdown_sense)", "bias": "i(vsense)"}
    sources = "\n".join(f"bout_{name} out_{name} 0 v = {value}" for name, value in outputs.items())
    sweep = f"dec 10 {LOW_HZ / 10} {HIGH_HZ * 10}"
    lines = ["op", "let balance_level = v(xcp.pgate)", "alter vbalance dc = $&balance_level",
             "echo \"balance_gate_v = $&balance_level\""]
    lines += [f"echo \"idle_{name}_a = $&{value}\"" for name, value in outputs.items() if name != "both"]
    plot = 0
    for name in outputs:
        plot += 1
        lines += [f"noise v(out_{name}) vdummy {sweep}", f"setplot noise{2 * plot - 1}",
                  f"wrdata pump_idle_{name}.txt onoise_spectrum"]
    lines += [f"ac {sweep}"] + [f"wrdata pump_idle_{name}_bias_gain.txt v(out_{name})" for name in outputs]
    lines.append("echo \"pump noise: idle state\"")

    # DAC strobe at its noise code, the balance loop held
    lines += ["alter vbalance_on dc = 1", f"alter vstrobe dc = {vdd}"]
    lines += [f"alter vdac{bit} dc = {((dac_word(DAC_NOISE_CODE) >> bit) & 1) * vdd}" for bit in range(DAC_BITS)]
    lines += ["op", "echo \"dac_off_a = $&i(vforce)\""]
    plot += 1
    lines += [f"noise v(out_off) vdummy {sweep}", f"setplot noise{2 * plot - 1}", "wrdata pump_dac_off.txt onoise_spectrum",
              f"ac {sweep}", "wrdata pump_dac_off_bias_gain.txt v(out_off)", "echo \"pump noise: DAC state\""]
    return pump_circuit() + f"""
* detector idle, code 0
{logic_sources(vdd)}

* vctrl held, its current, the idle branches and the bias current read by noiseless sources
vforce vctrl 0 dc {control:.6f}
ibias_test 0 ib_pump dc 0 ac 1
{sources}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
.nodeset v(ib_cp)=0.76 v(xcp.dummy)={control:.6f} v(xcp.pgate)={{avdd-0.75}}

* balance loop held at its idle level in the DAC state
* The balance amplifier's loop is far slower than a strobe, so the held state must not let it move.
vbalance balance_level 0 dc 0
vbalance_on balance_on 0 dc 0
sbalance xcp.pgate balance_level balance_on 0 balance_switch
.model balance_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* The code latches hold with strobe high and leave their nodes without a DC path,
* so 100 Gohm from every node to ground lets the operating point converge.
.options rshunt=1e11
.control
* no transient fallback for the operating point, a failed one fails the run
optran 1 1 1 0 1u 0
set wr_singlescale
{chr(10).join(lines)}
quit
.endc
"""


def pump_noise(context, control):
    """Output current density in each detector state, with the part that comes from the bias current."""
    sensed = context.child("pump-noise")
    sensed.netlist = sensed.folder / "cells-sensed.spice"
    sensed.netlist.write_text(sensed_netlist(context.netlist.read_text()))
    text, seconds = sensed.run("pump-noise", "pump and bias noise", pump_noise_deck(control, context.vdd),
                                 minutes=6)
    context.cpu_seconds += seconds
    folder = sensed.folder
    found = values(text)
    result = {"cpu_s": seconds, "frequency": None, "density": {}, "bias_share": {}}
    for name in ("idle_off_a", "idle_up_a", "idle_down_a", "idle_bias_a", "dac_off_a", "balance_gate_v"):
        if name not in found:
            raise BudgetError(f"pump noise run printed no {name}")
    result |= {name: found[name] for name in ("idle_up_a", "idle_down_a", "idle_bias_a", "dac_off_a")}
    for state, file in (("off", "idle_off"), ("up", "idle_up"), ("down", "idle_down"), ("both", "idle_both"),
                        ("dac", "dac_off")):
        frequency, density = read_spectrum(folder / f"pump_{file}.txt")
        gain_frequency, gain = loop_gain.read_impedance(folder / f"pump_{file}_bias_gain.txt")
        if gain_frequency[0] > frequency[0] * 1.01 or gain_frequency[-1] < frequency[-1] * 0.99:
            raise BudgetError("pump bias transfer does not cover the noise grid")
        result["density"][state] = density
        result["bias_gain"] = result.get("bias_gain", {}) | {state: density_interp(frequency, gain_frequency, np.abs(gain) ** 2)}
        result["frequency"] = frequency
    _, bias_density = read_spectrum(folder / "pump_idle_bias.txt")
    for state, transfer in result.pop("bias_gain").items():
        result["bias_share"][state] = transfer * bias_density
    return result


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def level_wave(times, levels, vdd, initial=0):
    """PWL of a logic level that changes at the given times."""
    points = [(0.0, initial * vdd)]
    last = initial
    for t, level in zip(times, levels):
        if level != last:
            points += [(t, last * vdd), (t + EDGE_S, level * vdd)]
            last = level
    return pwl(points)


def code_plan(codes=CODES):
    """Strobe time of each code, and the time its bits are set, 1.5 ns after the strobe before."""
    strobes = [CODE_START_S + k * CODE_PERIOD_S for k in range(len(codes))]
    return strobes, [t - CODE_PERIOD_S + MMD_PERIOD_S + CODE_DELAY_S for t in strobes]


def pump_charge_deck(control, vdd):
    """Held up and down currents, then every DAC code latched on a strobe one input period wide.

    The strobe is a driven source shaped as the divider's (one input period, 40 ps edges), because
    the divider itself would multiply the run's cost by four.
    """
    strobes, settings = code_plan(CODE_SEQUENCE)
    bits = {name: [(dac_word(code) >> bit) & 1 for code in CODE_SEQUENCE] for bit, name in enumerate(DAC_PINS)}
    rest = {name: (dac_word(0) >> bit) & 1 for bit, name in enumerate(DAC_PINS)}
    waves = {name: level_wave(settings, levels, vdd, rest[name]) for name, levels in bits.items()}
    strobe = [(0.0, 0.0)]
    for t in sorted(IDLE_STROBES + strobes):
        strobe += [(t, 0.0), (t + EDGE_S, vdd), (t + MMD_PERIOD_S, vdd), (t + MMD_PERIOD_S + EDGE_S, 0.0)]
    sources = "\n".join(f"v{name} {name}_level 0 {wave}\nr{name} {name}_level {name} 500" for name, wave in waves.items())
    # strobe through a copy of the divider's strobe buffer, which drives the DAC's strobe tree in the loop
    sources += (f"\nvstrobe strobe_level 0 {pwl(strobe)}\n"
                "xsb1p strobe_qb strobe_level dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1\n"
                "xsb1n strobe_qb strobe_level 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
                "xsb2p strobe strobe_qb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4\n"
                "xsb2n strobe strobe_qb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2")

    # up held from 10 to 20 ns, down from 22 to 32 ns
    held = {"up": (10e-9, 20e-9, 1), "upb": (10e-9, 20e-9, 0), "dn": (22e-9, 32e-9, 1), "dnb": (22e-9, 32e-9, 0)}
    for name, (start, stop, level) in held.items():
        low, high = (0, vdd) if level else (vdd, 0)
        wave = pwl([(0, low), (start, low), (start + EDGE_S, high), (stop, high), (stop + EDGE_S, low)])
        sources += f"\nv{name} {name}_level 0 {wave}\nr{name} {name}_level {name} 1k"
    stop = strobes[-1] + CODE_PERIOD_S
    return pump_circuit() + f"""
* detector, strobe and code drivers, {EDGE_S * 1e12:.0f} ps edges
{sources}
vcal cal_level 0 dc 0
rcal cal_level cal 1k

* vctrl held at the lock point
vforce vctrl 0 dc {control:.6f}
.nodeset v(ib_cp)=0.76 v(xcp.dummy)={control:.6f} v(xcp.pgate)={{avdd-0.75}}

.options method=trap
.tran 1p {stop:.6e} 0 {PUMP_STEP_S:.6e}
.control
* no transient fallback for the operating point, a failed one fails the run
optran 1 1 1 0 1u 0
run
set wr_singlescale
set wr_vecnames
wrdata pump_charges.txt i(vforce)
quit
.endc
"""


def window_charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def pump_charges(context, control):
    """Up and down currents and the charge of every code, sink counted positive, code 0 as zero."""
    _, seconds = context.run("pump-charges", "pump currents and DAC charges", pump_charge_deck(control, context.vdd),
                             minutes=10)
    wave = read_columns(context.folder / "pump_charges.txt", ["time", "i(vforce)"])
    time, current = wave["time"], wave["i(vforce)"]

    # held currents over 6 ns, against the idle current over 5 ns with no strobe
    average = lambda start, stop: window_charge(time, current, start, stop) / (stop - start)
    idle = average(3e-9, 8e-9)
    up = average(13e-9, 19e-9) - idle
    down = idle - average(25e-9, 31e-9)

    # one window around each strobe
    strobes, _ = code_plan(CODE_SEQUENCE)
    charges = np.array([-window_charge(time, current, t - WINDOW_BEFORE_S, t + WINDOW_AFTER_S) for t in strobes])
    zero = float(charges[0])
    # each code against the code 0 strobes beside it
    table = {0: 0.0}
    for k, code in enumerate(CODE_SEQUENCE):
        if code != 0:
            table[code] = float(charges[k] - (charges[k - 1] + charges[k + 1]) / 2)
    idle_strobes = [-window_charge(time, current, t - WINDOW_BEFORE_S, t + WINDOW_AFTER_S) for t in IDLE_STROBES]
    return {"icp_up_a": up, "icp_down_a": down, "idle_a": idle - zero * REFERENCE_HZ, "codes": np.array(CODES),
            "charge_c": np.array([table[code] for code in CODES]), "strobe_repeat_c": float(np.ptp(idle_strobes)),
            "cpu_s": seconds}


# MASH

def fraction_code(division=DIVISION):
    """MASH input F = N / 2 - 13 with 24 fraction bits, limited as the logic limits it."""
    code = int(round((division / 2 - 13) * (1 << FRACTION_BITS)))
    return min(max(code, 15602811), 1 << FRACTION_BITS)


def mash_sequence(fraction, cycles=CYCLES, trim=DEFAULT_TRIM, dither=True, seed=SEED):
    """Modulus offsets y and signed DAC codes of the logic's MASH 1-1, cycle by cycle.

    The arithmetic has the logic's noise transfer: LFSR x^23 + x^18 + 1, dither bits 0 and 12, the
    first dither subtracted, the code the first difference of the trimmed, truncated second residue.
    The logic pipelines its second stage, which delays the sequence but leaves its spectrum alone.
    Each code is listed beside the interval whose phase it cancels, which is where the logic's
    pipeline delivers it to the pump.
    """
    if not 0 <= trim < 32:
        raise BudgetError(f"trim {trim} is outside 0 to 31")
    mask = (1 << FRACTION_BITS) - 1
    lfsr = seed
    residue1 = residue2 = carry2_last = 0
    steps = np.empty(cycles, dtype=np.int64)
    codes = np.empty(cycles, dtype=np.int64)
    shift = FRACTION_BITS - 4 + 7
    scale = 112 + trim
    for n in range(cycles):
        dither1 = lfsr & 1 if dither else 0
        dither2 = (lfsr >> 12) & 1 if dither else 0
        sum1 = residue1 + fraction - dither1
        carry1 = sum1 >> FRACTION_BITS
        sum2 = residue2 + (sum1 & mask) + dither2
        carry2 = sum2 >> FRACTION_BITS
        steps[n] = carry1 + carry2 - carry2_last
        codes[n] = ((residue2 * scale) >> shift) - (((sum2 & mask) * scale) >> shift)
        lfsr = ((lfsr << 1) & ((1 << 23) - 1)) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
        residue1 = sum1 & mask
        residue2 = sum2 & mask
        carry2_last = carry2
    return steps, codes


def mash_phase(steps, fraction):
    """Divider edge time less its mean, in input periods, after each cycle."""
    phase = np.cumsum(steps - fraction / (1 << FRACTION_BITS))
    index = np.arange(len(phase))
    slope, intercept = np.polyfit(index, phase, 1)
    return phase - (slope * index + intercept)


def pump_charge(timing, up_a, down_a, lead):
    """Charge of a detector pulse of signed width, up for a late divider.

    The side that leads adds its lead charge, built as 1 - exp(-width / lead time).
    """
    up_c, up_s, down_c, down_s = lead
    timing = np.asarray(timing, dtype=float)
    width = np.abs(timing)
    up = up_a * timing + up_c * (1 - np.exp(-width / up_s))
    down = down_a * timing + down_c * (1 - np.exp(-width / down_s))
    return np.where(timing > 0, up, down)


def pump_lead(fit):
    """Lead charges and build times of the up and down sides from the fit record, as NO_LEAD holds them."""
    try:
        lead = tuple(float(fit[f"{side}_lead_{unit}"]) * scale for side in ("up", "down")
                     for unit, scale in (("fc", 1e-15), ("ps", 1e-12)))
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"fit has no pump lead charge: {error}") from None
    if not (np.all(np.isfinite(lead)) and lead[1] > 0 and lead[3] > 0):
        raise BudgetError(f"pump lead charges and times {lead} are not finite or the times not positive")
    return lead


def dac_charge(codes, code_table, charge_table):
    """Sink charge of each code from the simulated table."""
    lookup = dict(zip(np.asarray(code_table).tolist(), np.asarray(charge_table).tolist()))
    missing = set(np.unique(codes).tolist()) - set(lookup)
    if missing:
        raise BudgetError(f"no simulated charge for codes {sorted(missing)}")
    return np.array([lookup[c] for c in np.asarray(codes).tolist()])


def balance_offset(timing, up_a, down_a, lead, other_c):
    """Static timing offset at which the mean net charge per cycle is zero."""
    low, high = -2e-9, 2e-9
    net = lambda offset: np.mean(pump_charge(timing + offset, up_a, down_a, lead) - other_c)
    if net(low) > 0 or net(high) < 0:
        raise BudgetError("no static phase offset balances the pump")
    for _ in range(80):
        middle = (low + high) / 2
        if net(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def residue_charge(timing, codes, up_a, down_a, lead, code_table, charge_table, leak_a=0.0, cancel=True):
    """Net charge per cycle into the filter, at the offset that balances it."""
    other = dac_charge(codes, code_table, charge_table) if cancel else np.zeros(len(timing))
    other = other - leak_a / REFERENCE_HZ
    offset = balance_offset(timing, up_a, down_a, lead, other)
    return pump_charge(timing + offset, up_a, down_a, lead) - other, offset


def sequence_density(samples, frequency, segment=1 << 14):
    """Single-sided density in A^2/Hz of a charge-per-cycle sequence seen as impulses at the reference rate."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < segment:
        raise BudgetError(f"sequence of {len(samples)} cycles is shorter than one segment")
    window = np.hanning(segment)
    hop = segment // 2
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(samples) - segment + 1, hop):
        piece = samples[start:start + segment]
        piece = (piece - piece.mean()) * window
        total += np.abs(np.fft.rfft(piece)) ** 2
        count += 1
    two_sided = total / count / np.sum(window ** 2)
    two_sided = np.convolve(two_sided, np.ones(SMOOTHING_BINS) / SMOOTHING_BINS, mode="same")
    bins = np.fft.rfftfreq(segment, d=1 / REFERENCE_HZ)
    density = 2 * two_sided * REFERENCE_HZ
    edge = SMOOTHING_BINS // 2 + 1
    return np.interp(frequency, bins[edge:-edge], density[edge:-edge])


# closed loop

RESET_S = 150e-12
GRID_POINTS = 400


def integration_grid():
    return np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), GRID_POINTS)


def log_interp(frequency, known_frequency, known_values):
    """Interpolation on log frequency, complex values by parts."""
    x = np.log(frequency)
    known_x = np.log(known_frequency)
    known_values = np.asarray(known_values)
    if np.iscomplexobj(known_values):
        return np.interp(x, known_x, known_values.real) + 1j * np.interp(x, known_x, known_values.imag)
    return np.interp(x, known_x, known_values)


def density_interp(frequency, known_frequency, density):
    """Log-log interpolation of a positive density."""
    return np.exp(log_interp(frequency, known_frequency, np.log(np.maximum(density, 1e-300))))


def jitter_s(frequency, phase_density, carrier_hz):
    """RMS time jitter of a carrier from its single-sided phase density over the grid."""
    frequency = np.asarray(frequency, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BudgetError("jitter needs a rising frequency grid")
    if not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise BudgetError("phase density is negative or not finite")
    area = np.sum((phase_density[1:] + phase_density[:-1]) / 2 * np.diff(frequency))
    return float(np.sqrt(area) / (2 * np.pi * carrier_hz))


def total_jitter_s(jitters):
    """RMS sum of jitters from sources that are not correlated."""
    return float(np.sqrt(sum(j ** 2 for j in jitters.values())))


def transfers(frequency, impedance, kvco_hz_per_v, gain):
    """Closed-loop transfers to VCO phase from pump current, vctrl voltage and free-running VCO phase."""
    s = 2j * np.pi * frequency
    error = 1 / (1 + gain)
    voltage = 2 * np.pi * kvco_hz_per_v / s * error
    return {"current": impedance * voltage, "voltage": voltage, "oscillator": error}


def pump_duties(timing, codes, reset_s=RESET_S):
    """Fraction of each reference period spent in each pump state, the strobe taken out of the idle time."""
    up = np.mean(np.clip(timing, 0, None)) * REFERENCE_HZ
    down = np.mean(np.clip(-timing, 0, None)) * REFERENCE_HZ
    both = reset_s * REFERENCE_HZ
    dac = MMD_PERIOD_S * REFERENCE_HZ
    duties = {"up": up, "down": down, "both": both, "dac": dac}
    duties["off"] = 1 - up - down - both - dac
    if min(duties.values()) < 0:
        raise BudgetError("pump states take more than one reference period")
    return duties


def pump_lines(duties, density, bias_share):
    """Pump, bias and DAC standing-charge current densities from the state densities and duties.

    The strobe state at code 0 holds DAC_OFFSET sink units against the fixed source, so its
    density less the idle state's, both less their bias share and weighted by the strobe's
    duty, is the standing charge's own noise. The pump keeps its idle noise through the strobe.
    """
    missing = set(PUMP_STATES) - set(duties) | set(PUMP_STATES) - set(density) | set(PUMP_STATES) - set(bias_share)
    if missing:
        raise BudgetError(f"no pump noise for states {sorted(missing)}")
    total = sum(duties[state] * np.asarray(density[state]) for state in PUMP_STATES)
    bias = sum(duties[state] * np.asarray(bias_share[state]) for state in PUMP_STATES)
    own = {state: np.asarray(density[state]) - np.asarray(bias_share[state]) for state in ("dac", "off")}
    dac = duties["dac"] * np.clip(own["dac"] - own["off"], 0, None)
    return {"pump": np.clip(total - bias - dac, 0, None), "bias": bias, "dac": dac}


def short_pulse_currents(fit, mean_a):
    """Up and down currents about mean_a with the up/down ratio of the fit's short detector pulses.

    Held currents miss the mismatch of the switches' edges, which the detector's short pulses
    in lock see in full.
    """
    try:
        up, down = float(fit["icp_up_ua"]), float(fit["icp_down_ua"])
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"fit has no short-pulse pump currents: {error}") from None
    if not (up > 0 and down > 0 and mean_a > 0):
        raise BudgetError(f"pump currents {up} and {down} uA and mean {mean_a} A must be positive")
    mismatch = (up - down) / (up + down)
    return mean_a * (1 + mismatch), mean_a * (1 - mismatch)


def dac_gain(table, icp_a, sign, largest=16):
    """Charge per code in LSB over codes 1 to 16 of one sign, by a line through code 0."""
    codes, charges = (np.asarray(column, dtype=float) for column in table)
    chosen = (np.sign(codes) == sign) & (np.abs(codes) <= largest)
    lsb = icp_a / DAC_LSB_PER_PERIOD * MMD_PERIOD_S
    return float(np.sum(codes[chosen] * charges[chosen]) / np.sum(codes[chosen] ** 2) / lsb)


def read_fit(fit):
    try:
        if fit["vco"] is None or float(fit["vmid_v"]) <= 0 or not -60 < float(fit["temp"]) < 200:
            raise ValueError("empty")
        return loop_gain.pump_current(fit)
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"fit record is missing or garbled: {error}") from None


def run(context, fit):
    """Random jitter at the output clock, 10 kHz to 20 MHz, N = 27.86, spread off (an estimate)."""
    icp = read_fit(fit)
    lead = pump_lead(fit)
    parent, context = context, context.child("noise")
    band, control, kvco = loop_gain.lock_point(fit, TARGET_HZ)
    print(f"noise: lock point band {band} at {control:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")

    # loop at the lock point
    print("noise: filter at the lock point")
    filter_frequency, filter_impedance, vctrl_density = loop_gain.filter_at(context, control, float(fit["temp"]))
    frequency = integration_grid()
    impedance = log_interp(frequency, filter_frequency, filter_impedance)
    gain = loop_gain.loop_gain(frequency, icp, impedance, kvco, DIVISION)
    transfer = transfers(frequency, impedance, kvco, gain)
    open_loop = loop_gain.loop_gain(filter_frequency, icp, filter_impedance, kvco, DIVISION)
    bandwidth, margin = loop_gain.crossover(filter_frequency, open_loop)

    # oscillator
    print("noise: oscillator kicks")
    sensitivity = oscillator_sensitivity(context, band, control, 1 / TARGET_HZ)
    print(f"noise: oscillator device noise at {BIAS_POINTS} bias points")
    oscillator = oscillator_noise(context, band, control, sensitivity)
    carrier = 1 / sensitivity["period_s"]
    free = oscillator_phase_density(oscillator, frequency)

    # pump, bias and DAC
    print("noise: pump currents and DAC charges")
    charges = pump_charges(context, control)
    print("noise: pump and bias noise")
    pump = pump_noise(context, control)

    # MASH sequence and charge residue
    print("noise: MASH sequence")
    fraction = fraction_code()
    steps, codes = mash_sequence(fraction)
    timing = mash_phase(steps, fraction) * MMD_PERIOD_S
    # mean current from the held currents at the lock point, the ratio from the short pulses
    held_up, held_down = charges["icp_up_a"], charges["icp_down_a"]
    mean = (held_up + held_down) / 2
    up, down = short_pulse_currents(fit, mean)
    table = (charges["codes"], charges["charge_c"])
    leak = charges["idle_a"]
    matched, _ = residue_charge(timing, codes, mean, mean, lead, *table, leak_a=leak)
    folded, offset = residue_charge(timing, codes, up, down, lead, *table, leak_a=leak)
    bare, _ = residue_charge(timing, codes, mean, mean, lead, *table, leak_a=leak, cancel=False)
    lead_free, _ = residue_charge(timing, codes, mean, mean, NO_LEAD, *table, leak_a=leak)
    # The ideal DAC line keeps the pump's lead charge but has no standing charge at code 0, which is nearly
    # all of idle_a, so its loop balances at another static offset than the matched line's.
    ideal_table = (charges["codes"], charges["codes"] * mean / DAC_LSB_PER_PERIOD * MMD_PERIOD_S)
    ideal, _ = residue_charge(timing, codes, mean, mean, lead, *ideal_table)

    # pump device noise, weighted by the time spent in each state
    reset = float(fit.get("pfd_reset_ps", RESET_S * 1e12)) * 1e-12
    duties = pump_duties(timing + offset, codes, reset)
    lines = pump_lines(duties, {state: density_interp(frequency, pump["frequency"], pump["density"][state])
                                for state in PUMP_STATES},
                       {state: density_interp(frequency, pump["frequency"], pump["bias_share"][state])
                        for state in PUMP_STATES})

    current = np.abs(transfer["current"]) ** 2
    sources = {
        "vco": free * np.abs(transfer["oscillator"]) ** 2,
        "pump": lines["pump"] * current,
        "dac": lines["dac"] * current,
        "bias": lines["bias"] * current,
        "filter": density_interp(frequency, filter_frequency, vctrl_density) * np.abs(transfer["voltage"]) ** 2,
        "mash": sequence_density(matched, frequency) * current,
    }
    folded_density = sequence_density(folded, frequency) * current
    sources["folding"] = np.clip(folded_density - sources["mash"], 0, None)
    uncancelled = sequence_density(bare, frequency) * current
    residue_jitter = lambda residue: jitter_s(frequency, sequence_density(residue, frequency) * current, carrier)

    jitters = {name: jitter_s(frequency, density, carrier) for name, density in sources.items()}
    total = total_jitter_s(jitters)
    figures = {"rj_ps": total * 1e12}
    figures |= {f"rj_{name}_ps": j * 1e12 for name, j in jitters.items()}
    figures |= {
        "rj_uncancelled_mash_ps": jitter_s(frequency, uncancelled, carrier) * 1e12,
        "rj_ideal_dac_mash_ps": residue_jitter(ideal) * 1e12,
        "rj_mash_lead_free_ps": residue_jitter(lead_free) * 1e12,
        "noise_up_lead_fc": lead[0] * 1e15, "noise_down_lead_fc": lead[2] * 1e15,
        "noise_band": band, "noise_vctrl_v": control, "noise_kvco_mhz_per_v": kvco / 1e6,
        "noise_bw_mhz": bandwidth / 1e6, "noise_pm_deg": margin,
        "noise_carrier_ghz": carrier / 1e9,
        "vco_phase_noise_1mhz_dbc": float(10 * np.log10(oscillator_phase_density(oscillator, np.array([1e6]))[0] / 2)),
        "vco_isf_rms_rad_per_pc": gamma_rms(fourier_eval(sensitivity["nodes"]["tank_p"]["fourier"],
                                                          np.arange(64) / 64)) * 1e-12,
        "pump_up_ua": up * 1e6, "pump_down_ua": down * 1e6,
        "dac_gain_positive": dac_gain(table, mean, 1), "dac_gain_negative": dac_gain(table, mean, -1),
        "updown_mismatch_pct": 200 * (up - down) / (up + down),
        "updown_mismatch_held_pct": 200 * (held_up - held_down) / (held_up + held_down),
        "static_offset_ps": offset * 1e12,
        "noise_cpu_s": context.cpu_seconds,
    }
    parent.cpu_seconds += context.cpu_seconds
    for name, value in figures.items():
        print(f"noise: {name} = {value:.4g}")

    # spectra for the plot
    record = {"corner": context.corner, "run_folder": str(context.folder), "carrier_hz": carrier,
              "frequency_hz": frequency.tolist(), "figures": figures,
              "phase_density_rad2_per_hz": {name: density.tolist() for name, density in sources.items()},
              "uncancelled_rad2_per_hz": uncancelled.tolist(),
              "isf": {node: {"phase": d["phase"].tolist(), "rad_per_c": d["rad_per_c"].tolist()}
                      for node, d in sensitivity["nodes"].items()}}
    (context.folder / "noise_budget.json").write_text(json.dumps(record, indent=1))
    return figures

