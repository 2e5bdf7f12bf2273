"""Reference spur in lock."""

import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import edges, ngspice  # noqa: E402

REFERENCE_PERIOD = 8e-9
REFERENCE_HZ = 1 / REFERENCE_PERIOD
HARMONICS = 3

# MASH settings, the triangle's bottom (N = 27.86) and its top (F = 1.0, N = 28)
FRACTION_BITS = 24
SETTINGS = {"n27p86": 15602811, "n28": 1 << FRACTION_BITS}
CALIBRATION_DIVISION = 27.93
MASH_SKIP = 1000

# run length in reference cycles
WARM_CYCLES = 1
MEASURED_CYCLES = 24
PERIODIC_CYCLES = 3
QUIET_BEFORE = 3e-9
# a first run within 1 fC a cycle of zero is measured as it stands, about 0.1 dB from the balance
BALANCE_TOLERANCE = 1e-15
# half an input period; beyond it the detector's charge has no linear part to step along
MAX_BALANCE_STEP = 140e-12

# stimulus timing
FIRST_EDGE = 4e-9
REFERENCE_EDGE = 100e-12
FLOP_EDGE = 30e-12
LOGIC_EDGE = 50e-12
FDIV_HIGH_PERIODS = 2
MAX_STEP = 200e-12

# pulse run for the up and down currents, widths in s
PULSE_WIDTH = 1.5e-9
TEST_CODE = 8

# oscillator runs
OSCILLATOR_STEP = REFERENCE_PERIOD / 27.86 / 50
OSCILLATOR_STOP = 3.4e-9
OSCILLATOR_SETTLE = 0.8e-9
BANDS = 8
BAND_STEP = 0.016
KVCO_GUESS = 165e6
KVCO_SPAN = 0.1
CMIM_F_PER_UM2 = 1.5e-15

# 100 pF on the pump's output for the current run, last in the deck so that every other device
# draws the same mismatch as in the ripple runs
HOLD = "xhold filter_in 0 cap_cmim w=258u l=258u"

PROBES = ("v(vctrl)", "i(vsense)", "v(fdiv)", "v(strobe)", "v(xpfd.clkr)")


class SpurError(Exception):
    """A waveform or run from which no spur can be measured."""


# measurement

def _window(time, value, start, length):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise SpurError(f"{time.size} times for {value.size} values")
    if time.size < 16:
        raise SpurError(f"{time.size} points are too few for a spectrum")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("a time or value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time does not increase")
    if not (length > 0 and np.isfinite(start)):
        raise SpurError(f"window of {length} s from {start} s")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform ({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return grid, np.interp(grid, time, value)


def tone_phasor(time, value, frequency, start, cycles):
    """Complex amplitude of the component at frequency over a whole number of its periods from start.

    The chord through the window's end values is taken away first, so a slow drift of the
    control voltage does not leak into the tone.
    """
    if not (frequency > 0 and math.isfinite(frequency)):
        raise SpurError(f"tone frequency {frequency}")
    if int(cycles) != cycles or cycles < 1:
        raise SpurError(f"{cycles} cycles is not a whole number of periods")
    length = cycles / frequency
    grid, sampled = _window(time, value, start, length)
    widest = np.max(np.diff(grid))
    if widest > 0.25 / frequency:
        raise SpurError(f"a {widest * 1e12:.0f} ps gap in the waveform, too coarse for {frequency / 1e6:.1f} MHz")
    chord = sampled[0] + (sampled[-1] - sampled[0]) * (grid - start) / length
    product = (sampled - chord) * np.exp(-2j * np.pi * frequency * (grid - start))
    integral = np.sum((product[1:] + product[:-1]) * np.diff(grid)) / 2
    return complex(2 * integral / length)


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the component at frequency over a whole number of its periods from start."""
    return abs(tone_phasor(time, value, frequency, start, cycles))


def harmonic_phasors(time, value, fundamental, start, cycles, count=HARMONICS):
    """Complex tone amplitudes at the fundamental and its harmonics 2 to count."""
    return np.array([tone_phasor(time, value, k * fundamental, start, k * cycles) for k in range(1, count + 1)])


def harmonic_amplitudes(time, value, fundamental, start, cycles, count=HARMONICS):
    """Tone amplitudes at the fundamental and its harmonics 2 to count."""
    return list(np.abs(harmonic_phasors(time, value, fundamental, start, cycles, count)))


def balance_step(offset, charge, slope):
    """Offset of zero net charge, one linear step from a run at offset that gave charge a cycle.

    slope is the net charge a cycle per second of divider lag, in A, and must be positive,
    because a later divider edge gives a longer up pulse.
    """
    for name, number in (("offset", offset), ("charge", charge), ("slope", slope)):
        if not math.isfinite(number):
            raise SpurError(f"the balance step's {name} is {number}")
    if not slope > 0:
        raise SpurError(f"a charge slope of {slope * 1e6:.1f} uA does not rise with the divider's lag")
    step = -charge / slope
    if abs(step) > MAX_BALANCE_STEP:
        raise SpurError(f"a balance step of {step * 1e12:.1f} ps from {offset * 1e12:.1f} ps lies outside the detector's linear range")
    return offset + step


def fm_spur_dbc(kvco_hz_per_v, amplitude_v, frequency_hz):
    """First FM sideband against the carrier, narrow band: 20 log10(Kvco A / (2 f))."""
    for name, number in (("Kvco", kvco_hz_per_v), ("amplitude", amplitude_v), ("frequency", frequency_hz)):
        if not (math.isfinite(number) and number > 0):
            raise SpurError(f"{name} must be positive and finite, not {number}")
    index = kvco_hz_per_v * amplitude_v / frequency_hz
    if index > 0.5:
        raise SpurError(f"FM index {index:.3f} is beyond the narrow-band formula")
    return 20 * math.log10(index / 2)


def output_spurs(kvco_tank_hz_per_v, amplitudes, fundamental=REFERENCE_HZ):
    """{harmonic: dBc} at clk_out, which is the tank divided by 2, so its FM index is half the tank's."""
    return {k: fm_spur_dbc(kvco_tank_hz_per_v / 2, amplitude, k * fundamental) for k, amplitude in enumerate(amplitudes, start=1)}


def worst_spur(spurs):
    """(name, dBc) of the highest spur in a {name: dBc} map."""
    if not spurs:
        raise SpurError("no spur to choose from")
    for name, level in spurs.items():
        if not math.isfinite(level):
            raise SpurError(f"spur {name} is not finite")
    name = max(spurs, key=spurs.get)
    return name, spurs[name]


def cycle_charges(time, current, starts, period):
    """Charge of current over each period from the given starts."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    starts = np.asarray(starts, dtype=float)
    if np.any(starts < time[0]) or np.any(starts + period > time[-1] * (1 + 1e-12)):
        raise SpurError("a charge window lies outside the waveform")
    return np.interp(starts + period, time, integral) - np.interp(starts, time, integral)


def mismatch_pct(up_a, down_a):
    """Up minus down over their mean, in percent."""
    if not (up_a > 0 and down_a > 0):
        raise SpurError(f"pump currents up {up_a} A and down {down_a} A are not both positive")
    return 100 * (up_a - down_a) / ((up_a + down_a) / 2)


# modulator

def default_trim(path=ngspice.ROOT / "rtl" / "tonal_sweep_logic.sv"):
    """The DAC gain trim that the logic takes from reset, from its DEFAULT_QNC."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpurError(f"no logic source to read the default trim from: {error}") from None
    found = re.search(r"DEFAULT_QNC\s*=\s*\{[^}]*?5'd(\d+)\s*\}", text)
    if not found or not 0 <= int(found[1]) < 32:
        raise SpurError(f"{path} gives no 5-bit default trim in DEFAULT_QNC")
    return int(found[1])


def mash(fraction, cycles, trim, skip=MASH_SKIP, cancel=True):
    """Moduli and DAC codes after each fdiv edge, as the logic's MASH 1-1 gives them from reset.

    Returns (m, code) with one entry per edge after the first skip edges: m[k] is the modulus
    written at edge k and code[k] the signed DAC code written there.
    """
    low, high, mask = 15602811, 1 << FRACTION_BITS, (1 << FRACTION_BITS) - 1
    fraction = min(max(int(fraction), low), high)
    gain = 112 + trim

    # reset state, three undithered steps after zero residues
    first = [fraction]
    first.append((first[0] & mask) + fraction)
    first.append((first[1] & mask) + fraction)
    second = (first[0] & mask) + (first[1] & mask)
    lfsr = 0x5A3C71
    residue1, residue2 = first[2] & mask, second & mask
    carry1_last, carry2_last = first[2] >> FRACTION_BITS & 1, second >> FRACTION_BITS & 1
    coarse_held = (((first[0] & mask) * gain) & 0xFFFFFFFF) >> 27
    coarse_last = 0
    m_early = 13 + (first[1] >> FRACTION_BITS & 1) + carry2_last
    m = 13 + (first[0] >> FRACTION_BITS & 1)

    moduli, codes = [], []
    for k in range(skip + cycles):
        dither1 = lfsr & 1
        dither2 = (lfsr >> 12) & 1
        sum1 = residue1 + fraction - dither1
        carry1 = (sum1 >> FRACTION_BITS) & 1
        sum2 = residue2 + residue1 + dither2
        carry2 = (sum2 >> FRACTION_BITS) & 1
        step = carry1_last + carry2 - carry2_last
        coarse = ((residue2 * gain) & 0xFFFFFFFF) >> 27
        code = coarse_last - coarse_held

        m, m_early = m_early, 13 + step
        lfsr = ((lfsr << 1) & 0x7FFFFF) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
        residue1 = sum1 & mask
        residue2 = sum2 & mask
        carry1_last, carry2_last = carry1, carry2
        coarse_last, coarse_held = coarse_held, coarse
        if k >= skip:
            moduli.append(m)
            codes.append(code if cancel else 0)
    return np.array(moduli), np.array(codes)


def edge_plan(fraction, cycles, trim):
    """Per reference cycle: the divider's phase against the reference in s, its DAC code and the input period.

    The interval that ends at edge j+1 has the modulus written at edge j-1 and the code written at
    edge j, so the phase at edge j+1 is the running sum of (modulus - mean) input periods, anchored
    to the codes, which carry it to within one LSB.
    """
    mean_modulus = 13 + fraction / (1 << FRACTION_BITS)
    period = REFERENCE_PERIOD / mean_modulus
    moduli, codes = mash(fraction, cycles + 2, trim)
    steps = (moduli[:-2] - mean_modulus) * period
    phase = np.cumsum(steps)
    latched = codes[1:-1]
    lsb = period / 16 / ((112 + trim) / 128)
    phase -= np.mean(phase - latched * lsb)
    if np.max(np.abs(phase - latched * lsb)) > 1.5 * lsb:
        raise SpurError("the MASH's phase and its DAC codes are out of step")
    return phase, latched, period


# stimulus

def _pwl(points):
    text = " ".join(f"{instant:.6e} {level}" for instant, level in points)
    return f"pwl(0 0 {text})"


def _square(rises, widths, edge, level="{vdd}"):
    points = []
    for rise, width in zip(rises, widths):
        points += [(rise, "0"), (rise + edge, level), (rise + width, level), (rise + width + edge, "0")]
    return _pwl(points)


def _levels(changes, values, edge, level="{vdd}"):
    """PWL of a logic line that holds values[0] (0 or 1) from the start and takes values[k] at changes[k]."""
    last = values[0]
    points = [(0.0, level if last else "0")]
    for instant, value in zip(changes[1:], values[1:]):
        if value != last:
            points += [(instant, level if last else "0"), (instant + edge, level if value else "0")]
            last = value
    return "pwl(" + " ".join(f"{instant:.6e} {value}" for instant, value in points) + ")"


def stimulus(phase, codes, period, offset):
    """Reference, divider flop outputs and logic code lines for one run."""
    count = len(phase)
    reference = FIRST_EDGE + REFERENCE_PERIOD * np.arange(count + 1)
    divider = reference[:count] + offset + phase
    if np.any(np.diff(divider) < 4 * period):
        raise SpurError("divider edges closer than four input periods")
    lines = {}
    lines["ref"] = _square(reference - REFERENCE_EDGE / 2, [REFERENCE_PERIOD / 2] * (count + 1), REFERENCE_EDGE)
    # TSPC flop outputs: fdiv_b low for two input periods, strobe_q high for the period before the edge
    points = []
    for edge in divider:
        points += [(edge - FLOP_EDGE / 2, "{vdd}"), (edge + FLOP_EDGE / 2, "0"),
                   (edge + FDIV_HIGH_PERIODS * period - FLOP_EDGE / 2, "0"), (edge + FDIV_HIGH_PERIODS * period + FLOP_EDGE / 2, "{vdd}")]
    lines["fdiv_b"] = "pwl(0 {vdd} " + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"
    lines["strobe_q"] = _square(divider - period - FLOP_EDGE / 2, [period] * count, FLOP_EDGE)
    # code for the interval that ends at divider edge j, written after edge j-1
    # edges centred on the routed logic's pin time
    changes = np.concatenate([[FIRST_EDGE - REFERENCE_PERIOD + offset], divider[:-1]]) + edges.DAC_PIN_TIME - LOGIC_EDGE / 2
    word = np.array([edges.dac_word(code) for code in codes], dtype=int)
    for bit in range(edges.DAC_BITS):
        lines[f"dac{bit}"] = _levels(changes, (word >> bit) & 1, LOGIC_EDGE)
    return lines, reference, divider


def pulse_stimulus(width=PULSE_WIDTH, code=TEST_CODE):
    """(divider lateness, DAC code) of each cycle and the edges: aligned, an up pulse, a down pulse,
    aligned, then a positive and a negative code with aligned edges."""
    rows = [(0.0, 0), (width, 0), (-width, 0), (0.0, 0), (0.0, code), (0.0, -code)]
    reference = FIRST_EDGE + REFERENCE_PERIOD * np.arange(len(rows) + 1)
    divider = reference[:len(rows)] + np.array([late for late, _ in rows])
    return rows, reference, divider


# decks

def ripple_deck(lines, load_pf, preset_v, stop, name, probes=PROBES, hold=False):
    """Bias, detector, pump and filter with the divider's output stages, the logic's code lines and the VCO load."""
    side = math.sqrt(load_pf * 1e-12 / CMIM_F_PER_UM2)
    sources = "\n".join(f"v{key} {key}_source 0 {text}" for key, text in lines.items() if key.startswith("dac"))
    resistors = "\n".join(f"r{key} {key}_source {key} 500" for key in lines if key.startswith("dac"))
    return f"""
.include circuits/wires.spice

* supplies
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}

* bias block, enabled, its oscillator and divider outputs into those blocks' reference transistors
xbias dvdd ib_cp ib_vco ib_div vmid avdd 0 bias
xvcoload ib_vco ib_vco 0 0 npn13G2 Nx=1 selft=0
xdivload ib_div ib_div 0 0 npn13G2 Nx=1 selft=0

* reference, 50 ohm source with 100 ps edges, bond pad and route
vref ref_source 0 {lines['ref']}
rref ref_source ref_in 50
cpad ref_in 0 300f

* divider output stages, copies of the MMD's fdiv inverter and strobe buffer, driven from its flop outputs
vfdiv_b fdiv_b 0 {lines['fdiv_b']}
xf2p fdiv fdiv_b dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2
xf2n fdiv fdiv_b 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
vstrobe_q strobe_q 0 {lines['strobe_q']}
xsd1p strobe_qb strobe_q dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xsd1n strobe_qb strobe_q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsd2p strobe strobe_qb dvdd dvdd sg13_lv_pmos w=8u l=0.13u ng=4
xsd2n strobe strobe_qb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
* logic input on fdiv, estimated
cfdiv fdiv 0 5f
cstrobe_qb strobe_qb 0 1f

* DAC code from the logic, 50 ps edges through 500 ohm, at the routed logic's time after each fdiv edge
{sources}
{resistors}
vcal cal 0 0

* detector, pump and filter
xpfd ref_in fdiv up upb dn dnb outside dvdd 0 pfd logic_route={{wire_reference}}
cout outside 0 5f
xcp up upb dn dnb dac0 dac1 dac2 dac3 dac4 dac5 strobe cal vcp ib_cp vmid avdd dvdd 0 charge_pump
vsense vcp filter_in 0
xlf filter_in vctrl 0 loop_filter

* VCO control load, its varactors' measured capacitance at the lock point with the route to them
xvaractor vctrl 0 cap_cmim w={side:.3f}u l={side:.3f}u

* routes between the blocks
{ngspice.route_loads("ref_in", "fdiv", "strobe", "outside", "up", "upb", "dn", "dnb", "dac0", "dac1", "dac2", "dac3", "dac4", "dac5", "vcp", "ib_cp", "ib_vco", "ib_div", "vmid")}
{HOLD if hold else ""}

* preset filter at the lock point, detector idle
.ic v(xlf.zero)={preset_v:.6f} v(filter_in)={preset_v:.6f} v(vctrl)={preset_v:.6f}
.ic v(xpfd.qbu)={{vdd}} v(xpfd.qbd)={{vdd}}
.options method=trap rshunt=1e10 klu reltol=2e-3 vntol=1e-5
.control
save {' '.join(probes)}
tran 20p {stop:.6e} 0 {MAX_STEP:.3e}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(probes)}
quit
.endc
"""


def oscillator_deck(points, load_at=None):
    """Tank, first divider and converter at each (band, control) point, with the loop's time step."""
    runs = []
    for index, (band, control) in enumerate(points):
        bits = [(band >> bit) & 1 for bit in range(3)]
        runs.append(f"""alterparam control = {control:.6f}
alterparam bit0 = {bits[0]}
alterparam bit1 = {bits[1]}
alterparam bit2 = {bits[2]}
reset
tran {OSCILLATOR_STEP:.6e} {OSCILLATOR_STOP:.6e} 0 {OSCILLATOR_STEP:.6e}
meas tran first when v(tank_p)=v(tank_n) rise=1 td={OSCILLATOR_SETTLE:.3e}
meas tran count_end when v(tank_p)=v(tank_n) rise=8 td={OSCILLATOR_SETTLE:.3e}
let point{index}_ghz = 7/(count_end - first)/1e9
let point{index}_vmid = v(vmid)[length(v(vmid)) - 1]
print point{index}_ghz point{index}_vmid
destroy all
""")
    if load_at is not None:
        band, control = load_at
        bits = [(band >> bit) & 1 for bit in range(3)]
        runs.append(f"""alterparam control = {control:.6f}
alterparam bit0 = {bits[0]}
alterparam bit1 = {bits[1]}
alterparam bit2 = {bits[2]}
reset
ac lin 1 10meg 10meg
let load_pf = abs(imag(i(vcontrol)))/(2*pi*10e6)*1e12
print load_pf
destroy all
""")
    return f""".include circuits/wires.spice
.param control=1.25 bit0=0 bit1=0 bit2=0

* supplies, control and band code
vavdd avdd 0 {{avdd}}
vdvdd dvdd 0 {{vdd}}
venable enable 0 {{vdd}}
vcontrol vctrl 0 {{control}} ac 1
vb0 band0 0 {{vdd*bit0}}
vb1 band1 0 {{vdd*bit1}}
vb2 band2 0 {{vdd*bit2}}

* bias block, tank, first divider and converter with its loads
xbias enable ib_cp ib_vco ib_div vmid avdd 0 bias
xcoil tank_p tank_n avdd coil_pi
xvco tank_p tank_n vctrl band0 band1 band2 ib_vco avdd dvdd 0 vco
xdiv2 tank_p tank_n div_p div_n ib_div avdd 0 div2_cml
xconv div_p div_n clk_div dvdd 0 cml2cmos
cload clk_div 0 15f
* pump's bias load
xcpload ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=1u

* routes between the blocks, the control line's counted in the measured control load
{ngspice.route_loads("tank_p", "tank_n", "div_p", "div_n", "clk_div", "vctrl", "ib_cp", "ib_vco", "ib_div", "vmid")}

* start-up kick, 40 mV across the tank
.ic v(tank_p)={{avdd+0.02}} v(tank_n)={{avdd-0.02}}
.options method=trap
.control
{"".join(runs)}quit
.endc
"""


def _printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
    if not found:
        raise SpurError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise SpurError(f"{name} is not a number")
    return value


# runs

class Bench:
    """One corner and mismatch sample: oscillator gain, pump currents, then each MASH setting in lock."""

    def __init__(self, context, cycles=MEASURED_CYCLES, settings=tuple(SETTINGS)):
        self.context = context
        self.cycles = cycles
        self.settings = settings
        self.serial = 0
        self.trim = default_trim()

    def oscillator(self, points, load_at=None):
        self.serial += 1
        name = f"oscillator{self.serial}"
        text, _ = self.context.run(name, "VCO points", oscillator_deck(points, load_at), minutes=20)
        found = [(_printed(text, f"point{k}_ghz"), _printed(text, f"point{k}_vmid")) for k in range(len(points))]
        for (band, control), (ghz, _) in zip(points, found):
            if not 2.5 < ghz < 4.5:
                raise SpurError(f"the VCO runs at {ghz} GHz in band {band} at {control:.3f} V")
        load = _printed(text, "load_pf") if load_at is not None else None
        return found, load

    def lock(self):
        """Band nearest the spread's middle at vmid, as the band search picks it, and each setting's lock voltage and gain."""
        middle = CALIBRATION_DIVISION * REFERENCE_HZ / 1e9
        half = self.context.avdd / 2
        (first, vmid), = self.oscillator([(4, half)])[0]
        measured = {4: first + (vmid - half) * KVCO_GUESS / 1e9}
        print(f"spur: band 4 runs at {measured[4]:.4f} GHz at vmid {vmid:.4f} V")
        band = int(np.clip(round(4 + math.log(measured[4] / middle) / math.log(1 + BAND_STEP)), 0, BANDS - 1))
        while band not in measured:
            (measured[band], _), = self.oscillator([(band, vmid)])[0]
            print(f"spur: band {band} runs at {measured[band]:.4f} GHz at vmid")
            nearest = min(measured, key=lambda b: abs(measured[b] - middle))
            step = 1 if measured[nearest] > middle else -1
            far = abs(measured[nearest] / middle - 1) > BAND_STEP / 2
            band = nearest + step if far and 0 <= nearest + step < BANDS else nearest
        guess = vmid + (middle - measured[band]) * 1e9 / KVCO_GUESS
        guess = float(np.clip(guess, 0.5, self.context.avdd - 0.5))
        controls = [guess - KVCO_SPAN, guess + KVCO_SPAN]
        found, load = self.oscillator([(band, control) for control in controls], load_at=(band, guess))
        curve = sorted([(vmid, measured[band])] + [(control, ghz) for control, (ghz, _) in zip(controls, found)])
        volts, ghz = np.array(curve).T
        fit = np.polyfit(volts, ghz, 2)
        locks = {}
        for setting, fraction in SETTINGS.items():
            target = 2 * (13 + fraction / (1 << FRACTION_BITS)) * REFERENCE_HZ / 1e9
            roots = [root.real for root in np.roots(fit - np.array([0, 0, target]))
                     if abs(root.imag) < 1e-9 and 0.3 < root.real < self.context.avdd - 0.3]
            if not roots:
                raise SpurError(f"band {band} does not reach {target:.4f} GHz")
            control = min(roots, key=lambda root: abs(root - guess))
            if abs(control - guess) > 2 * KVCO_SPAN:
                raise SpurError(f"lock at {control:.3f} V lies too far from the measured points near {guess:.3f} V")
            gain = float(np.polyval(np.polyder(fit), control)) * 1e9
            if not gain > 0:
                raise SpurError(f"VCO gain {gain / 1e6:.1f} MHz/V at {control:.3f} V")
            locks[setting] = (float(control), gain)
            print(f"spur: {setting} locks in band {band} at {control:.4f} V, Kvco {gain / 1e6:.1f} MHz/V at the tank")
        if not 0.05 < load < 5:
            raise SpurError(f"VCO control load {load} pF")
        print(f"spur: VCO load on vctrl {load:.3f} pF")
        return band, vmid, locks, load

    def ripple(self, name, lines, load_pf, preset_v, stop, hold=False):
        deck = ripple_deck(lines, load_pf, preset_v, stop, name, hold=hold)
        _, seconds = self.context.run(name, f"detector, pump and filter, {name}", deck, minutes=30)
        wave = edges.read_waveform(self.context.folder / f"{name}.txt", list(PROBES))
        return wave, seconds

    def pump_currents(self, lock_v, load_pf):
        """Up and down current, charge at zero phase and DAC gains of this sample's pump at the lock point."""
        rows, reference, divider = pulse_stimulus()
        period = REFERENCE_PERIOD / (13 + SETTINGS["n27p86"] / (1 << FRACTION_BITS))
        codes = np.array([code for _, code in rows])
        lines, _, _ = stimulus(divider - reference[:len(rows)], codes, period, 0.0)
        stop = reference[len(rows)] - QUIET_BEFORE + 0.1e-9
        wave, _ = self.ripple("pulses", lines, load_pf, lock_v, stop, hold=True)
        charge = cycle_charges(wave["time"], wave["i(vsense)"], reference[:len(rows)] - QUIET_BEFORE, REFERENCE_PERIOD)
        return pulse_currents(rows, charge, period)

    def window_run(self, name, phase, codes, period, offset, count, lock_v, load_pf):
        """One ripple run; returns its net charge a cycle and tones over count cycles, the waveform and CPU."""
        lines, reference, _ = stimulus(phase[:WARM_CYCLES + count], codes[:WARM_CYCLES + count], period, offset)
        stop = reference[WARM_CYCLES + count] - QUIET_BEFORE + 0.1e-9
        wave, seconds = self.ripple(name, lines, load_pf, lock_v, stop)
        start = reference[WARM_CYCLES] - QUIET_BEFORE
        charge = net_charge(wave, reference, WARM_CYCLES, count)
        tones = harmonic_phasors(wave["time"], wave["v(vctrl)"], REFERENCE_HZ, start, count)
        print(f"spur: {name} at {offset * 1e12:.1f} ps gives {charge * 1e15:+.3f} fC a cycle over {count} cycles")
        return charge, tones, wave, seconds

    def run_setting(self, setting, lock_v, kvco, load_pf, pump):
        """A first run at the offset the pulse run predicts, one linear step to zero net charge, and the measured run there.

        Both runs cover the same cycles, because the net charge of a few cycles does not follow
        that of the whole window at N = 27.86. A first run within BALANCE_TOLERANCE of zero is the
        measured run. Returns {harmonic: dBc} and the figures; the measured run's own net charge
        is printed, so a step that missed the balance is seen.
        """
        cycles = PERIODIC_CYCLES if setting == "n28" else self.cycles
        phase, codes, period = edge_plan(SETTINGS[setting], WARM_CYCLES + cycles, self.trim)
        predicted = predicted_offset(phase, codes, period, pump)
        first_charge, phasors, wave, first_seconds = self.window_run(f"{setting}-first", phase, codes, period, predicted,
                                                                     cycles, lock_v, load_pf)

        # step to zero charge with the pump's gain on either side of the measured cycles
        offset, residual, seconds = predicted, first_charge, 0.0
        slope = model_slope(phase[WARM_CYCLES:], pump, predicted)
        if abs(first_charge) > BALANCE_TOLERANCE:
            offset = balance_step(predicted, first_charge, slope)
            residual, phasors, wave, seconds = self.window_run(f"{setting}-measure", phase, codes, period, offset, cycles,
                                                               lock_v, load_pf)

        amplitudes = np.abs(phasors)
        spurs = output_spurs(kvco, amplitudes)
        start = FIRST_EDGE + WARM_CYCLES * REFERENCE_PERIOD - QUIET_BEFORE
        window = (wave["time"] >= start) & (wave["time"] <= start + cycles * REFERENCE_PERIOD)
        ripple_pp = float(np.ptp(wave["v(vctrl)"][window]))
        lag = strobe_lag(wave, start, self.context.vdd)
        print(f"spur: {setting} stepped {(offset - predicted) * 1e12:+.1f} ps with {slope * 1e6:.0f} uA of pump gain, "
              f"measured at {offset * 1e12:.1f} ps with {residual * 1e15:+.2f} fC a cycle left")
        print(f"spur: {setting} vctrl {ripple_pp * 1e3:.2f} mV peak to peak, strobe falls {lag * 1e12:.0f} ps after fdiv")
        for k, amplitude in enumerate(amplitudes, start=1):
            print(f"spur: {setting} harmonic {k}: {amplitude * 1e6:.2f} uV on vctrl, {spurs[k]:.2f} dBc at clk_out")
        figures = {
            f"{setting}_first_offset_ps": predicted * 1e12,
            f"{setting}_first_charge_fc": first_charge * 1e15,
            f"{setting}_offset_ps": offset * 1e12,
            f"{setting}_residual_charge_fc": residual * 1e15,
            f"{setting}_balance_slope_ua": slope * 1e6,
            f"{setting}_ripple_pp_mv": ripple_pp * 1e3,
            f"{setting}_ripple_ref_uv": amplitudes[0] * 1e6,
            f"{setting}_strobe_lag_ps": lag * 1e12,
            f"{setting}_cycles": cycles,
            f"{setting}_first_cpu_s": first_seconds,
            f"{setting}_measure_cpu_s": seconds,
        }
        return spurs, figures

    def measure(self):
        print(f"spur: MASH and DAC code with the logic's default trim {self.trim}")
        band, vmid, locks, load = self.lock()
        figures = {"band": band, "vmid_v": vmid, "vco_load_pf": load, "trim": self.trim}
        middle = float(np.mean([control for control, _ in locks.values()]))
        pump = self.pump_currents(middle, load)
        up, down, zero_charge, positive, negative = pump
        figures |= {"icp_up_ua": up * 1e6, "icp_down_ua": down * 1e6, "zero_phase_charge_fc": zero_charge * 1e15,
                    "updown_mismatch_pct": mismatch_pct(up, down), "dac_gain_positive": positive, "dac_gain_negative": negative}
        print(f"spur: pump up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA, mismatch {figures['updown_mismatch_pct']:+.2f}%, "
              f"{zero_charge * 1e15:+.2f} fC at zero phase, DAC gain {positive:.3f} for code +{TEST_CODE} and "
              f"{negative:.3f} for -{TEST_CODE}")
        spurs = {}
        for setting in self.settings:
            control, kvco = locks[setting]
            figures |= {f"{setting}_lock_v": control, f"{setting}_kvco_mhz_per_v": kvco / 1e6}
            found, more = self.run_setting(setting, control, kvco, load, pump)
            figures |= more
            for harmonic, level in found.items():
                spurs[f"{setting} harmonic {harmonic}"] = level
                figures[f"{setting}_h{harmonic}_dbc"] = level
        name, level = worst_spur(spurs)
        print(f"spur: worst spur {level:.2f} dBc, {name}")
        figures["spur_dbc"] = level
        return figures


def net_charge(wave, reference, first, count):
    """Mean charge a cycle into the filter, each cycle from a quiet point before its reference edge."""
    starts = reference[first:first + count] - QUIET_BEFORE
    return float(np.mean(cycle_charges(wave["time"], wave["i(vsense)"], starts, REFERENCE_PERIOD)))


def pulse_currents(rows, charge, period):
    """Up and down currents, the charge at zero phase and the DAC gain of each sign, from the pulse run.

    rows holds (divider lateness, DAC code) of each cycle as pulse_stimulus gives them. The second
    aligned cycle gives the charge at zero phase, the detector's reset pulse, which is taken out of
    the pulses and codes. A gain is the DAC's charge over the code times Icp/16 for one input period.
    """
    charge = np.asarray(charge, dtype=float)
    late = np.array([row[0] for row in rows], dtype=float)
    codes = np.array([row[1] for row in rows], dtype=float)
    if (charge.shape != late.shape or late.size != 6 or np.any(late[[0, 3, 4, 5]] != 0) or not late[1] > 0 > late[2]
            or np.any(codes[:4] != 0) or not codes[4] > 0 > codes[5]):
        raise SpurError(f"pulse rows {rows} do not match the pulse run")
    if not (np.all(np.isfinite(charge)) and period > 0):
        raise SpurError("a pulse charge or period that is not finite")
    zero = charge[3]
    up = (charge[1] - zero) / late[1]
    down = (charge[2] - zero) / late[2]
    lsb = (up + down) / 2 * period / 16
    positive = (zero - charge[4]) / (codes[4] * lsb)
    negative = (zero - charge[5]) / (codes[5] * lsb)
    return float(up), float(down), float(zero), float(positive), float(negative)


def model_charge(phase, codes, period, pump, offset):
    """Net charge a cycle over the sequence at offset, from the pulse run's currents, zero-phase charge and DAC gains."""
    up, down, zero_charge, positive, negative = pump
    codes = np.asarray(codes, dtype=float)
    late = np.asarray(phase, dtype=float) + offset
    if codes.size == 0 or codes.shape != late.shape:
        raise SpurError(f"{late.size} phases for {codes.size} codes")
    lsb = (up + down) / 2 * period / 16
    cancelled = lsb * np.mean(positive * np.maximum(codes, 0) + negative * np.minimum(codes, 0))
    return float(zero_charge + np.mean(up * np.maximum(late, 0) + down * np.minimum(late, 0)) - cancelled)


def model_slope(phase, pump, offset):
    """Net charge a cycle per second of divider lag at offset: the up current where the divider is late, else the down."""
    up, down = pump[:2]
    late = np.asarray(phase, dtype=float) + offset
    return float(np.mean(np.where(late > 0, up, down)))


def predicted_offset(phase, codes, period, pump):
    """Offset at which the pulse run's currents, zero-phase charge and DAC gains balance over the sequence."""
    low, high = -2 * period, 2 * period
    if model_charge(phase, codes, period, pump, low) > 0 or model_charge(phase, codes, period, pump, high) < 0:
        raise SpurError("no offset within two input periods balances the pump")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if model_charge(phase, codes, period, pump, middle) < 0 else (low, middle)
    return (low + high) / 2


def strobe_lag(wave, start, vdd):
    """Strobe's falling edge after the divider's rising edge, at the pump's pins."""
    rises = edges.rising_edges(wave["time"], wave["v(fdiv)"], vdd / 2)
    falls = edges.rising_edges(wave["time"], -wave["v(strobe)"], -vdd / 2)
    rises = rises[rises > start]
    if len(rises) == 0:
        raise SpurError("no divider edge in the measured window")
    after = falls[falls > rises[0] - 200e-12]
    if len(after) == 0:
        raise SpurError("no strobe edge after the divider's edge")
    return float(after[0] - rises[0])


# mismatch by hand

def seeded_header(corner, seed, folder):
    """The corner's model header with the kit's mismatch sections and a fixed seed, as signoff writes it for a sample."""
    source = ngspice.ROOT / "benches" / "corners" / f"{corner}.spice"
    lines = []
    for line in source.read_text().split("\n"):
        found = re.match(r"(?i)^\.lib\s+(corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib)\s+(\w+)\s*$", line)
        lines.append(f".lib {found[1]} {found[2]}_mismatch" if found else line)
    lines.append(f".option seed={seed}")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--seed", type=int, help="mismatch sample for a hand run (signoff sets its own)")
    parser.add_argument("--cycles", type=int, default=MEASURED_CYCLES, help="measured reference cycles")
    parser.add_argument("--settings", default=",".join(SETTINGS), help="MASH settings to run")
    parser.add_argument("--folder", help="run folder for a hand run")
    parser.add_argument("--circuits", help="folder of the cells' subcircuits for a hand run, circuits/ unless given")
    args = parser.parse_args()
    began = time.time()
    folder = args.folder or ngspice.ROOT / "build" / "runs" / "spur" / f"{args.corner}-{args.seed or 0}"
    context = ngspice.Context(args.corner, folder, args.circuits)
    if not context.signed and args.seed:
        context.header = seeded_header(context.corner, args.seed, context.folder)
    settings = [name for name in args.settings.split(",") if name]
    unknown = [name for name in settings if name not in SETTINGS]
    if unknown or not settings:
        raise SpurError(f"unknown settings {unknown}; choose from {', '.join(SETTINGS)}")
    seed = os.environ.get("SIGNOFF_SEED") or args.seed or "none"
    print(f"spur: corner {context.corner}, mismatch sample {seed}, avdd {context.avdd} V, vdd {context.vdd} V")
    figures = Bench(context, args.cycles, settings).measure()
    for name, seconds in context.runs:
        print(f"spur: run {name} took {seconds:.1f} s of CPU")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    figures["wall_s"] = time.time() - began
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, edges.MeasureError, SpurError, OSError, ValueError) as error:
        print(f"spur: failed: {error}", file=sys.stderr)
        sys.exit(1)
