"""Known answers for the divider bench's edge count."""

from pathlib import Path

import numpy as np
import pytest

from benches import divider, edges

PERIOD = 1 / 3.5e9
CYCLES = 80
DELAY = 30e-12
CASES = Path(__file__).resolve().parent / "cases"


def tank_rises(cycles=CYCLES, period=PERIOD):
    return 1e-9 + period * np.arange(cycles + 1)


def divided_edges(tank, duty=0.5, delay=DELAY):
    """Rises and falls of a clean divide-by-2, an edge every tank cycle."""
    period = tank[1] - tank[0]
    rises = tank[::2] + delay
    falls = rises + 2 * duty * period
    return rises[rises < tank[-1]], falls[falls < tank[-1]]


def count(tank, rises, falls):
    return divider.edge_errors(tank, rises, falls, tank[0], tank[-1])


def test_clean_division():
    print("divider: a clean divide-by-2 has no edge error")
    tank = tank_rises()
    assert count(tank, *divided_edges(tank)) == 0


@pytest.mark.parametrize("duty", [0.35, 0.65])
def test_duty_cycle_is_no_error(duty):
    print(f"divider: duty cycle {duty:.2f} moves no edge into a wrong slot")
    tank = tank_rises()
    assert count(tank, *divided_edges(tank, duty=duty)) == 0


def test_added_pulse():
    print("divider: a runt pulse adds a rising and a falling edge")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    # low between falls[10] and rises[11], a runt in that gap
    runt = falls[10] + 0.4 * PERIOD
    rises = np.sort(np.append(rises, runt))
    falls = np.sort(np.append(falls, runt + 0.1 * PERIOD))
    assert count(tank, rises, falls) == 2


def test_dropped_pulse():
    print("divider: a missing output pulse drops two edges")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    assert count(tank, np.delete(rises, 20), np.delete(falls, 20)) == 2


def test_swallowed_tank_cycle():
    print("divider: one tank cycle without an output edge drops one edge")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    # the output stays high one cycle longer from pulse 15 on
    falls = np.where(np.arange(len(falls)) >= 15, falls + PERIOD, falls)
    rises = np.where(np.arange(len(rises)) >= 16, rises + PERIOD, rises)
    rises, falls = rises[rises < tank[-1]], falls[falls < tank[-1]]
    assert count(tank, rises, falls) == 1


def test_dead_output_counts_every_edge():
    print("divider: an output that stops drops every later edge")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    stop = tank[40] + 0.5 * PERIOD
    errors = count(tank, rises[rises < stop], falls[falls < stop])
    # the counted span starts half a cycle past the edges, so it holds 79 whole cycles
    assert errors == CYCLES - 1 - 40
    assert count(tank, np.array([]), np.array([])) == CYCLES


def test_late_start_counts_missing_edges():
    print("divider: an output that starts late dropped the edges before")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    start = tank[10]
    # edges at 1.1 to 9.1 tank cycles lie in the counted span, the one at 0.1 before it
    assert count(tank, rises[rises > start], falls[falls > start]) == 9


@pytest.mark.parametrize("ratio", [0.96, 1.04])
def test_free_running_output(ratio):
    print(f"divider: an output running free at {ratio} of half the tank frequency slips")
    tank = tank_rises(cycles=200)
    period = 2 * PERIOD / ratio
    rises = tank[0] + DELAY + period * np.arange(200)
    falls = rises + period / 2
    errors = count(tank, rises[rises < tank[-1]], falls[falls < tank[-1]])
    # 200 tank cycles at 4% off slip by eight edges, less what falls outside the counted span
    assert 6 <= errors <= 10


def test_settling_converter_with_wide_high_time():
    print("divider: a converter output high for 1.1 tank cycles whose first edges still drift")
    # phases of a converter output at slow models and -40 C, band 0 at 2.1 V (hand run)
    tank = tank_rises(cycles=35)
    rise_phase = np.concatenate([[1.771, 3.872, 5.909, 7.932], 2 * np.arange(4, 17) + 1.98])
    fall_phase = np.concatenate([[1.324, 3.221, 5.155, 7.121], 2 * np.arange(4, 17) + 1.08])
    rises = np.interp(rise_phase, np.arange(len(tank)), tank)
    falls = np.interp(fall_phase, np.arange(len(tank)), tank)
    assert count(tank, rises, falls) == 0
    # the same output missing one pulse
    assert count(tank, np.delete(rises, 9), np.delete(falls, 10)) == 2


def test_garbled_edges_fail():
    print("divider: garbled edge lists fail")
    tank = tank_rises()
    rises, falls = divided_edges(tank)
    with pytest.raises(edges.MeasureError):
        count(tank, np.append(rises, np.nan), falls)
    with pytest.raises(edges.MeasureError):
        divider.edge_errors(tank, rises, falls, tank[10], tank[5])
    with pytest.raises(edges.MeasureError):
        divider.edge_errors(tank, rises, falls, tank[10], tank[11])
    with pytest.raises(edges.MeasureError):
        count(tank[::-1].copy(), rises, falls)


def test_circular_delay():
    print("divider: delay from the tank's falling crossing, within one period")
    tank = tank_rises()
    for delay in (30e-12, 250e-12):
        rises, _ = divided_edges(tank, delay=delay)
        assert divider.circular_delay(tank, rises, PERIOD) == pytest.approx(delay, abs=0.1e-12)
    with pytest.raises(edges.MeasureError):
        divider.circular_delay(tank[:1], tank, PERIOD)


def waveforms(drop=None, tank_peak=0.2, step=PERIOD / 50, cycles=120, vdd=1.2, converter_delay=0.0):
    """Tank, divider and converter waveforms of a divide-by-2, optionally missing one output pulse."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, step)
    tank = tank_peak * np.sin(2 * np.pi * time / PERIOD)
    phase = np.floor((time - PERIOD / 2 - DELAY) / PERIOD)
    state = np.where(phase % 2 == 0, 1.0, -1.0)
    if drop is not None:
        # one output period held high
        hold = (phase >= drop) & (phase < drop + 2)
        state = np.where(hold, 1.0, state)
    divided = 0.15 * state
    converted = state
    if converter_delay:
        late = np.floor((time - converter_delay - PERIOD / 2 - DELAY) / PERIOD)
        converted = np.where(late % 2 == 0, 1.0, -1.0)
    return {
        "time": time,
        "v(tank_p)": 2.5 + tank / 2,
        "v(tank_n)": 2.5 - tank / 2,
        "v(div_p)": 2.2 + divided,
        "v(div_n)": 2.2 - divided,
        "v(clk_div)": vdd * (converted > 0),
        "i(vdivider)": np.full_like(time, -1.5e-3),
        "i(vconverter)": np.full_like(time, -0.3e-3),
    }


def test_measure_clean_and_dropped():
    print("divider: whole-case figures of a clean run and of a run missing one pulse")
    clean = divider.measure(waveforms(), 1.2)
    assert clean["divider_errors"] == 0 and clean["converter_errors"] == 0
    assert clean["tank_ghz"] == pytest.approx(3.5, rel=1e-3)
    assert clean["div_swing_mv"] == pytest.approx(600, rel=1e-3)
    assert clean["div_ma"] == pytest.approx(1.5, rel=1e-6)
    assert clean["tank_peak_mv"] == pytest.approx(100, rel=1e-2)
    dropped = divider.measure(waveforms(drop=61), 1.2)
    assert dropped["divider_errors"] == 2 and dropped["converter_errors"] == 2


def test_converter_delay():
    print("divider: converter delay from the divider's crossing to the converter's")
    step = PERIOD / 50
    figures = divider.measure(waveforms(converter_delay=30 * step), 1.2)
    assert abs(figures["conv_delay_ps"] - 30 * step * 1e12) < 0.1
    assert figures["converter_errors"] == 0


def test_measure_flat_tank_fails():
    print("divider: a tank that does not oscillate can't be measured")
    wave = waveforms(tank_peak=0.0)
    with pytest.raises(edges.MeasureError):
        divider.measure(wave, 1.2)


def test_garbled_waveform_file_fails():
    print("divider: a garbled waveform file fails")
    with pytest.raises(edges.MeasureError):
        edges.read_waveform(CASES / "divider_garbled.txt", divider.PROBES)
    with pytest.raises(edges.MeasureError):
        edges.read_waveform(CASES / "divider_missing_column.txt", divider.PROBES)


class FakeContext:
    def __init__(self, corner, folder=None, circuits=None, replace=None):
        self.corner = corner
        self.signed = False
        self.vdd = 1.2
        self.cpu_seconds = 0.0
        self.runs = []


def bench_lines(monkeypatch, capsys, errors, *options):
    """Figure lines of the bench's main with each case's (divider, converter) errors given."""
    plan = [(7, "low"), (0, "vmid"), (3, "high")]
    found = dict(zip(plan, errors))

    def run_case(context, band, point, control, cycles, real_load=False):
        context.runs.append((f"band{band}_{point}", 10.0))
        divider_errors, converter_errors = found[(band, point)]
        return {"divider_errors": divider_errors, "converter_errors": converter_errors,
                "tank_peak_mv": 400.0 + band, "div_swing_min_mv": 300.0}

    monkeypatch.setattr(divider.ngspice, "Context", FakeContext)
    monkeypatch.setattr(divider, "vmid_level", lambda context: 1.25)
    monkeypatch.setattr(divider, "cases", lambda: plan)
    monkeypatch.setattr(divider, "run_case", run_case)
    monkeypatch.setattr("sys.argv", ["divider.py", *options])
    divider.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: value for name, value in lines}


@pytest.mark.parametrize("errors, total", [
    (((0, 0), (1, 0), (0, 2)), "3"),
    (((0, 2), (0, 0), (1, 0)), "3"),
    (((0, 0), (0, 0), (0, 0)), "0"),
])
def test_edge_error_row_sums_every_case(monkeypatch, capsys, errors, total):
    print(f"divider: edge errors {errors} over three cases make {total}")
    lines = bench_lines(monkeypatch, capsys, errors, "--all")
    assert lines["edge_errors"] == total
    assert lines["cases"] == "3"


def test_signed_run_stops_at_the_first_failed_case(monkeypatch, capsys):
    print("divider: without --all the bench stops at the first case with an edge error and keeps its count")
    lines = bench_lines(monkeypatch, capsys, ((0, 0), (2, 1), (0, 4)))
    assert lines["edge_errors"] == "3"
    assert lines["cases"] == "2"
