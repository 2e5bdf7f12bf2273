"""Logic bench: the self-checking loop logic bench, the reset test and the bring-up run, built from source."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

RTL = [
    "rtl/clock_gate.sv",
    "rtl/crossing.sv",
    "rtl/mash.sv",
    "rtl/reg_block.sv",
    "rtl/band_search.sv",
    "rtl/lock_detect.sv",
    "rtl/ssc_profile.sv",
    "rtl/sequencer.sv",
    "rtl/tonal_sweep_logic.sv",
]
BENCH = "tests/logic/logic_tb.sv"
RESET = "tests/logic/reset_tb.sv"
RESET_OUTPUTS = 10
DRIVER = "bringup/bringup.cpp"
HARNESS = "bringup/harness.cpp"
HEADER = "bringup/bringup.hpp"

# checks the bring-up run must hold, one for each required start
BRINGUP_REQUIRED = [
    "start returns ok with spreading",
    "spreading on",
    "start returns calibration_failed out of reach",
    "start returns lock_timeout without lock",
]


class BenchError(Exception):
    """A build, a run or its output that cannot be trusted."""


def parse_bench(text):
    """Failures and cases from the bench's output, whose last line is 'N passed, N failed'."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if not lines:
        raise BenchError("the bench printed nothing")
    last = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    if not last:
        raise BenchError(f"the bench's last line is not 'N passed, N failed': {lines[-1]!r}")
    passed, failed = int(last.group(1)), int(last.group(2))
    passes = sum(1 for line in lines if line.startswith("pass  "))
    fails = sum(1 for line in lines if line.startswith("FAIL  "))
    if (passes, fails) != (passed, failed):
        raise BenchError(f"the bench counted {passed} passed and {failed} failed, "
                         f"but printed {passes} pass and {fails} FAIL lines")
    case_lines = [line for line in lines if re.match(r"case \d+: ", line)]
    total = [re.fullmatch(r"(\d+) cases", line) for line in lines]
    total = [int(match.group(1)) for match in total if match]
    if len(total) != 1 or total[0] != len(case_lines):
        raise BenchError(f"the bench's case count {total} does not match its {len(case_lines)} case lines")
    if passed + failed == 0:
        raise BenchError("the bench ran no check")
    return {"failures": failed, "checks": passed + failed, "cases": total[0]}


def parse_bringup(text):
    """Failures, checks and cases of the bring-up harness, whose required checks must all be there."""
    figures = parse_bench(text)
    names = set()
    for line in text.splitlines():
        match = re.match(r"(?:pass|FAIL)  (.+?)(?:  |: |$)", line.strip())
        if match:
            names.add(match.group(1))
    missing = [name for name in BRINGUP_REQUIRED if name not in names]
    if missing:
        raise BenchError(f"the bring-up run has no check {', '.join(repr(name) for name in missing)}")
    return {f"bringup_{name}": value for name, value in figures.items()}


def parse_reset(text):
    """Unknown outputs from the reset test's output."""
    checked = re.findall(r"^(\d+) outputs checked$", text, re.MULTILINE)
    unknown = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(checked) != 1 or len(unknown) != 1:
        raise BenchError("the reset test did not print its two result lines")
    if int(checked[0]) != RESET_OUTPUTS:
        raise BenchError(f"the reset test checked {checked[0]} outputs, not {RESET_OUTPUTS}")
    named = re.findall(r"^unknown after reset: (\S+)$", text, re.MULTILINE)
    if len(named) != int(unknown[0]):
        raise BenchError("the reset test's count does not match the outputs it named")
    return {"reset_unknown_outputs": int(unknown[0])}


def run(command, log, step, timeout=None):
    """One build or run step; its output goes to a log in the run folder."""
    print(f"logic: {step}", flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{step}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{step} did not finish in {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{step} failed with exit code {result.returncode}, see {log}\n{tail}")
    return result.stdout


def main():
    root = Path(__file__).resolve().parent.parent
    if "SIGNOFF_DIR" in os.environ:
        folder = Path.cwd() / os.environ["SIGNOFF_DIR"]
    else:
        folder = root / "build" / "runs" / "logic" / "bench"
    os.chdir(root)
    for source in RTL + [BENCH, RESET, DRIVER, HARNESS, HEADER]:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: run folder {folder}")

    objects = folder / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "logic_tb", "--Mdir", str(objects)] + RTL + [BENCH],
        folder / "logic_tb.build.log", "building the bench in Verilator")
    output = run([str(objects / "Vlogic_tb"), "+verilator+quiet"], folder / "logic_tb.log",
                 "running the bench")
    figures = parse_bench(output)
    print(f"logic: {figures['checks']} checks in {figures['cases']} cases, {figures['failures']} failed")

    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + RTL + [RESET], folder / "reset_tb.build.log",
        "building the reset test in Icarus")
    output = run(["vvp", "-n", str(image)], folder / "reset_tb.log", "running the reset test")
    figures |= parse_reset(output)

    # bring-up code alone, then linked into the Verilated top as bus master
    run(["g++", "-std=c++17", "-Wall", "-Wextra", "-Wpedantic", "-Werror", "-c", DRIVER,
         "-o", str(folder / "bringup.o")], folder / "bringup_driver.build.log",
        "building the bring-up code alone with g++")
    harness = folder / "bringup"
    shutil.rmtree(harness, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "tonal_sweep_logic", "--Mdir", str(harness), "-o", "bringup_harness",
         "-CFLAGS", f"-std=c++17 -I{root / 'bringup'}",
         "-MAKEFLAGS", "CXX=g++", "-MAKEFLAGS", "LINK=g++", "-MAKEFLAGS", "OPT_FAST=-O0",
         "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O0"]
        + RTL + [str(root / HARNESS), str(root / DRIVER)],
        folder / "bringup.build.log", "building the bring-up harness on the Verilated top")
    output = run([str(harness / "bringup_harness")], folder / "bringup.log", "running the bring-up harness",
                 timeout=300)
    figures |= parse_bringup(output)
    print(f"logic: bring-up {figures['bringup_checks']} checks in {figures['bringup_cases']} cases, "
          f"{figures['bringup_failures']} failed")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for name in ("failures", "cases", "reset_unknown_outputs", "bringup_failures", "checks",
                 "bringup_checks", "bringup_cases", "cpu_s"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
