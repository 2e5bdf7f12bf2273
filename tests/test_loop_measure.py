"""Known answers for the loop bench's measurement of its runs."""

import re

import numpy as np
import pytest

from benches import edges, loop
from model import oscillator

PERIOD = loop.REFERENCE_PERIOD
INPUT_PERIOD = loop.INPUT_PERIOD
STEP = 5e-12
VDD = 1.2
AVDD = 2.5


def mash_run(fraction, cycles, gain=loop.DAC_GAIN):
    """Moduli and DAC codes of a plain MASH 1-1 from reset, as the logic makes them."""
    first = second = 0.0
    carry_before = 0
    coarse_before = 0
    moduli, codes = [], []
    for _ in range(cycles):
        first += fraction
        carry_one = int(first >= 1)
        first -= carry_one
        second += first
        carry_two = int(second >= 1)
        second -= carry_two
        moduli.append(13 + carry_one + carry_two - carry_before)
        coarse = int(np.floor(16 * gain * second))
        codes.append(coarse_before - coarse)
        carry_before, coarse_before = carry_two, coarse
    return np.array(moduli), np.array(codes)


def pulses(rising, high, end):
    """Breakpoints of a 0 to VDD pulse train with 40 ps ramps, up to end."""
    times, values = [0.0], [0.0]
    for edge in rising[rising + 20e-12 < end]:
        times += [edge - 20e-12, edge + 20e-12, edge + high - 20e-12, edge + high + 20e-12]
        values += [0.0, VDD, VDD, 0.0]
    times.append(max(end, times[-1] + 1e-12))
    values.append(0.0)
    return np.array(times), np.array(values)


def steps_at(changes, levels, time):
    """A level held from each change time to the next, 0 before the first."""
    index = np.searchsorted(changes, time, side="right") - 1
    return np.where(index >= 0, np.asarray(levels)[np.clip(index, 0, None)], 0)


def loop_wave(residual, fraction=0.93, shift=0, extra_clock=None, currents=(-7.2e-3, -1.0e-3), vctrl=None):
    """Synthetic run: a divider on a steady clock, the reference moved so that each divider edge
    lies residual[k] late after the MASH's phase, and the logic's modulus and code bits.

    shift moves the modulus bits that many divider edges out of step.
    """
    cycles = len(residual)
    moduli, codes = mash_run(fraction, cycles + 4)
    begin = 10e-9
    clock_edges = begin + INPUT_PERIOD * np.arange(int(moduli.sum()) + 40)
    divided = clock_edges[np.concatenate([[0], np.cumsum(moduli)])][: cycles + 3]
    commanded = np.concatenate([[0.0], np.cumsum(moduli - loop.MEAN_MODULUS)])[: cycles + 3] * INPUT_PERIOD
    reference = begin + PERIOD * np.arange(cycles) - residual
    assert np.allclose((divided[:cycles] - reference - commanded[:cycles]) * 1e12, residual * 1e12, rtol=0, atol=1e-3)
    end = divided[cycles - 1] + 0.6 * PERIOD
    time = np.arange(0, end, STEP)
    wave = {"time": time}
    wave["ref"] = np.interp(time, *pulses(reference, PERIOD / 2, end))
    wave["div"] = np.interp(time, *pulses(divided, 1.1e-9, end))
    clock = list(clock_edges[clock_edges < end])
    if extra_clock is not None:
        clock.append(extra_clock)
        clock.sort()
    wave["clock"] = np.interp(time, *pulses(np.array(clock), INPUT_PERIOD / 2 - 60e-12, end))
    # modulus n (ending at edge n+1) is written 300 ps after edge n-1; code n after edge n
    written = np.concatenate([[-1.0], divided[: cycles + 2] + 300e-12])
    modulus_levels = np.concatenate([moduli[:1], moduli[1 + shift: cycles + 3 + shift]])
    for bit in range(5):
        wave[f"m{bit}"] = VDD * steps_at(written[: len(modulus_levels)], (modulus_levels >> bit) & 1, time)
    code_written = np.concatenate([[-1.0], divided[: cycles + 2] + 300e-12])
    code_levels = np.concatenate([[0], codes[: cycles + 2]]).astype(int) + 20
    for bit in range(6):
        wave[f"d{bit}"] = VDD * steps_at(code_written, (code_levels >> bit) & 1, time)
    wave["vctrl"] = np.full_like(time, 1.26) if vctrl is None else vctrl(time)
    wave["zero"] = wave["vcp"] = wave["vctrl"]
    late = time > reference[max(cycles - 36, 0)]
    wave["iavdd"] = np.where(late, currents[0], 2 * currents[0])
    wave["idvdd"] = np.where(late, currents[1], 2 * currents[1])
    return wave, reference, divided


def decaying(cycles=70, start=300e-12, floor=20e-12, tau=12.0):
    return start * np.exp(-np.arange(cycles) / tau) + floor


def test_mash_codes_follow_phase():
    print("loop: DAC codes carry the MASH's commanded phase to within one LSB")
    moduli, codes = mash_run(0.93, 300)
    phase = np.cumsum(moduli - loop.MEAN_MODULUS) * INPUT_PERIOD
    lsb = INPUT_PERIOD / 16 / loop.DAC_GAIN
    assert np.all(np.abs(phase - codes * lsb) < lsb)


def test_settling_last_cycles():
    print("loop: lock figure from the last 32 cycles of a residual that decays")
    residual = decaying() + np.linspace(0, 8e-12, 70)
    wave, _, _ = loop_wave(residual)
    figures, found = loop.settle_figures(wave, VDD, AVDD)
    window = residual[-32:]
    assert figures["settle_phase_error_ps"] == pytest.approx(window.mean() * 1e12, abs=0.5)
    assert figures["settle_drift_ps"] == pytest.approx(abs(window[16:].mean() - window[:16].mean()) * 1e12, abs=0.5)
    assert figures["initial_phase_error_ps"] == pytest.approx(residual[0] * 1e12, abs=0.5)
    # the first 32 cycles would read over three times as much
    assert residual[:32].mean() > 3 * window.mean()
    assert np.allclose(found["residual"][:70], residual, atol=0.5e-12)


def test_settling_negative_residual():
    print("loop: an early divider gives the magnitude, and the signed figure keeps its sign")
    residual = -decaying(floor=35e-12)
    wave, _, _ = loop_wave(residual)
    figures, _ = loop.settle_figures(wave, VDD, AVDD)
    assert figures["settle_phase_error_ps"] == pytest.approx(-residual[-32:].mean() * 1e12, abs=0.5)
    assert figures["settle_phase_error_signed_ps"] < 0


def test_drift_of_a_ramp():
    print("loop: drift of a residual rising 1 ps a cycle is 16 ps")
    residual = 50e-12 + 1e-12 * np.arange(70)
    wave, _, _ = loop_wave(residual)
    figures, _ = loop.settle_figures(wave, VDD, AVDD)
    assert figures["settle_drift_ps"] == pytest.approx(16.0, abs=0.3)


def test_power_and_sign():
    print("loop: power over the last 32 cycles, and a swapped current sign fails")
    wave, _, _ = loop_wave(decaying())
    figures, _ = loop.settle_figures(wave, VDD, AVDD)
    assert figures["analog_power_mw"] == pytest.approx(2.5 * 7.2 + 1.2 * 1.0, rel=1e-3)
    wave, _, _ = loop_wave(decaying(), currents=(7.2e-3, 1.0e-3))
    with pytest.raises(edges.MeasureError, match="swapped"):
        loop.settle_figures(wave, VDD, AVDD)


def test_count_errors():
    print("loop: no count error on a clean run, one on a run with an extra clock edge")
    wave, _, divided = loop_wave(decaying())
    figures, _ = loop.settle_figures(wave, VDD, AVDD)
    assert figures["settle_count_errors"] == 0
    assert figures["settle_mean_modulus"] == pytest.approx(loop.MEAN_MODULUS, abs=2 / 69)
    glitch = divided[40] + 3.3 * INPUT_PERIOD
    wave, _, _ = loop_wave(decaying(), extra_clock=glitch)
    figures, _ = loop.settle_figures(wave, VDD, AVDD)
    assert figures["settle_count_errors"] == 1


def test_modulus_out_of_step_fails():
    print("loop: modulus bits one divider edge late disagree with the DAC codes")
    wave, _, _ = loop_wave(decaying(), shift=1)
    with pytest.raises(edges.MeasureError, match="disagree"):
        loop.settle_figures(wave, VDD, AVDD)


def test_wrong_mean_modulus_fails():
    print("loop: moduli that average 13.85 are not N = 27.86")
    with pytest.raises(edges.MeasureError, match="average"):
        edges.check_mean_modulus(mash_run(0.85, 68)[0], loop.MEAN_MODULUS)
    assert edges.check_mean_modulus(mash_run(0.93, 68)[0], loop.MEAN_MODULUS) == pytest.approx(13.93, abs=0.03)


def test_missing_column_fails():
    print("loop: a run without its top DAC pin fails")
    wave, _, _ = loop_wave(decaying())
    del wave["d5"]
    with pytest.raises(edges.MeasureError, match="no d5"):
        loop.settle_figures(wave, VDD, AVDD)


def test_nan_sample_fails():
    print("loop: a NaN in a probe fails")
    wave, _, _ = loop_wave(decaying())
    wave["div"][5000] = np.nan
    with pytest.raises(edges.MeasureError, match="not finite"):
        loop.settle_figures(wave, VDD, AVDD)


def test_too_short_run_fails():
    print("loop: a run of fewer than 32 cycles gives no lock figure")
    wave, _, _ = loop_wave(decaying(cycles=20))
    with pytest.raises(edges.MeasureError, match="fewer than"):
        loop.settle_figures(wave, VDD, AVDD)


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_short_run_right_sign(error):
    print(f"loop: ten cycles from {error * 1e12:.0f} ps that shrink, vctrl moving the right way")
    residual = error * np.exp(-np.arange(11) / 8)
    lock = 1.26

    def vctrl(time):
        return lock + np.sign(error) * 0.05 * (time > 12e-9)

    wave, _, _ = loop_wave(residual, vctrl=vctrl)
    figures, _ = loop.short_run_figures(wave, VDD, lock, 1.0)
    assert figures["reasons"] == []
    assert figures["count_errors"] == 0
    assert figures["reference_start_ps"] == pytest.approx(error * 1e12, abs=3)
    assert figures["modulator_start_edge"] == 0
    assert figures["start_ps"] == pytest.approx(residual[0] * 1e12, abs=3)
    assert figures["vctrl_change_mv"] == pytest.approx(np.sign(error) * 50, abs=0.5)
    # a negative oscillator gain makes the same vctrl move wrong
    figures, _ = loop.short_run_figures(wave, VDD, lock, -1.0)
    assert len(figures["reasons"]) == 1


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_short_run_wrong_sign(error):
    print(f"loop: ten cycles from {error * 1e12:.0f} ps that grow, vctrl moving the wrong way")
    residual = error * np.exp(np.arange(11) / 20)
    lock = 1.26

    def vctrl(time):
        return lock - np.sign(error) * 0.05 * (time > 12e-9)

    wave, _, _ = loop_wave(residual, vctrl=vctrl)
    figures, _ = loop.short_run_figures(wave, VDD, lock, 1.0)
    assert len(figures["reasons"]) == 2


def test_correction_known_answers():
    print("loop: sign measure of a correction, each way")
    assert edges.correction_errors([300e-12, 150e-12], 1.26, 1.30) == []
    assert edges.correction_errors([-300e-12, -150e-12], 1.26, 1.22) == []
    assert len(edges.correction_errors([300e-12, 150e-12], 1.26, 1.22)) == 1
    assert len(edges.correction_errors([-300e-12, -150e-12], 1.26, 1.30)) == 1
    assert len(edges.correction_errors([300e-12, 450e-12], 1.26, 1.30)) == 1
    assert len(edges.correction_errors([300e-12, -250e-12], 1.26, 1.30)) == 0
    assert len(edges.correction_errors([300e-12, -650e-12], 1.26, 1.30)) == 1
    with pytest.raises(edges.MeasureError):
        edges.correction_errors([300e-12], 1.26, 1.30)
    with pytest.raises(edges.MeasureError):
        edges.correction_errors([300e-12, np.nan], 1.26, 1.30)


@pytest.mark.parametrize("at_vmid, band", [
    ({3: 3.5630, 4: 3.4804, 5: 3.4057}, 4),
    ({5: 3.4057, 4: 3.4804, 3: 3.5630}, 4),
    ({3: 3.4900, 4: 3.4100}, 3),
    ({4: 3.4100, 3: 3.4900}, 3),
    ({0: 3.5000, 1: 3.4650}, 1),
    ({1: 3.4650, 0: 3.5000}, 1),
])
def test_band_choice(at_vmid, band):
    print(f"loop: band nearest 3.4825 GHz of {at_vmid}")
    assert loop.choose_band(at_vmid) == band


@pytest.mark.parametrize("at_vmid", [{}, {0: float("nan"), 1: 3.48}, {0: 0.0}])
def test_band_choice_garbled(at_vmid):
    print(f"loop: no band from {at_vmid}")
    with pytest.raises(edges.MeasureError):
        loop.choose_band(at_vmid)


def test_lock_voltage():
    print("loop: lock voltage and gain from two points")
    control, gain = loop.lock_voltage([(1.20, 3.470), (1.30, 3.490)])
    assert control == pytest.approx(1.2625)
    assert gain == pytest.approx(200e6)
    control, gain = loop.lock_voltage([(1.30, 3.490), (1.20, 3.470)])
    assert control == pytest.approx(1.2625)
    with pytest.raises(edges.MeasureError):
        loop.lock_voltage([(1.2, 3.47), (1.2, 3.49)])


def _response(matrix, state, times):
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, state)
    return np.array([(vectors @ (weights * np.exp(rates * instant))).real for instant in times])


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_filter_preset(error):
    print(f"loop: preset from {error * 1e12:.0f} ps leaves the slow mode out")
    lock, gain = 1.26, 150e6
    preset = loop.filter_preset(lock, error, gain)
    assert preset["zero"] == preset["in"] == preset["vctrl"]
    # about 15 mV below lock for a late divider at 150 MHz/V, the charge of the correction on C1
    assert preset["zero"] - lock == pytest.approx(-15.15e-3 * error / 300e-12, abs=0.3e-3)
    matrix = loop.loop_matrix(gain)
    rates, vectors = np.linalg.eig(matrix)
    slowest = np.argmin(np.abs(rates))
    state = np.array([error, preset["zero"] - lock, preset["in"] - lock, preset["vctrl"] - lock])
    assert abs((np.linalg.inv(vectors)[slowest] @ state) * vectors[0, slowest]) < 1e-4 * abs(error)
    plain = np.array([error, 0, 0, 0])
    assert abs((np.linalg.inv(vectors)[slowest] @ plain) * vectors[0, slowest]) > 0.1 * abs(error)
    # a start with the filter at lock leaves more error late in the run
    times = np.array([550e-9, 650e-9])
    assert np.all(np.abs(_response(matrix, state, times)[:, 0]) < np.abs(_response(matrix, plain, times)[:, 0]))


def test_agreement():
    print("loop: agreement is the largest difference over the initial error, either way round")
    transistor = 300e-12 * np.exp(-np.arange(60) / 10)
    model = transistor.copy()
    model[5] += 15e-12
    model[30] -= 6e-12
    assert loop.agreement(transistor, model, 300e-12) == pytest.approx(5.0)
    model = transistor.copy()
    model[5] -= 6e-12
    model[30] += 15e-12
    assert loop.agreement(transistor, model, -300e-12) == pytest.approx(5.0)
    with pytest.raises(edges.MeasureError):
        loop.agreement(transistor[:10], model[:10], 300e-12)
    model[3] = np.nan
    with pytest.raises(edges.MeasureError):
        loop.agreement(transistor, model, 300e-12)


def test_logic_setup(tmp_path):
    print("loop: register writes as 64-bit words, ended by all ones")
    loop.write_logic_setup(tmp_path, [(0, 0x04, 4), (3, 0x00, 0x15)])
    assert (tmp_path / "logic_setup.mem").read_text().split() == ["0000000400000004", "0000030000000015", "f" * 16]
    with pytest.raises(ValueError):
        loop.write_logic_setup(tmp_path, [(0, 0x100, 0)])


def test_moduli_follow_latency():
    print("loop: modulus in force one edge before the interval it sets")
    wave, _, divided = loop_wave(decaying(cycles=40))
    moduli, _ = mash_run(0.93, 44)
    commanded = loop.cycle_moduli(wave, divided[:40], 0.6)
    assert list(commanded) == list(moduli[:39])
    assert list(loop.counted_moduli(wave, divided[:40], 0.6)) == list(moduli[:39])


def test_count_is_not_half():
    print("loop: counting both clock edges would double the count")
    wave, _, divided = loop_wave(decaying(cycles=40))
    both = edges.rising_edges(wave["time"], wave["clock"], 0.6)
    both = np.sort(np.concatenate([both, edges.rising_edges(wave["time"], VDD - wave["clock"], 0.6)]))
    count = np.count_nonzero((both > divided[1]) & (both <= divided[2]))
    assert count == 2 * loop.counted_moduli(wave, divided[1:3], 0.6)[0]


def test_missing_kit_is_one_line(monkeypatch, tmp_path):
    print("loop: no PDK_ROOT gives a one-line error, not a traceback")
    from benches import ngspice

    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT is not set"):
        ngspice.Context("tt", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="holds no ihp-sg13g2"):
        ngspice.Context("tt", tmp_path)


def test_missing_simulator(monkeypatch, tmp_path):
    print("loop: no ngspice on the PATH gives a one-line error")
    from benches import ngspice

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.Context("tt", tmp_path)


def test_bench_reports_missing_kit(tmp_path):
    print("loop: the bench exits non-zero with one line on stderr when PDK_ROOT is missing")
    import os
    import subprocess
    import sys

    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "SIGNOFF_HEADER")}
    done = subprocess.run([sys.executable, str(loop.ngspice.ROOT / "benches" / "loop.py"), "--folder", str(tmp_path)],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == ["loop: failed: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"]


def test_modulator_phase_from_the_first_edge():
    print("loop: moduli that command the phase from the first edge, after held cycles, and already going")
    moduli, codes = mash_run(0.93, 40)
    codes = np.concatenate([[0], codes[:-1]])
    phase, first = edges.modulator_phase(moduli[:-1], codes, loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)
    assert first == 0
    assert phase[0] == 0.0
    assert phase[1] == pytest.approx(-0.93 * INPUT_PERIOD, rel=1e-3, abs=0)
    # four held moduli of 14 with no code: the phase counts from the fifth edge
    held = np.concatenate([[14] * 4, moduli[:-1]])
    held_codes = np.concatenate([[0] * 4, codes])
    phase, first = edges.modulator_phase(held, held_codes, loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)
    assert first == 4
    assert np.all(phase[:5] == 0.0)
    # a run that starts with the MASH going takes its constant from the codes
    phase, first = edges.modulator_phase(moduli[5:-1], codes[5:], loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)
    assert first is None
    lsb = INPUT_PERIOD / 16 / loop.DAC_GAIN
    assert np.all(np.abs(phase - codes[5:] * lsb) < 1.5 * lsb)


def test_modulator_phase_bad_input_fails():
    print("loop: codes that do not fit the moduli, or a NaN, fail")
    moduli, codes = mash_run(0.93, 20)
    codes = np.concatenate([[0], codes[:-1]])
    with pytest.raises(edges.MeasureError, match="codes for"):
        edges.modulator_phase(moduli, codes, loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)
    wrong = codes.astype(float)
    wrong[3] = np.nan
    with pytest.raises(edges.MeasureError, match="not finite"):
        edges.modulator_phase(moduli[:-1], wrong, loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)
    with pytest.raises(edges.MeasureError, match="disagree"):
        edges.modulator_phase(moduli[:-1], 3 * codes + 5, loop.MEAN_MODULUS, INPUT_PERIOD, loop.DAC_GAIN)


def test_run_finds_modulator_start():
    print("loop: a synthetic run whose MASH starts at the first edge")
    wave, _, _ = loop_wave(decaying())
    _, found = loop.settle_figures(wave, VDD, AVDD)
    assert found["modulator_start"] == 0


def test_clearing_pulse_on_the_power_up_edge():
    print("loop: the reference clears the detector on the divider's power-up edge, then runs from its start")
    start = loop.Start(band=3, lock_v=1.2, vmid_v=1.25, kvco_hz_per_v=1.5e8, power_up_edge_s=0.72e-9,
                       receiver_delay_s=150e-12)

    def pulse_starts(text):
        words = text[text.index("pwl(") + 4:text.rindex(")")].split()
        points = list(zip(words[0::2], words[1::2]))
        return [float(time) for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after == "{vdd}"]

    starts = pulse_starts(loop.run_reference(start, 9.0e-9, 30e-9))
    assert starts[0] == pytest.approx(0.57e-9, rel=1e-6, abs=0)
    assert starts[1:4] == pytest.approx([9.0e-9, 17.0e-9, 25.0e-9], rel=1e-6, abs=0)
    assert pulse_starts(loop.run_reference(start, loop.PRERUN_REFERENCE, 30e-9)) == pytest.approx([loop.PRERUN_REFERENCE], rel=1e-6, abs=0)
    start.power_up_edge_s = 0.0
    assert pulse_starts(loop.run_reference(start, 9.0e-9, 30e-9))[0] == pytest.approx(9.0e-9, rel=1e-6, abs=0)


def test_divider_stand_in_leaves_reset_first():
    print("loop: the divider stand-in leaves its reset before the logic, with the given object")
    text = loop.behavioural_deck("* oscillator", "vref ref_source 0 0", 20e-9, {"zero": 1.2, "in": 1.2, "vctrl": 1.2},
                                 "x", divider="divider_model_0.vvp")
    assert 'sim_args=["divider_model_0.vvp"]' in text
    assert loop.DIVIDER_RESET_END < 1.0e-9
    assert f"{loop.DIVIDER_RESET_END:.4g} {{vdd}}" in text
    assert "[divider_reset_d half_d" in text


def test_clearing_time_for_the_prerun():
    print("loop: a second prerun only where the first one's pulse missed the power-up edge")
    assert loop.clearing_time(0.72e-9, 0.6e-9, 148e-12) is None
    assert loop.clearing_time(0.0, 0.6e-9, 148e-12) is None
    assert loop.clearing_time(1.54e-9, 0.6e-9, 173e-12) == pytest.approx(1.367e-9, rel=1e-6, abs=0)
    assert loop.clearing_time(1.02e-9, 0.6e-9, 148e-12) == pytest.approx(0.872e-9, rel=1e-6, abs=0)
    # an edge early by more than the tolerance moves the pulse earlier
    assert loop.clearing_time(0.6e-9, 0.6e-9, 148e-12) == pytest.approx(0.452e-9, rel=1e-6, abs=0)
    with pytest.raises(edges.MeasureError, match="no time"):
        loop.clearing_time(0.1e-9, 0.6e-9, 173e-12)


def test_dac_pins_reach_the_routed_time(monkeypatch):
    print("loop: DAC pin buffers put the pins at the routed logic's time after the fdiv pin, in both decks")
    def delay(text):
        return float(re.search(r"d_buffer rise_delay=([\d.]+)p fall_delay=([\d.]+)p", text).group(1)) * 1e-12
    monkeypatch.setattr(edges, "DAC_PIN_TIME", 0.47e-9)
    bridged = loop.dac_pin_delay()
    assert [f"adacdelay{bit} dac{bit}_l dac{bit}_d dac_delay" in bridged for bit in range(6)] == [True] * 6
    assert delay(bridged) * 1e12 == pytest.approx(470 - 300 - 1 - 25, abs=0.05)
    monkeypatch.setattr(edges, "DAC_PIN_TIME", 0.3e-9)
    with pytest.raises(edges.MeasureError):
        loop.dac_pin_delay()


def one_band_fit(band, ghz_at_1v2, gain_ghz_per_v):
    controls = [0.4, 0.7, 0.95, 1.15, 1.35, 1.55, 1.8, 2.1]
    curve = {"vctrl_v": controls, "ghz": [ghz_at_1v2 + gain_ghz_per_v * (control - 1.2) for control in controls]}
    return {"vmid_v": 1.19, "vco": {"4": {"vctrl_v": controls, "ghz": [3.6 + 0.1 * control for control in controls]},
                                    str(band): curve}}


def test_fitted_start_locks_in_the_band_given():
    print("loop: band 3 runs 3.46 GHz at 1.2 V with 150 MHz/V, so 3.4825 GHz at 1.35 V")
    start = loop.fitted_start(one_band_fit(3, 3.4600, 0.15), 3)
    assert start.band == 3
    assert start.lock_v * 1e3 == pytest.approx(1350.0, abs=0.5)
    assert start.kvco_hz_per_v / 1e6 == pytest.approx(150.0, abs=0.5)
    lower = loop.fitted_start(one_band_fit(3, 3.5050, 0.15), 3)
    assert lower.lock_v * 1e3 == pytest.approx(1050.0, abs=0.5)


def test_fitted_start_refuses_a_band_that_misses_the_target():
    print("loop: band 3 tops out below 3.4825 GHz, and band 5 has no curve")
    with pytest.raises(edges.MeasureError):
        loop.fitted_start(one_band_fit(3, 3.30, 0.1), 3)
    with pytest.raises(oscillator.OscillatorError):
        loop.fitted_start(one_band_fit(3, 3.46, 0.15), 5)


def test_agreement_counts_the_first_and_last_cycles():
    print("loop: agreement sees a difference on the first compared cycle and on the last, and none past it")
    transistor = 300e-12 * np.exp(-np.arange(40) / 10)
    model = transistor.copy()
    model[0] += 45e-12
    model[20] -= 6e-12
    assert loop.agreement(transistor, model, 300e-12) == pytest.approx(15.0, rel=1e-9)
    assert loop.agreement(model, transistor, -300e-12) == pytest.approx(15.0, rel=1e-9)
    model = transistor[:36].copy()
    model[35] -= 30e-12
    assert loop.agreement(transistor, model, 300e-12) == pytest.approx(10.0, rel=1e-9)
    longer = np.concatenate([transistor[:36], [transistor[36] + 90e-12]])
    assert loop.agreement(longer, model, 300e-12) == pytest.approx(10.0, rel=1e-9)


def test_cycle_moduli_and_codes_are_sampled_before_each_edge():
    print("loop: moduli and codes in force just before each divider edge, pins changing 100 ps after it")
    divided = np.array([10e-9, 18e-9, 26e-9, 34e-9])
    time = np.arange(0, 40e-9, 10e-12)
    changes = np.concatenate([[0.0], divided[:3] + 100e-12])
    moduli = np.array([14, 13, 15, 12])
    codes = np.array([-3, 5, 0, -17])
    wave = {"time": time}
    for bit in range(5):
        wave[f"m{bit}"] = VDD * steps_at(changes, (moduli >> bit) & 1, time)
    for bit in range(6):
        wave[f"d{bit}"] = VDD * steps_at(changes, ((codes + 20) >> bit) & 1, time)
    assert list(loop.cycle_moduli(wave, divided, VDD / 2)) == [14, 13, 15]
    assert list(loop.cycle_codes(wave, divided, VDD / 2)) == [-3, 5, 0, -17]


def test_dac_codes_weigh_each_pin():
    print("loop: each DAC pin alone gives its own weight less the offset of 20")
    for bit in range(6):
        columns = [[int(pin == bit)] for pin in range(6)]
        assert list(edges.dac_codes(columns)) == [(1 << bit) - 20]


def found_cycles(residual_ps, counted_errors=(), cycles_count=70):
    """What cycles() returns for a run with the residual given, in ps, and counts off at the cycles given."""
    reference = 20e-9 + PERIOD * np.arange(cycles_count)
    moduli, codes = mash_run(0.93, cycles_count)
    counted = moduli[:-1].copy()
    for cycle in counted_errors:
        counted[cycle] += 1
    residual = np.asarray(residual_ps, dtype=float) * 1e-12
    return {"reference": reference, "divided": reference + residual, "modulus": moduli[:-1], "counted": counted,
            "codes": codes, "residual": residual, "mean_modulus": 13.93, "detector": residual,
            "modulator_start": 0}


def power_wave(reference):
    """Supply currents that step to 7.2 mA and 1.0 mA one nanosecond before the 32nd cycle from the end."""
    time = np.arange(0, reference[-1] + 4e-9, 0.1e-9)
    late = time >= reference[-32] - 1e-9
    return {"time": time, "iavdd": np.where(late, -7.2e-3, -10e-3), "idvdd": np.where(late, -1.0e-3, -3.0e-3)}


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_figures_known_answers(monkeypatch, sign):
    print(f"loop: settled error, drift, flatness, count errors and power of a {'late' if sign > 0 else 'early'} window")
    # groups of 8 at 40, 52, 46 and 40 ps: mean 44.5, halves 46 and 43, groups 12 apart
    window = np.repeat([40.0, 52.0, 46.0, 40.0], 8)
    residual = sign * np.concatenate([np.full(38, 300.0), window])
    found = found_cycles(residual, counted_errors=(0, 37, 68))
    monkeypatch.setattr(loop, "cycles", lambda wave, threshold, gain, begin=0.0: found)
    figures, _ = loop.settle_figures(power_wave(found["reference"]), VDD, AVDD)
    assert figures["settle_phase_error_ps"] == pytest.approx(44.5, rel=1e-9)
    assert figures["settle_phase_error_signed_ps"] == pytest.approx(sign * 44.5, rel=1e-9)
    assert figures["settle_drift_ps"] == pytest.approx(3.0, rel=1e-9)
    assert figures["settle_flatness_ps"] == pytest.approx(12.0, rel=1e-9)
    assert figures["initial_phase_error_ps"] == pytest.approx(sign * 300.0, rel=1e-9)
    assert figures["settle_count_errors"] == 3
    assert figures["analog_power_mw"] == pytest.approx(2.5 * 7.2 + 1.2 * 1.0, rel=1e-9)
    assert figures["settle_cycles"] == 70


@pytest.mark.parametrize("cycle", [0, 6, 9])
def test_short_run_counts_one_planted_error(monkeypatch, cycle):
    print(f"loop: ten cycles with the count of cycle {cycle} off give one count error")
    found = found_cycles(300.0 * np.exp(-np.arange(11) / 8), counted_errors=(cycle,), cycles_count=11)
    monkeypatch.setattr(loop, "cycles", lambda wave, threshold, gain, check_mean=True, begin=0.0: found)
    time = np.arange(0, found["reference"][-1] + 1e-9, 10e-12)
    wave = {"time": time, "vctrl": 1.26 + 0.05 * (time > 25e-9), "zero": np.full_like(time, 1.26),
            "vcp": np.full_like(time, 1.26)}
    figures, _ = loop.short_run_figures(wave, VDD, 1.26, 1.0)
    assert figures["count_errors"] == 1
    assert figures["cycles"] == 10
    assert figures["reasons"] == []
    assert figures["vctrl_change_mv"] == pytest.approx(50.0, rel=1e-9)


def test_short_run_counts_an_extra_clock_edge():
    print("loop: a ten-cycle run with one extra input clock edge has one count error")
    residual = 300e-12 * np.exp(-np.arange(11) / 8)
    lock = 1.26

    def vctrl(time):
        return lock + 0.05 * (time > 12e-9)

    wave, _, divided = loop_wave(residual, vctrl=vctrl)
    figures, _ = loop.short_run_figures(wave, VDD, lock, 1.0)
    assert figures["count_errors"] == 0
    wave, _, _ = loop_wave(residual, vctrl=vctrl, extra_clock=divided[4] + 3.3 * INPUT_PERIOD)
    figures, _ = loop.short_run_figures(wave, VDD, lock, 1.0)
    assert figures["count_errors"] == 1


def ten_cycle_result(count_errors, reasons, codes):
    """A ten-cycle run's figures whose charges a 230 uA pump leaves with 0.4 LSB and 0.02 LSB a code step."""
    residual = np.array([300, 210, 140, 90, 55, 30, 18, 10, 6, 3]) * 1e-12
    lsb = 230e-6 * INPUT_PERIOD / 16
    return {"count_errors": count_errors, "reasons": reasons, "cycles": 10, "start_ps": 300.0, "end_ps": 3.0,
            "vctrl_change_mv": 40.0, "cpu_s": 1.0, "power_mw": 24e-3, "cycle_residual": residual, "cycle_codes": np.array(codes),
            "cycle_charges": 230e-6 * residual + 0.4 * lsb + 0.02 * lsb * np.array(codes)}


def fake_bench(monkeypatch, tmp_path, results, settle=None, model=None, short=None, **changes):
    """The loop bench at tt with every run replaced by the figures given."""
    import argparse

    start = loop.Start(band=3, lock_v=1.26, vmid_v=1.25, kvco_hz_per_v=150e6)
    monkeypatch.setattr(loop, "link_logic", lambda folder: None)
    monkeypatch.setattr(loop, "calibrate", lambda context, pool: start)
    monkeypatch.setattr(loop, "find_first_edge", lambda context, start, **options: start)
    monkeypatch.setattr(loop, "short_run", short or (lambda context, start, error, name: results[name]))
    monkeypatch.setattr(loop, "settling", lambda *arguments: settle)
    monkeypatch.setattr(loop, "measured_fit", lambda context, band: {})
    monkeypatch.setattr(loop, "model_step", lambda context, fit, start, length, error: model)
    monkeypatch.setattr(loop, "corner_filter", lambda context: dict(loop.FILTER))
    values = {"parallel": 1, "phase_error": 300e-12, "plain_start": False, "short_only": True, "settle_only": False,
              "settle": None, "no_model": False}
    context = type("Context", (), {"corner": "tt", "folder": tmp_path})()
    return loop.loop_bench(context, argparse.Namespace(**(values | changes)))


@pytest.mark.parametrize("lead, lag, total", [(0, 1, 1), (1, 0, 1), (1, 1, 2), (0, 0, 0)])
def test_count_errors_summed_over_lead_and_lag(monkeypatch, tmp_path, lead, lag, total):
    print(f"loop: {lead} count errors in the lead run and {lag} in the lag run make {total}")
    results = {"lead": ten_cycle_result(lead, [], [-14, 2, 3, 5, -7, 11, -3, 8, -12, 0]),
               "lag": ten_cycle_result(lag, [], [6, -5, 1, -9, 4, 0, 13, -2, 7, -6])}
    figures = fake_bench(monkeypatch, tmp_path, results)
    assert figures["count_errors"] == total
    assert figures["count_cycles"] == 20
    assert figures["sign_errors"] == 0
    assert figures["charge_left_offset_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["charge_left_slope_lsb"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("lead, lag, total", [(["late"], [], 1), ([], ["grew"], 1), (["late"], ["grew", "vctrl"], 2)])
def test_sign_errors_count_runs(monkeypatch, tmp_path, lead, lag, total):
    print(f"loop: wrong-sign reasons {lead} and {lag} make {total} runs with a wrong sign")
    results = {"lead": ten_cycle_result(0, lead, [-14, 2, 3, 5, -7, 11, -3, 8, -12, 0]),
               "lag": ten_cycle_result(0, lag, [6, -5, 1, -9, 4, 0, 13, -2, 7, -6])}
    assert fake_bench(monkeypatch, tmp_path, results)["sign_errors"] == total


def test_agreement_row_from_the_settling_run(monkeypatch, tmp_path):
    print("loop: the agreement row compares the settling run and the model from their first cycles")
    transistor = 300e-12 * np.exp(-np.arange(60) / 10)
    model = transistor[:50].copy()
    model[0] += 45e-12
    model[30] -= 9e-12
    settle = ({"settle_phase_error_ps": 23.7, "settle_phase_error_signed_ps": 23.7, "settle_drift_ps": 2.1, "analog_power_mw": 23.0},
              {"residual": transistor})
    figures = fake_bench(monkeypatch, tmp_path, {}, settle=settle, model=model, short_only=False, settle_only=True)
    assert figures["step_agreement_pct"] == pytest.approx(15.0, rel=1e-9)
    assert figures["step_cycles_compared"] == 50
    assert figures["lock_phase_error_ps"] == 23.7
    assert figures["settle_run_behavioural"] == 0


def test_balance_figures_from_the_charge_fit():
    print("loop: charge at the balance point and the zero-charge point come from the ten-cycle charge fit")
    icp = 250e-6
    lsb_fc = icp * INPUT_PERIOD / 16 * 1e15
    left = {"icp_a": icp, "offset_lsb": -1.0, "slope_lsb": 0.1}

    # balance 40 ps: 10 fC from the pump, less one LSB
    found = loop.balance_figures(left, 40e-12, [24e-3, 24.4e-3])
    assert found["balance_charge_fc"] == pytest.approx(10.0 - lsb_fc, abs=1e-9)
    assert found["balance_charge_max_fc"] == pytest.approx(abs(10.0 - lsb_fc), abs=1e-9)
    assert found["static_offset_ps"] == pytest.approx(INPUT_PERIOD / 16 * 1e12, abs=1e-9)
    assert found["static_offset_max_ps"] == pytest.approx(INPUT_PERIOD / 16 * 1e12, abs=1e-9)
    assert found["analog_power_mw"] == pytest.approx(24.2, abs=1e-9)

    # balance at the zero-charge point leaves no charge
    found = loop.balance_figures(left, INPUT_PERIOD / 16, [24e-3])
    assert found["balance_charge_fc"] == pytest.approx(0.0, abs=1e-9)


def test_ten_cycle_runs_start_about_the_balance_point(monkeypatch, tmp_path):
    print("loop: the lead and lag runs start 300 ps either side of the settling run's balance point")
    starts = {}
    results = {"lead": ten_cycle_result(0, [], [-14, 2, 3, 5, -7, 11, -3, 8, -12, 0]),
               "lag": ten_cycle_result(0, [], [6, -5, 1, -9, 4, 0, 13, -2, 7, -6])}

    def short_run(context, start, error, name):
        starts[name] = error * 1e12
        return results[name]

    transistor = 300e-12 * np.exp(-np.arange(60) / 10)
    settle = ({"settle_phase_error_ps": 41.5, "settle_phase_error_signed_ps": -41.5, "settle_drift_ps": 2.1,
               "analog_power_mw": 23.0}, {"residual": transistor})
    figures = fake_bench(monkeypatch, tmp_path, results, settle=settle, model=transistor[:50], short=short_run,
                         short_only=False)
    assert starts["lead"] == pytest.approx(-341.5, abs=1e-6)
    assert starts["lag"] == pytest.approx(258.5, abs=1e-6)
    assert figures["balance_ps"] == pytest.approx(-41.5, abs=1e-6)


def test_route_loads_name_the_wires_parameters():
    print("ngspice: each net's route load takes its parameter from circuits/wires.spice")
    from benches import ngspice

    text = ngspice.route_loads("tank_p", "dac3", "ib_cp:ibias_cp")
    assert text.split("\n") == ["cw_tank_p tank_p 0 {wire_tank}", "cw_dac3 dac3 0 {wire_dac}",
                                "cw_ib_cp ibias_cp 0 {wire_bias_pump}"]
    wires = (ngspice.ROOT / "circuits" / "wires.spice").read_text()
    defined = set(re.findall(r"(?m)^\.param (wire_\w+)=", wires))
    assert set(ngspice.ROUTES.values()) <= defined
    with pytest.raises(ngspice.SimulationError):
        ngspice.route_loads("tank")
