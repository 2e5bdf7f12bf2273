"""Known answers for the crossing runs' figures and verdicts."""

import pytest

from benches import crossings

LOG = """run_deck: pfd
net_width_p0030_ps = 29.5
outside_p0030 = 0
startup_s           =  6.819276e-08 targ=  2.682280e-07 trig=  2.000353e-07
power_mw = 0.41
power_mw = 0.43
"""


def test_figures_of_log():
    print("crossings: figures from a log, the later line winning")
    found = crossings.figures_of(LOG)
    assert found["net_width_p0030_ps"] == pytest.approx(29.5)
    assert found["startup_s"] == pytest.approx(6.819276e-08, rel=1e-6, abs=0)
    assert found["power_mw"] == pytest.approx(0.43)


@pytest.mark.parametrize("low, high, spread", [(0.9, 1.1, 10.0), (1.1, 0.9, -10.0)])
def test_dac_gain_spread(low, high, spread):
    print(f"crossings: DAC gains {low} and {high} give a spread of {spread}%")
    found = crossings.derive("charge_pump", {"dac_gain_min": low, "dac_gain_max": high})
    assert found["dac_gain_spread_pct"] == pytest.approx(spread)


def test_dac_gain_spread_of_negative_mean_is_worst():
    print("crossings: a DAC gain mean at or below zero misses its budget")
    found = crossings.derive("charge_pump", {"dac_gain_min": -0.5, "dac_gain_max": 0.4})
    budget = next(item for item in crossings.BUDGETS if item.figure == "dac_gain_spread_pct")
    assert budget.judge("slow_cold", found) == "missed"


@pytest.mark.parametrize("first, second", [(44.0, 52.0), (52.0, 44.0)])
def test_worst_duty_cycle_in_both_orders(first, second):
    print(f"crossings: duty cycles {first} and {second}, the least and greatest")
    found = crossings.derive("divider", {"band0_low_out_duty_pct": first, "band7_high_out_duty_pct": second})
    assert found["out_duty_min_pct"] == 44.0
    assert found["out_duty_max_pct"] == 52.0
    chain = crossings.derive("divider_chain", {"in3000mhz_drop0mv_peak110mv_duty_pct": first,
                                               "in4000mhz_drop400mv_peak330mv_duty_pct": second})
    assert (chain["duty_min_pct"], chain["duty_max_pct"]) == (44.0, 52.0)


def flags(window_ns):
    return {f"outside_{tag}": float(abs(offset) >= window_ns) for tag, offset in crossings.PFD_OFFSETS.items()}


@pytest.mark.parametrize("window, expected", [(1.0, (0.6, 1.0)), (0.3, (0.1, 0.3))])
def test_detector_window(window, expected):
    print(f"crossings: a detector flagging from {window} ns")
    assert crossings.outside_window(flags(window)) == pytest.approx(expected)


def test_detector_window_needs_every_offset():
    print("crossings: a detector log without every offset gives no window")
    partial = flags(1.0)
    del partial["outside_p2000"]
    assert crossings.outside_window(partial) is None


def test_budget_verdicts():
    print("crossings: limits below and above, typical-only budgets, missing figures")
    low = crossings.Budget("vco", "overlap_min_pct", low=20)
    high = crossings.Budget("vco", "cover_low_ghz", high=3.42)
    typical = crossings.Budget("bias", "power_mw", high=1, typical=True)
    assert low.judge("fast_hot", {"overlap_min_pct": 21}) == "met"
    assert low.judge("fast_hot", {"overlap_min_pct": 19}) == "missed"
    assert high.judge("fast_hot", {"cover_low_ghz": 3.5}) == "missed"
    assert high.judge("fast_hot", {"cover_low_ghz": 3.3}) == "met"
    assert typical.judge("slow_cold", {"power_mw": 2}) == "shown"
    assert typical.judge("tt", {"power_mw": 2}) == "missed"
    assert low.judge("tt", {}) == "missing"
    assert low.judge("tt", {"overlap_min_pct": float("nan")}) == "missed"


def test_first_error_line():
    print("crossings: the first simulator error line of a log")
    text = "vco: band 1 of 8\nError: Timestep too small\nmore\n"
    assert crossings.first_error(text) == "Error: Timestep too small"
    assert crossings.first_error("vco: band 1 of 8\n") == ""


def test_missing_header_fails(tmp_path, monkeypatch):
    print("crossings: a missing or garbled corner header stops the script")
    monkeypatch.setattr(crossings, "CORNERS", tmp_path)
    with pytest.raises(crossings.RunError):
        crossings.header_of("nokit")
    (tmp_path / "bare.spice").write_text("* no supplies\n.temp 27\n")
    with pytest.raises(crossings.RunError):
        crossings.header_of("bare")


def test_deck_gets_header_and_extracted_divider():
    print("crossings: the header follows the title, and div2_cml comes from the extracted netlist")
    text = crossings.deck_text("div2_cml.sp", ".temp -40\n", "/x/div2_cml.spice")
    lines = text.splitlines()
    assert lines[1] == ".temp -40"
    assert ".include /x/div2_cml.spice" in text
    assert crossings.SCHEMATIC_DIVIDER not in text


def test_garbled_record_fails(tmp_path, monkeypatch):
    print("crossings: a garbled result file stops the summary")
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "slow_cold" / "bias").mkdir(parents=True)
    (tmp_path / "slow_cold" / "bias" / "result.json").write_text("{not json")
    with pytest.raises(crossings.RunError):
        crossings.load_records(["slow_cold"])


def test_summary_marks_misses():
    print("crossings: a missed figure is bold and a crash is named")
    records = {
        ("slow_cold", "bias"): {"corner": "slow_cold", "state": "ran", "cpu_s": 9.0,
                                "figures": {"icp_r1_spread_pct": 7.5}, "verdicts": {}},
        ("fast_hot", "bias"): {"corner": "fast_hot", "state": "crash", "cpu_s": 1.0, "figures": {}, "verdicts": {}},
    }
    table = crossings.summary(["slow_cold", "fast_hot"], records)
    row = next(line for line in table.splitlines() if "icp_r1_spread_pct" in line)
    assert "**7.5**" in row
    assert "crash" in row


def test_one_scan_end_is_expected():
    print("crossings: one failed measure at the end of an edge scan is no error, a second one is")
    line = "Error: measure  up  when(WHEN) : out of interval\n"
    assert crossings.first_error("pulses\n" + line, "out_buffer") == ""
    assert crossings.first_error(line + line, "out_buffer") == line.strip()
    assert crossings.first_error(line, "pfd") == line.strip()


def test_pump_idle_current_by_level():
    print("crossings: the pump's idle current is kept for each vctrl level")
    text = ("charge_pump bench: vctrl 1.25 V, 12 DAC codes\nidle                =  1.5e-08 from=  1e-08 to=  2e-08\n"
            "charge_pump bench: vctrl 2.1 V, 12 DAC codes\nidle                =  4.1e-06 from=  1e-08 to=  2e-08\n"
            "charge_pump bench: vctrl 0.4 V, 12 DAC codes\nno transient\n")
    found = crossings.figures_of(text)
    assert found["idle_vc125_ua"] == pytest.approx(0.015)
    assert found["idle_vc210_ua"] == pytest.approx(4.1)
    assert "idle_vc040_ua" not in found
    assert "idle" not in found


def test_mended_bench_keeps_its_budgets():
    print("crossings: a mended run is judged by its bench's budgets")
    figures = {"count_errors": 1.0}
    verdicts = dict((budget.figure, verdict) for budget, verdict in crossings.judge("slow_cold", "mmd_rshunt", figures))
    assert verdicts["count_errors"] == "missed"
    assert crossings.base_of("divider_chain_rshunt") == "divider_chain"
    with pytest.raises(crossings.RunError):
        crossings.base_of("nokit")
