"""Known answers for the logic bench's output parsing."""

import pytest

from benches import logic


def bench_text(passes, fails, cases, declared=None, last=None):
    lines = []
    for number in range(1, cases + 1):
        lines.append(f"case {number}: case {number}")
    lines += [f"pass  check {index}  detail" for index in range(passes)]
    lines += [f"FAIL  check {index}  detail" for index in range(fails)]
    lines.append(f"{cases if declared is None else declared} cases")
    lines.append(last if last is not None else f"{passes} passed, {fails} failed")
    return "\n".join(lines) + "\n"


def reset_text(unknown, checked=10):
    lines = [f"unknown after reset: output{index}" for index in range(unknown)]
    lines += [f"{checked} outputs checked", f"reset_unknown_outputs = {unknown}"]
    return "\n".join(lines) + "\n"


def test_counts_failures_and_cases():
    figures = logic.parse_bench(bench_text(180, 2, 13))
    assert figures == {"failures": 2, "checks": 182, "cases": 13}


def test_passes_and_failures_not_swapped():
    figures = logic.parse_bench(bench_text(3, 179, 6))
    assert figures["failures"] == 179
    assert figures["cases"] == 6


def test_last_line_must_be_the_summary():
    text = bench_text(10, 0, 2) + "- tests/logic/logic_tb.sv:936: Verilog $finish\n"
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_summary_must_match_the_check_lines():
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_text(10, 0, 2, last="10 passed, 1 failed"))


def test_case_count_must_match_the_case_lines():
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_text(10, 0, 3, declared=4))


def test_empty_or_garbled_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")
    with pytest.raises(logic.BenchError):
        logic.parse_bench("Segmentation fault\n")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_text(0, 0, 0))


def test_reset_counts_unknown_outputs():
    assert logic.parse_reset(reset_text(0)) == {"reset_unknown_outputs": 0}
    assert logic.parse_reset(reset_text(3)) == {"reset_unknown_outputs": 3}


def test_reset_needs_every_output_checked():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(reset_text(0, checked=9))
    with pytest.raises(logic.BenchError):
        logic.parse_reset(reset_text(0, checked=11))


def test_reset_garbled_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset("10 outputs checked\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown after reset: band\n10 outputs checked\nreset_unknown_outputs = 0\n")
