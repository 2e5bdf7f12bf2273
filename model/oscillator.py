"""Fitted oscillator and first divider for ngspice."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().parent / "oscillator.va"
POINTS = 9
BANDS = 8
BRIDGE_DELAY = 1e-12
DIVIDER_DELAY = 1e-12
EDGE = 20e-12


class OscillatorError(Exception):
    """A fit record or tool that can't give the oscillator model."""


def compile_model(folder):
    """Compile the Verilog-A oscillator into folder once; returns the OSDI file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "oscillator.osdi"
    if target.is_file() and target.stat().st_mtime > SOURCE.stat().st_mtime:
        return target
    if shutil.which("openvaf") is None:
        raise OscillatorError("openvaf is not on the PATH")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or not target.is_file():
        raise OscillatorError(f"openvaf failed on {SOURCE}: {done.stderr.strip()[-400:]}")
    return target


def hermite_slopes(x, y):
    """Shape-preserving slopes (Fritsch and Carlson) of y over rising x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.any(np.diff(x) <= 0):
        raise OscillatorError("a curve needs two or more points on a rising control axis")
    h = np.diff(x)
    secant = np.diff(y) / h
    if len(x) == 2:
        return np.array([secant[0], secant[0]])
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    slopes[0] = secant[0]
    slopes[-1] = secant[-1]
    return slopes


def hermite(x, y, at):
    """The curve that the Verilog-A model evaluates, in numpy, for the tests and the figures."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slopes = hermite_slopes(x, y)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    result = np.empty_like(at)
    for i, value in enumerate(at):
        if value < x[0]:
            result[i] = y[0] + slopes[0] * (value - x[0])
        elif value > x[-1]:
            result[i] = y[-1] + slopes[-1] * (value - x[-1])
        else:
            k = min(max(np.searchsorted(x, value) - 1, 0), len(x) - 2)
            h = x[k + 1] - x[k]
            t = (value - x[k]) / h
            result[i] = ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h * slopes[k]
                         + (3 * t**2 - 2 * t**3) * y[k + 1] + (t**3 - t**2) * h * slopes[k + 1])
    return result


def band_curves(fit, bands=None):
    """{band: (vctrl, hertz)} on the model's shared control points, for each band of the model.

    Where bands are given, every band of the model that is not among them runs on the first
    one's curve.
    """
    try:
        table = fit["vco"]
        chosen = list(range(BANDS)) if bands is None else [int(band) for band in bands]
        raw = {band: (np.asarray(table[str(band)]["vctrl_v"], dtype=float), np.asarray(table[str(band)]["ghz"], dtype=float) * 1e9)
               for band in chosen}
    except (KeyError, TypeError, ValueError) as error:
        raise OscillatorError(f"the fit record has no usable tuning curve: {error}") from None
    low = max(curve[0][0] for curve in raw.values())
    high = min(curve[0][-1] for curve in raw.values())
    if not high > low:
        raise OscillatorError("the bands share no control range")
    for band, (control, hertz) in raw.items():
        if not np.all(np.isfinite(hertz)) or np.any(np.diff(hertz) <= 0):
            raise OscillatorError(f"band {band} does not rise with the control voltage")
    shared = np.linspace(low, high, POINTS)
    same = all(len(curve[0]) == POINTS and np.allclose(curve[0], shared) for curve in raw.values())
    resampled = {band: (shared, hertz if same else hermite(control, hertz, shared)) for band, (control, hertz) in raw.items()}
    if any(band not in range(BANDS) for band in chosen):
        raise OscillatorError(f"bands {chosen} are not all among the model's {BANDS}")
    return {band: resampled.get(band, resampled[chosen[0]]) for band in range(BANDS)}


def model_card(fit, name="oscillator_fit", bands=None, phase0=0.0, nominal=None, load_pf=None):
    """The .model line of the fitted oscillator."""
    curves = band_curves(fit, bands)
    control = curves[0][0]
    if nominal is None:
        nominal = float(np.mean([curve[1][POINTS // 2] for curve in curves.values()]))
    load = fit["varactor_pf"] if load_pf is None else load_pf
    words = [f"nominal={nominal:.10g}", f"phase0={phase0:.10g}", f"load={load * 1e-12:.6g}",
             f"threshold={fit['vdd'] / 2:.6g}"]
    words += [f"v{k}={value:.6g}" for k, value in enumerate(control)]
    for band, (_, hertz) in sorted(curves.items()):
        slopes = hermite_slopes(control, hertz)
        words += [f"f{band}{k}={value:.10g}" for k, value in enumerate(hertz)]
        words += [f"s{band}{k}={value:.8g}" for k, value in enumerate(slopes)]
    lines = [f".model {name} oscillator"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)


def subcircuit(fit, folder, bands=None, phase0=0.0, nominal=None, load_pf=None, digital=False):
    """SPICE text of `oscillator_model vctrl band0 band1 band2 clk_div dvdd vss`.

    The Verilog-A tank runs from the fit, and an XSPICE divide-by-2 gives clk_div at dvdd levels
    (or, with digital=True, as an XSPICE digital node, for a divider model that takes one). The
    tank phase, in cycles against the frame of `nominal` Hz, is the subcircuit's node `phase`.
    """
    osdi = compile_model(folder)
    card = model_card(fit, "oscillator_fit", bands, phase0, nominal, load_pf)
    output = "aclock [clk_d] [clk_div] oscillator_level" if not digital else ""
    port = "clk_div" if not digital else "clk_div"
    divided = "clk_d" if not digital else "clk_div"
    return f"""
.control
pre_osdi {osdi}
.endc

.subckt oscillator_model vctrl band0 band1 band2 {port} dvdd vss
* fitted tank, sine about vss
ntank vctrl band0 band1 band2 tank phase vss oscillator_fit
{card}

* divide-by-2 on the tank's rising zero crossings
atank [tank] [tank_d] oscillator_bridge
ahalve tank_d {divided} oscillator_halve
{output}
* Every XSPICE delay is set, because the defaults are 1 ns.
.model oscillator_bridge adc_bridge in_low=0 in_high=0 rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}
.model oscillator_halve d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay={DIVIDER_DELAY} fall_delay={DIVIDER_DELAY}
.model oscillator_level dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE} t_fall={EDGE}
.ends oscillator_model
"""
