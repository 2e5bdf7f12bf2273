# Loop logic through the stock flow

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tonal_sweep_logic"
PLATFORM = "ihp-sg13g2"

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# make targets in order, the last one the final report with extraction
FLOW_STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]

FIGURES = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "route_violations", "logic_power_mw", "logic_cells",
           "dac_arrival_min_fast_ns", "dac_arrival_max_fast_ns",
           "dac_arrival_min_slow_ns", "dac_arrival_max_slow_ns"]

# share of registers whose activity must come from the simulation
MATCHED_SHARE = 0.9


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(step, command, log, cwd=ROOT, env=None):
    print(f"flow: {step}", flush=True)
    start = cpu_seconds()
    with open(log, "w") as stream:
        try:
            code = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                  stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise BenchError(f"{step}: cannot run {command[0]}: {error}")
    spent = cpu_seconds() - start
    print(f"flow: {step} done, {spent:.1f} CPU s", flush=True)
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise BenchError(f"{step} failed with exit code {code}, see {log}")
    return Path(log).read_text(errors="replace"), spent


# ---------------------------------------------------------------- parsing

def parse_logic_rtl(text):
    """Source files of LOGIC_RTL in rtl/logic.mk, continuation lines joined."""
    joined = text.replace("\\\n", " ")
    match = re.search(r"^LOGIC_RTL\s*:?=\s*(.+)$", joined, re.MULTILINE)
    if not match or not match.group(1).split():
        raise BenchError("rtl/logic.mk: no LOGIC_RTL list")
    return match.group(1).split()


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not finite")
    return value


def timing_value(text, name, what):
    """The one value of a 'timing: NAME = VALUE' line."""
    values = re.findall(rf"^timing: {name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"timing output: {len(values)} {what} lines, expected one")
    return finite(values[0], what)


def parse_timing(text):
    """Worst setup and hold slack in ns from the timing script's output."""
    return tuple(timing_value(text, f"{kind}_slack", f"{kind} slack") for kind in ("setup", "hold"))


def parse_dac_arrival(text):
    """Earliest and latest DAC pin arrival in ns after the fdiv port edge."""
    earliest, latest = (timing_value(text, f"dac_arrival_{side}", f"DAC arrival {side}") for side in ("min", "max"))
    if earliest > latest:
        raise BenchError(f"timing output: DAC arrival min {earliest} above max {latest}")
    return earliest, latest


def parse_route_violations(text):
    """Violations left after the last detailed routing iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise BenchError("route log: no violation count")
    if "Complete detail routing" not in text:
        raise BenchError("route log: detailed routing did not complete")
    return int(counts[-1])


def parse_cell_count(text):
    """Placed cells without fill from the flow's final report metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"report metrics: not JSON ({error})")
    total = metrics.get("finish__design__instance__count")
    fill = metrics.get("finish__design__instance__count__class:fill_cell")
    if not isinstance(total, int) or not isinstance(fill, int):
        raise BenchError("report metrics: no instance or fill count")
    if fill > total:
        raise BenchError(f"report metrics: {fill} fill cells of {total} instances")
    return total - fill


def parse_check_setup(text):
    """check_setup -verbose prints nothing when every path is constrained."""
    findings = [line.strip() for line in text.splitlines() if line.strip()]
    if findings:
        raise BenchError(f"check_setup: {findings[0]} ({len(findings)} lines)")


def parse_power(text):
    """Total power in mW from an OpenSTA power report in watts."""
    if "(Watts)" not in text:
        raise BenchError("power report: no header in watts")
    lines = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(lines) != 1:
        raise BenchError(f"power report: {len(lines)} Total lines, expected one")
    fields = lines[0].split()
    if len(fields) < 5:
        raise BenchError(f"power report: short Total line '{lines[0].strip()}'")
    watts = finite(fields[4], "total power")
    if watts <= 0:
        raise BenchError(f"power report: total power {watts} W")
    return watts * 1e3


def parse_register_counts(text):
    counts = {}
    for key in ("registers_from_simulation", "registers_propagated"):
        values = re.findall(rf"^power: {key} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"power output: no {key} line")
        counts[key] = int(values[0])
    return counts["registers_from_simulation"], counts["registers_propagated"]


def parse_window(text):
    """Start and end of the activity window in ns from the power bench."""
    start = re.findall(r"^power_tb: window from (\S+) ns", text, re.MULTILINE)
    end = re.findall(r"^power_tb: window to (\S+) ns", text, re.MULTILINE)
    if len(start) != 1 or len(end) != 1:
        raise BenchError("power bench: no complete activity window")
    begin, finish = finite(start[0], "window start"), finite(end[0], "window end")
    if finish <= begin:
        raise BenchError(f"power bench: empty window {begin} to {finish} ns")
    return begin, finish


def _bit_names(name, reference_range, size):
    if size == 1 and not reference_range:
        return [name]
    match = re.fullmatch(r"\[(-?\d+):(-?\d+)\]", reference_range or "")
    if not match:
        if size == 1 and re.fullmatch(r"\[(-?\d+)\]", reference_range or ""):
            return [f"{name}{reference_range}"]
        return None
    msb, lsb = int(match.group(1)), int(match.group(2))
    step = -1 if msb >= lsb else 1
    indices = list(range(msb, lsb + step, step))
    if len(indices) != size:
        return None
    return [f"{name}[{index}]" for index in indices]


def parse_vcd(text, root, begin_ns, end_ns):
    """Toggle density (per ns) and duty of every bit below the scope root.

    Names are dotted paths below root with the bit index, as the flattened
    netlist names its registers."""
    scale_match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale_match:
        raise BenchError("vcd: no timescale")
    unit = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[scale_match.group(2)]
    tick_ns = int(scale_match.group(1)) * unit

    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise BenchError("vcd: no end of definitions")
    scopes = []
    bits = {}
    for match in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.DOTALL):
        kind, fields = match.group(1), match.group(2).split()
        if kind == "scope":
            scopes.append(fields[1])
        elif kind == "upscope":
            scopes.pop()
        else:
            if root not in scopes:
                continue
            size, code, name = int(fields[1]), fields[2], fields[3]
            reference_range = fields[4] if len(fields) > 4 else ""
            names = _bit_names(name, reference_range, size)
            if names is None:
                continue
            path = ".".join(scopes[scopes.index(root) + 1:])
            names = [f"{path}.{bit}" if path else bit for bit in names]
            bits.setdefault(code, []).append(names)
    if not bits:
        raise BenchError(f"vcd: no signals below scope {root}")

    # per code: list of bit states, high time and toggles
    state = {code: None for code in bits}
    high = {code: None for code in bits}
    toggles = {code: None for code in bits}
    since = {code: None for code in bits}
    now = 0.0
    window = end_ns - begin_ns

    def width(code):
        return len(bits[code][0])

    def account(code, until):
        start = max(since[code], begin_ns)
        stop = min(until, end_ns)
        if stop > start:
            for index, value in enumerate(state[code]):
                if value == "1":
                    high[code][index] += stop - start

    def change(code, value):
        count = width(code)
        if len(value) < count:
            pad = value[0] if value[0] in "xzXZ" else "0"
            value = pad * (count - len(value)) + value
        value = value[-count:]
        if state[code] is None:
            state[code] = value
            high[code] = [0.0] * count
            toggles[code] = [0] * count
            since[code] = now
            return
        account(code, now)
        if begin_ns <= now <= end_ns:
            for index, (old, new) in enumerate(zip(state[code], value)):
                if old != new and {old, new} == {"0", "1"}:
                    toggles[code][index] += 1
        state[code] = value
        since[code] = now

    for token in body.split("\n"):
        token = token.strip()
        if not token or token.startswith("$"):
            continue
        if token[0] == "#":
            now = int(token[1:]) * tick_ns
        elif token[0] in "bBrR":
            value, _, code = token[1:].partition(" ")
            if code in bits and token[0] in "bB":
                change(code, value.strip())
        elif token[0] in "01xzXZ":
            code = token[1:]
            if code in bits:
                change(code, token[0])
    activity = {}
    for code, groups in bits.items():
        if state[code] is None:
            continue
        account(code, end_ns)
        for names in groups:
            for index, name in enumerate(names):
                activity[name] = (toggles[code][index] / window, high[code][index] / window)
    return activity


def activity_tcl(activity):
    lines = ["# register activity from the power bench", "set activity [dict create]"]
    for name in sorted(activity):
        density, duty = activity[name]
        lines.append(f"dict set activity {{{name}}} {{{density:.6g} {duty:.6g}}}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- steps

def flow_paths(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "results" / tail, work / "logs" / tail, work / "reports" / tail


def run_flow(folder, costs):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not name an OpenROAD flow with a Makefile")
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results, logs, _ = flow_paths(work)
    targets = {step: step for step in FLOW_STEPS}
    # the final report and extraction, without streaming the GDS
    targets["finish"] = str(logs / "6_report.log")
    for step in FLOW_STEPS:
        command = ["make", "-f", str(Path(flow_home) / "Makefile"),
                   f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", targets[step]]
        _, costs[step] = run(f"flow {step}", command, folder / f"flow_{step}.log")
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise BenchError(f"flow: missing result {results / name}")
    return work


def corner_timing(folder, work, corner, costs):
    results, _, _ = flow_paths(work)
    reports = folder / f"timing_{corner}"
    reports.mkdir(exist_ok=True)
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    env = dict(os.environ, LOGIC_LIBERTY=str(platform / "lib" / CORNER_LIBERTY[corner]),
               LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
               LOGIC_SDC=str(FLOW / "tonal_sweep_logic.sdc"), LOGIC_REPORTS=str(reports))
    text, costs[f"timing {corner}"] = run(
        f"timing at {corner}", ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
        folder / f"timing_{corner}.log", env=env)
    for name in ("setup.rpt", "hold.rpt"):
        if not (reports / name).is_file() or "slack" not in (reports / name).read_text():
            raise BenchError(f"timing at {corner}: report {name} missing or without paths")
    if not (reports / "check_setup.rpt").is_file():
        raise BenchError(f"timing at {corner}: no check_setup report")
    parse_check_setup((reports / "check_setup.rpt").read_text())
    setup, hold = parse_timing(text)
    earliest, latest = parse_dac_arrival(text)
    print(f"flow: {corner} setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    print(f"flow: {corner} DAC pins change {earliest:.3f} to {latest:.3f} ns after fdiv", flush=True)
    return setup, hold, earliest, latest


def logic_power(folder, work, costs):
    results, _, _ = flow_paths(work)
    sources = [str(ROOT / name) for name in parse_logic_rtl((ROOT / "rtl" / "logic.mk").read_text())]
    simulation = folder / "power_tb.vvp"
    vcd = folder / "power.vcd"
    _, costs["power simulation build"] = run(
        "power simulation build", ["iverilog", "-g2012", "-o", str(simulation), *sources,
                                   str(FLOW / "power_tb.sv")], folder / "power_build.log")
    text, costs["power simulation"] = run(
        "power simulation", ["vvp", "-n", str(simulation), f"+vcd={vcd}"], folder / "power_sim.log")
    if "$finish called" not in text and "power_tb: window to" not in text:
        raise BenchError("power simulation: did not reach the end of its window")
    begin, end = parse_window(text)
    activity = parse_vcd(vcd.read_text(), "dut", begin, end)
    (folder / "activity.tcl").write_text(activity_tcl(activity))

    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    env = dict(os.environ, LOGIC_LIBERTY=str(platform / "lib" / TYPICAL_LIBERTY),
               LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
               LOGIC_ACTIVITY=str(folder / "activity.tcl"), LOGIC_REPORTS=str(folder))
    text, costs["power"] = run(
        "power at typical", ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "power.tcl")],
        folder / "power.log", env=env)
    matched, propagated = parse_register_counts(text)
    if matched < MATCHED_SHARE * (matched + propagated):
        raise BenchError(f"power: only {matched} of {matched + propagated} registers have simulated activity")
    report = folder / "power.rpt"
    if not report.is_file():
        raise BenchError("power: no report")
    power = parse_power(report.read_text())
    window_cycles = round((end - begin) / 8.0)
    source = (f"simulation of flow/power_tb.sv, locked and spreading, {window_cycles} reference cycles; "
              f"{matched} of {matched + propagated} registers annotated, the rest and all gates propagated")
    return power, source


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "flow-bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    costs = {}
    try:
        work = run_flow(folder, costs)
        _, logs, _ = flow_paths(work)
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise BenchError(f"flow: missing {route_log}")
        figures = {"route_violations": parse_route_violations(route_log.read_text(errors="replace"))}
        print(f"flow: {figures['route_violations']} violations after detailed routing", flush=True)
        metrics = logs / "6_report.json"
        if not metrics.is_file():
            raise BenchError(f"flow: missing {metrics}")
        figures["logic_cells"] = parse_cell_count(metrics.read_text())
        print(f"flow: {figures['logic_cells']} cells without fill", flush=True)
        for corner in ("slow", "fast"):
            setup, hold, earliest, latest = corner_timing(folder, work, corner, costs)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            figures[f"dac_arrival_min_{corner}_ns"] = earliest
            figures[f"dac_arrival_max_{corner}_ns"] = latest
        figures["logic_power_mw"], source = logic_power(folder, work, costs)
    except BenchError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    print("flow: CPU seconds " + ", ".join(f"{step} {spent:.0f}" for step, spent in costs.items()))
    print(f"flow: total {sum(costs.values()):.0f} CPU s")
    print(f"activity source: {source}")
    lines = [f"{name} = {figures[name]}" if isinstance(figures[name], int) else f"{name} = {figures[name]:.4f}"
             for name in FIGURES]
    (folder / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
