# Flow bench parsing

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# timing lines
def test_timing_known_slack():
    assert flow.parse_timing(read("timing_slow.log")) == (pytest.approx(0.2315), pytest.approx(0.0871))


def test_timing_negative_slack_stays_negative():
    setup, hold = flow.parse_timing(read("timing_negative.log"))
    assert setup == pytest.approx(-0.1420)
    assert hold == pytest.approx(-0.0035)


def test_timing_setup_and_hold_not_swapped():
    text = "timing: hold_slack = 0.5000\ntiming: setup_slack = 0.1000\n"
    assert flow.parse_timing(text) == (pytest.approx(0.1), pytest.approx(0.5))


def test_dac_arrival_known_and_ordered():
    print("flow: DAC pin arrival, earliest and latest, from the timing lines")
    text = "timing: setup_slack = 0.4\ntiming: dac_arrival_max = 1.2313\ntiming: dac_arrival_min = 0.4705\n"
    assert flow.parse_dac_arrival(text) == (pytest.approx(0.4705, abs=0), pytest.approx(1.2313, abs=0))
    with pytest.raises(flow.BenchError, match="above max"):
        flow.parse_dac_arrival("timing: dac_arrival_min = 1.2313\ntiming: dac_arrival_max = 0.4705\n")
    with pytest.raises(flow.BenchError):
        flow.parse_dac_arrival("timing: dac_arrival_min = 0.4705\n")
    with pytest.raises(flow.BenchError):
        flow.parse_dac_arrival("timing: dac_arrival_min = nan\ntiming: dac_arrival_max = 1.0\n")


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log"])
def test_timing_missing_or_garbled_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(read(name))


def test_timing_twice_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_timing(read("timing_slow.log") + read("timing_negative.log"))


# route violations
def test_route_last_iteration_counts():
    assert flow.parse_route_violations(read("route.log")) == 3


def test_route_unfinished_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(read("route_unfinished.log"))


def test_route_without_count_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# cells without fill from the report metrics
def test_cell_count_without_fill():
    print("flow: cell count, fill taken off")
    text = '{"finish__design__instance__count": 45591, "finish__design__instance__count__class:fill_cell": 36175}'
    assert flow.parse_cell_count(text) == 9416


@pytest.mark.parametrize("text", ["{", '{"finish__design__instance__count": 45591}',
                                  '{"finish__design__instance__count": 100, '
                                  '"finish__design__instance__count__class:fill_cell": 200}'])
def test_cell_count_garbled_or_missing_fails(text):
    with pytest.raises(flow.BenchError):
        flow.parse_cell_count(text)


# power report in watts, figure in mW
def test_power_in_milliwatts():
    assert flow.parse_power(read("power.rpt")) == pytest.approx(8.602403, rel=1e-6)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "power_no_total.rpt"])
def test_power_garbled_or_missing_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_power(read(name))


def test_power_empty_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_power("")


# activity from a VCD
def test_vcd_density_and_duty():
    activity = flow.parse_vcd(read("window.vcd"), "dut", 0.0, 40.0)
    assert activity["clk"] == (pytest.approx(0.1), pytest.approx(0.25))
    assert activity["core.count[0]"] == (pytest.approx(0.1), pytest.approx(0.25))
    assert activity["core.count[1]"] == (pytest.approx(0.05), pytest.approx(0.25))
    assert activity["core.flag"] == (pytest.approx(0.05), pytest.approx(0.25))
    assert "outside_dut" not in activity and "bench.outside_dut" not in activity


def test_vcd_window_part():
    activity = flow.parse_vcd(read("window.vcd"), "dut", 12.0, 40.0)
    assert activity["core.count[0]"] == (pytest.approx(2 / 28), pytest.approx(5 / 28))
    assert activity["core.count[1]"] == (pytest.approx(1 / 28), pytest.approx(8 / 28))


def test_vcd_without_scope_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_vcd(read("window.vcd"), "nothing", 0.0, 40.0)


def test_vcd_without_timescale_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_vcd(read("window.vcd").replace("$timescale", "$comment"), "dut", 0.0, 40.0)


# bench output
def test_window_and_register_counts():
    text = "power_tb: window from 5676.000 ns\npower_tb: window to 21676.000 ns\n"
    assert flow.parse_window(text) == (5676.0, 21676.0)
    with pytest.raises(flow.BenchError):
        flow.parse_window("power_tb: window from 5676.000 ns\n")
    counts = "power: registers_from_simulation = 696\npower: registers_propagated = 18\n"
    assert flow.parse_register_counts(counts) == (696, 18)
    with pytest.raises(flow.BenchError):
        flow.parse_register_counts("power: registers_from_simulation = 696\n")


def test_logic_rtl_list():
    text = "LOGIC_RTL     := rtl/a.sv rtl/b.sv \\\n                 rtl/c.sv\nLOGIC_SOURCES := x\n"
    assert flow.parse_logic_rtl(text) == ["rtl/a.sv", "rtl/b.sv", "rtl/c.sv"]
    with pytest.raises(flow.BenchError):
        flow.parse_logic_rtl("LOGIC_SOURCES := x\n")


# constraint check
def test_check_setup_clean_passes():
    flow.parse_check_setup("\n\n")


def test_check_setup_findings_fail():
    with pytest.raises(flow.BenchError, match="unconstrained"):
        flow.parse_check_setup(read("check_setup_unconstrained.rpt"))


# a failed step or a missing result ends the bench with an error
def test_failed_step_raises(tmp_path):
    print("flow: a step that exits non-zero")
    with pytest.raises(flow.BenchError, match="exit code 1"):
        flow.run("failing step", ["false"], tmp_path / "step.log")


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    print("flow: no FLOW_HOME, bench exits 1")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1


def test_flow_without_results_fails(tmp_path, monkeypatch):
    print("flow: every make step passes but writes nothing")
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("%:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    with pytest.raises(flow.BenchError, match="missing result"):
        flow.run_flow(tmp_path / "run", {})


def test_main_reports_missing_result_as_failure(tmp_path, monkeypatch):
    print("flow: missing result, bench exits 1 and prints no figure")
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("%:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    assert not (tmp_path / "run" / "results.txt").exists()
