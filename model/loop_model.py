"""Model loop deck and its outputs."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches.edges import DAC_BITS, DAC_OFFSET

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 8e-9
LOGIC = ROOT / "build" / "logic" / "loop_logic.so"
DIVIDER_SOURCE = ROOT / "model" / "divider_model.sv"
# Keep the logic's delay above the largest time step, because d_cosim drops an output change
# that falls due while a nearer event shortens the step.
LOGIC_DELAY = 1.05e-9
DIVIDER_DELAY = 20e-12
GATE_DELAY = 1e-12
BRIDGE_EDGE = 20e-12
PRESET_OHMS = 2e3
LEAD_STEPS = (1, 3, 5)
MAX_STEP = 1e-9
PROBES = ["v(xosc.phase)", "v(vctrl)"]
EVENTS = ["fdiv_d", "clk_en_d", "cal_d", "band0_d", "band1_d", "band2_d"]


class ModelError(Exception):
    """A model run that can't be made or read."""


def register_word(cycle, address, data):
    """One line of logic_setup.mem: {ref_cycle[23:0], address[7:0], data[31:0]}."""
    if not 0 <= cycle < 1 << 24 or not 0 <= address < 256 or not 0 <= data < 1 << 32:
        raise ModelError(f"register write out of range: cycle {cycle}, address {address:#x}, data {data:#x}")
    return f"{cycle:06X}_{address:02X}_{data:08X}"


def prepare(folder, start=None, reset_strobe=False):
    """Logic object and divider stand-in in the run folder; returns the divider's .vvp name.

    start overrides the divider's first count after its reset (the module's START), and
    reset_strobe holds the strobe high through the reset, as the transistor divider powers up.
    """
    folder = Path(folder)
    if not LOGIC.is_file():
        raise ModelError(f"no {LOGIC}; run 'make logic-cosim' first")
    link = folder / "loop_logic.so"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    name = "divider_model" + ("" if start is None else f"_{start}") + ("_strobe" if reset_strobe else "") + ".vvp"
    target = folder / name
    if not target.is_file() or target.stat().st_mtime < DIVIDER_SOURCE.stat().st_mtime:
        if shutil.which("iverilog") is None:
            raise ModelError("iverilog is not on the PATH")
        options = [] if start is None else [f"-Pdivider_model.START={start}"]
        options += ["-Pdivider_model.RESET_STROBE=1"] if reset_strobe else []
        done = subprocess.run(["iverilog", "-g2012", *options, "-o", str(target), str(DIVIDER_SOURCE)], timeout=300,
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed on {DIVIDER_SOURCE}: {done.stderr.strip()[-400:]}")
    return name


def deck(fit, folder, writes, stop, oscillator_text, start_ic=None, temperature=None, reference_start=REFERENCE_PERIOD,
         name="loop", reset_end=1e-9, events=EVENTS, divider_reset_end=None, divider="divider_model.vvp", clear=None,
         shift=None):
    """Model loop text for Context.run; writes logic_setup.mem and reference.txt into folder.

    writes is a list of (ref_cycle, address, data). start_ic presets the filter's nodes (in, zero,
    vctrl) as {node: volts}; without it they start at vmid. clear adds one reference pulse at that
    instant, before the periodic reference. shift (instant, seconds) delays every reference edge
    from that instant on, a step of the reference's phase.
    """
    folder = Path(folder)
    (folder / "logic_setup.mem").write_text("".join(register_word(*write) + "\n" for write in writes) + "FFFFFFFFFFFFFFFF\n")
    icp_up = fit["icp_up_ua"] * 1e-6
    icp_down = fit["icp_down_ua"] * 1e-6
    lsb = (icp_up + icp_down) / 2 / 16
    override = f".temp {temperature}\n" if temperature is not None else ""
    start_ic = start_ic or {"in": fit["vmid_v"], "xfilter.zero": fit["vmid_v"], "vctrl": fit["vmid_v"]}
    preset = ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start_ic.items())
    up_delay = max(fit["pfd_delay_ps"] * 1e-12 - 2 * GATE_DELAY, GATE_DELAY)
    down_delay = max(fit["pfd_fdiv_delay_ps"] * 1e-12 - GATE_DELAY, GATE_DELAY)
    reset_delay = max(fit["pfd_reset_ps"] * 1e-12 - 2 * GATE_DELAY, GATE_DELAY)
    window = fit["pfd_window_ps"] * 1e-12 + fit["pfd_reset_ps"] * 1e-12
    reset = fit["pfd_reset_ps"] * 1e-12
    reset_extra = fit["reset_charge_fc"] * 1e-15 - (icp_up - icp_down) * reset
    probes = " ".join(PROBES)
    bits = range(DAC_BITS - 1, -1, -1)
    dac_gates = "\n".join(f"alatch{bit} dac{bit}_d strobe_open zero zero dac{bit}_q dac{bit}_qb code_latch\n"
                          f"agate{bit} [dac{bit}_q strobe_d] dac{bit}_g gate" for bit in reversed(bits))
    gated = " ".join(f"dac{bit}_g" for bit in bits)
    pins = " ".join(f"dac{bit}" for bit in bits)
    pin_sum = " + ".join(f"v(dac{bit})*{1 << bit}" for bit in bits)
    listings = "\n".join(f"eprint {node} > {name}_{node}.txt" for node in events)
    lead_gates, lead_current, lead_nodes = lead_segments(fit)
    (folder / "reference.txt").write_text(reference_events(reference_start, stop, reset_end, divider_reset_end, clear, shift))
    return f"""{override}
.param icp_up={icp_up:.6g} icp_down={icp_down:.6g} lsb={lsb:.6g}
.param gain_positive={fit["dac_gain_positive"]:.6g} gain_negative={fit["dac_gain_negative"]:.6g}
.param dac_offset={fit["dac_offset_lsb"]:.6g} vmid={fit["vmid_v"]:.6g} preset_ohms={PRESET_OHMS}
.param reset_current={reset_extra / reset:.6g}

vdvdd dvdd 0 {{vdd}}

* reference and resets as digital events, so no analog edge costs time points
areference [ref_d reset_d divider_reset_d] reference_source
.model reference_source d_source input_file="reference.txt"
ahigh one tie_high
alow zero tie_low
{oscillator_text}
* oscillator and divide-by-2
xosc vctrl band0 band1 band2 clk_d dvdd 0 oscillator_model

* multi-modulus divider, modulus loaded at its output edge, counting both edges of clk_div / 2
ahalf clk_d half_d halve
ammd [divider_reset_d half_d m4 m3 m2 m1 m0] [fdiv_d strobe_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["{divider}"] delay={DIVIDER_DELAY} irreversible=2

* loop logic
alogic [outside_d ref_d fdiv_d reset_d]
+ [band2_d band1_d band0_d clk_en_d cal_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d m4 m3 m2 m1 m0] logic
.model logic d_cosim simulation="./loop_logic.so" delay={LOGIC_DELAY}

* tristate detector, delays and reset time from the detector run
aup one ref_d zero clear up_d upb_d reference_flop
adown one fdiv_d zero clear dn_d dnb_d divider_flop
aboth [up_d dn_d] both_d detector_and
areset both_d clear reset_buffer

* lock window: a pulse still high after the window is flagged, retimed on the falling reference
aeither [up_d dn_d] pulse_d detector_or
alate pulse_d late_d window_buffer
aend pulse_d pulse_end_d detector_inverter
asample late_d pulse_end_d zero zero late_flag late_flag_b detector_flop
afall ref_d ref_fall_d detector_inverter
aretime late_flag ref_fall_d zero zero outside_d outside_b detector_flop

* lead charge, in constant-current segments that follow 1 - exp(-t / lead time)
* A state node that built the charge over the lead time made ngspice back up its time step, which
* the divider's cosimulation cannot follow, so the segments come from delayed digital copies.
{lead_gates}

* DAC code latched while the strobe is high and gated by it, so the pump's inputs change on the strobe's edges only
* The pump's own latch holds the code it had when the strobe rose. The transistor divider powers up
* with its strobe high, so the pump holds the pins' power-up word, all low, until that strobe ends.
astrobe strobe_d strobe_open detector_inverter
{dac_gates}

* analog levels for the pump and the oscillator's band inputs
aout [up_d dn_d strobe_d {gated} cal_d band0_d band1_d band2_d {'_d '.join(lead_nodes)}_d]
+ [up dn strobe {pins} cal band0 band1 band2 {' '.join(lead_nodes)}] bridge_out

* The gated pins are all low outside the strobe, so the offset is taken off in proportion to the
* strobe itself. The code is then zero between strobes and follows the strobe through its edges.
bcode dac_code 0 v = ({pin_sum} - {DAC_OFFSET} * v(strobe)) / {{vdd}}

* pump: up and down currents, the reset's own charge while both are on, the lead charge of the
* side that leads, DAC charge on the strobe with the gain of the code's sign, and the vmid preset
* while cal is high
bpump 0 in i = (1 - v(cal)/{{vdd}}) * (
+   icp_up * v(up)/{{vdd}} - icp_down * v(dn)/{{vdd}} + reset_current * v(up)/{{vdd}} * v(dn)/{{vdd}}
+   + {lead_current}
+   - lsb * (v(strobe)/{{vdd}} * dac_offset + v(dac_code) * (v(dac_code) >= 0 ? gain_positive : gain_negative)))
+   + v(cal)/{{vdd}} * (vmid - v(in)) / preset_ohms

* loop filter on the kit's devices
xfilter in vctrl 0 loop_filter

* Every XSPICE delay is set, because the defaults are 1 ns.
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}
.model tie_high d_pullup load=1e-12
.model tie_low d_pulldown load=1e-12
.model reference_flop d_dff clk_delay={up_delay:.6g} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} ic=0
.model divider_flop d_dff clk_delay={down_delay:.6g} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} ic=0
.model detector_flop d_dff clk_delay={GATE_DELAY} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} ic=0
.model detector_and d_and rise_delay={reset_delay:.6g} fall_delay={GATE_DELAY}
.model detector_or d_or rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model detector_inverter d_inverter rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model gate d_and rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model code_latch d_dlatch data_delay={GATE_DELAY} enable_delay={GATE_DELAY} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} ic=0
.model halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model reset_buffer d_buffer rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.model window_buffer d_buffer rise_delay={window:.6g} fall_delay={window:.6g}

{preset}
.options method=trap
.control
save {probes}
tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
rusage time
set filetype=binary
write {name}.raw {probes}
{listings}
quit
.endc
"""


def lead_segments(fit):
    """Digital gates, pump current text and analog node names of the lead charge of each side.

    A side leads while its flop is set and the other's is clear. Segment k runs from LEAD_STEPS[k-1]
    to LEAD_STEPS[k] lead times into the lead and carries the exponential's share there at a
    constant current, the last one the rest of the charge.
    """
    gates, terms, nodes = [], [], []
    for side, other in (("up", "dnb"), ("down", "upb")):
        charge = fit[f"{side}_lead_fc"] * 1e-15
        lead_time = fit[f"{side}_lead_ps"] * 1e-12
        flop = "up" if side == "up" else "dn"
        gates.append(f"a{side}_lead0 [{flop}_d {other}_d] {side}_lead0_d gate")
        nodes.append(f"{side}_lead0")
        bounds = [0, *LEAD_STEPS]
        shares = [np.exp(-a) - np.exp(-b) for a, b in zip(bounds[:-1], bounds[1:])]
        shares[-1] = np.exp(-bounds[-2])
        for k, step in enumerate(LEAD_STEPS):
            gates.append(f"a{side}_late{step} {side}_lead0_d {side}_late{step}_d {side}_lead_delay{step}\n"
                         f"a{side}_lead{step} [{side}_lead0_d {side}_late{step}_d] {side}_lead{step}_d gate\n"
                         f".model {side}_lead_delay{step} d_buffer rise_delay={step * lead_time:.6g} fall_delay={GATE_DELAY}")
            nodes.append(f"{side}_lead{step}")
            rate = charge * shares[k] / ((step - bounds[k]) * lead_time)
            start = f"{side}_lead{bounds[k]}"
            terms.append(f"{rate:.6g} * (v({start}) - v({side}_lead{step}))/{{vdd}}")
    return "\n".join(gates), " + ".join(terms), nodes


def reference_events(start, stop, reset_end=1e-9, divider_reset_end=None, clear=None, shift=None):
    """d_source table of the reference (first rising edge at start, one pulse at clear and a phase
    step at shift where given), the logic's reset and the divider's."""
    divider_reset_end = reset_end if divider_reset_end is None else divider_reset_end
    if min(reset_end, divider_reset_end, start) <= 0:
        raise ModelError("the reference and the resets must start after time zero")
    if shift is not None and not (shift[0] > start and 0 < shift[1] < REFERENCE_PERIOD / 2):
        raise ModelError("a phase step must come after the reference starts and delay it by under half a period")
    changes = {}
    if clear is not None:
        if not 0 < clear < start - REFERENCE_PERIOD / 2:
            raise ModelError(f"a clearing pulse at {clear * 1e9:.3f} ns does not end before the reference starts")
        changes.setdefault(clear, []).append(("ref", 1))
        changes.setdefault(clear + REFERENCE_PERIOD / 2, []).append(("ref", 0))
    edge = start
    while edge < stop + REFERENCE_PERIOD:
        moved = edge + (shift[1] if shift is not None and edge >= shift[0] else 0.0)
        changes.setdefault(moved, []).append(("ref", 1))
        changes.setdefault(moved + REFERENCE_PERIOD / 2, []).append(("ref", 0))
        edge += REFERENCE_PERIOD
    changes.setdefault(reset_end, []).append(("reset", 0))
    changes.setdefault(divider_reset_end, []).append(("divider", 0))
    state = {"ref": 0, "reset": 1, "divider": 1}
    lines = ["0 0s 1s 1s"]
    for instant in sorted(changes):
        for name, level in changes[instant]:
            state[name] = level
        lines.append(f"{instant:.12e} {state['ref']}s {state['reset']}s {state['divider']}s")
    return "\n".join(lines) + "\n"


def read_events(path):
    """(times, levels) of one digital node from an eprint listing; unknown levels are an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no event listing")
    times, levels = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        try:
            instant = float(words[0])
        except ValueError:
            continue
        if words[1][0] not in "01":
            raise ModelError(f"{path}: level {words[1]} at {instant:.6e} s")
        times.append(instant)
        levels.append(int(words[1][0]))
    if not times:
        raise ModelError(f"{path}: no events")
    return np.array(times), np.array(levels)


def level_at(times, levels, instants):
    """Level of a digital node at each instant, from its event listing."""
    index = np.searchsorted(times, np.atleast_1d(instants), side="right") - 1
    if np.any(index < 0):
        raise ModelError("an instant before the node's first event")
    return np.asarray(levels)[index]


def rising(times, levels):
    """Times at which a node goes from 0 to 1."""
    return times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]


def read_raw(path, names):
    """Columns of a binary ngspice raw file (real transient data)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    count = points = None
    variables = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            variables.append(line.split()[1].lower())
    if count is None or points is None or len(variables) != count:
        raise ModelError(f"{path}: garbled raw header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < count * points * 8:
        raise ModelError(f"{path}: {len(body)} bytes for {points} points of {count} values")
    table = np.frombuffer(body[:count * points * 8], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value that is not finite")
    columns = {}
    for name in ["time", *names]:
        key = name.lower()
        if key not in variables:
            raise ModelError(f"{path}: no vector {name}")
        columns[name] = table[:, variables.index(key)]
    keep = np.concatenate([[True], np.diff(columns["time"]) > 0])
    return {name: column[keep] for name, column in columns.items()}
