"""Block benches at the corner crossings."""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ngspice  # noqa: E402

ROOT = ngspice.ROOT
CORNERS = ROOT / "benches" / "corners"
FOLDER = ROOT / "build" / "runs" / "crossings"
EXTRACTED = ROOT / "build" / "extracted" / "div2_cml.spice"
SCHEMATIC_DIVIDER = ".include circuits/div2_cml.spice"
CROSSINGS = ("slow_cold", "fast_hot", "slow_fast_passives", "fast_slow_passives")

# One run of a bench may hang on a time step; past this many wall minutes it is stopped and recorded.
HANG_MINUTES = 60

# bench: block, and either a deck under benches/ or a command
# The divider chain runs only when named, because with its real loads one run takes about 47 CPU minutes cold.
BENCHES = {
    "vco": {"block": "vco", "deck": "vco.sp"},
    "charge_pump": {"block": "charge_pump", "deck": "charge_pump.sp"},
    "divider": {"block": "div2_cml", "command": "divider.py"},
    "div2": {"block": "div2_cml", "deck": "div2_cml.sp"},
    "divider_chain": {"block": "cml2cmos", "deck": "divider_chain.sp", "named": True},
    "mmd": {"block": "mmd", "deck": "mmd.sp"},
    "out_buffer": {"block": "out_buffer", "deck": "out_buffer.sp"},
    "pfd": {"block": "pfd", "deck": "pfd.sp"},
    "bias": {"block": "bias", "deck": "bias.sp"},
    "loop_filter": {"block": "loop_filter", "deck": "loop_filter.sp"},
}

# mended runs, made where the plain bench failed, or named on the command line
# A 1e12 ohm shunt on every node gives nodes that only leakage sets a DC path, so the operating point
# exists at -40 C; it moves no edge, since it discharges 1 fF in a millisecond.
MENDED = {
    "mmd_rshunt": {"block": "mmd", "deck": "mmd.sp", "base": "mmd", "options": ".options rshunt=1e12"},
    "divider_chain_rshunt": {"block": "cml2cmos", "deck": "divider_chain.sp", "base": "divider_chain",
                             "options": ".options rshunt=1e12"},
    "charge_pump_rshunt": {"block": "charge_pump", "deck": "charge_pump.sp", "base": "charge_pump",
                           "options": ".options rshunt=1e12"},
}


def spec_of(bench):
    if bench in BENCHES:
        return BENCHES[bench]
    if bench in MENDED:
        return MENDED[bench]
    raise RunError(f"unknown bench {bench}")


def base_of(bench):
    return spec_of(bench).get("base", bench)


class Budget:
    """A limit on one figure; a budget given at typical is judged at tt only."""

    def __init__(self, bench, figure, low=None, high=None, text="", typical=False):
        self.bench, self.figure, self.low, self.high = bench, figure, low, high
        self.text, self.typical = text, typical

    def judge(self, corner, figures):
        """'met', 'missed', 'missing' or 'shown' (not judged at this corner)."""
        if self.figure not in figures:
            return "missing"
        if self.typical and corner != "tt":
            return "shown"
        value = figures[self.figure]
        if self.low is not None and not value >= self.low:
            return "missed"
        if self.high is not None and not value <= self.high:
            return "missed"
        return "met"


BUDGETS = [
    # VCO: coverage and overlap rows, Kvco within 20% of its 165 MHz/V design, stresses
    Budget("vco", "cover_low_ghz", high=3.42, text="at most 3.42 GHz"),
    Budget("vco", "cover_high_ghz", low=3.58, text="at least 3.58 GHz"),
    Budget("vco", "overlap_min_pct", low=20, text="at least 20%"),
    Budget("vco", "kvco_lock_min_mhz_per_v", low=132, text="at least 132 MHz/V (165 less 20%)"),
    Budget("vco", "kvco_lock_max_mhz_per_v", high=198, text="at most 198 MHz/V (165 and 20%)"),
    Budget("vco", "swing_min_v", low=0.075, text="at least 0.075 V, the divider's swing limit"),
    Budget("vco", "swing_max_v"),
    Budget("vco", "vce_peak_v", high=1.6, text="under 1.6 V"),
    Budget("vco", "varactor_oxide_peak_v", text="thick oxide, no lv limit"),
    Budget("vco", "bank_oxide_peak_v", high=1.32, text="at most 1.32 V (lv switches)"),
    Budget("vco", "kvco_drift_min_mhz_per_v"),
    Budget("vco", "kvco_drift_max_mhz_per_v"),
    Budget("vco", "vctrl_load_pf"),
    # pump: the plan's targets (design review M1 to M5, M20, M23, M24), as the pump rows of tonal_sweep.toml
    Budget("charge_pump", "failed_levels", high=0, text="0 (every vctrl level runs)"),
    Budget("charge_pump", "up_vc125_ua", text="250 uA at typical"),
    Budget("charge_pump", "down_vc125_ua", text="250 uA at typical"),
    Budget("charge_pump", "mismatch_max_pct", high=2, text="within 2%"),
    Budget("charge_pump", "pgate_headroom_min_v", low=0.2, text="at least 0.2 V from either rail"),
    Budget("charge_pump", "leak_max_na", high=10, text="under 10 nA"),
    Budget("charge_pump", "mismatch_vc210_pct", high=2, low=-2, text="within 2%"),
    Budget("charge_pump", "mismatch_vc040_pct", high=2, low=-2, text="within 2%"),
    Budget("charge_pump", "reset_charge_max_fc", high=6, text="within 6 fC"),
    Budget("charge_pump", "dac_zero_offset_max_lsb", high=0.5, text="within 0.5 LSB"),
    Budget("charge_pump", "dac_wrong_sign", high=0, text="0"),
    Budget("charge_pump", "dac_gain_min"),
    Budget("charge_pump", "dac_gain_max"),
    Budget("charge_pump", "dac_gain_spread_pct", high=6, text="within 6%, 3% of one trim each way"),
    Budget("charge_pump", "dac_gain_error_window_pct", high=3, text="within 3% of trim 18, 0.8 to 1.7 V"),
    Budget("charge_pump", "dac_gain_error_ends_pct", high=8, text="within 8% of trim 18, 0.4 and 2.1 V"),
    Budget("charge_pump", "dac_split_sign_pct", high=1, text="within 1%"),
    Budget("charge_pump", "dac_split_size_pct", high=1, text="within 1%"),
    Budget("charge_pump", "icp_run_shift_pct", text="Icp after 16 strobes of code 17"),
    Budget("charge_pump", "cal_error_mv"),
    Budget("charge_pump", "avdd_power_mw"),
    # first divider on the transistor VCO, and its sensitivity
    Budget("divider", "edge_errors", high=0, text="0"),
    Budget("divider", "divider_edge_errors", high=0, text="0"),
    Budget("divider", "converter_edge_errors", high=0, text="0"),
    Budget("divider", "least_tank_peak_mv"),
    Budget("divider", "out_duty_min_pct", low=45, text="45 to 55%"),
    Budget("divider", "out_duty_max_pct", high=55, text="45 to 55%"),
    Budget("div2", "min_swing_mv", high=75, text="at most 75 mV"),
    Budget("divider_chain", "edge_errors", high=0, text="0"),
    Budget("divider_chain", "duty_min_pct", low=45, text="45 to 55%"),
    Budget("divider_chain", "duty_max_pct", high=55, text="45 to 55%"),
    Budget("divider_chain", "div_power_max_mw", high=7.5, text="7.5 mW at typical", typical=True),
    Budget("divider_chain", "conv_power_max_mw", high=2, text="2 mW at typical", typical=True),
    # feedback divider, output buffer, detector
    Budget("mmd", "count_errors", high=0, text="0"),
    Budget("mmd", "strobe_width_ps", text="one input period, 571 ps"),
    Budget("mmd", "strobe_to_fdiv_ps"),
    Budget("mmd", "fdiv_delay_ps"),
    Budget("mmd", "power_mw", high=2.5, text="2.5 mW at typical", typical=True),
    Budget("out_buffer", "runt_pulses", high=0, text="0"),
    Budget("out_buffer", "rise_2080_ps", high=60, text="under 60 ps"),
    Budget("out_buffer", "fall_2080_ps", high=60, text="under 60 ps"),
    Budget("out_buffer", "start_delay_ns"),
    Budget("out_buffer", "power_mw", high=2, text="2 mW at typical", typical=True),
    Budget("pfd", "net_width_p0030_ps", low=15, text="at least half of a 30 ps lead (no dead zone)"),
    Budget("pfd", "net_width_m0030_ps", high=-15, text="at least half of a 30 ps lag (no dead zone)"),
    Budget("pfd", "up_min_width_ps"),
    Budget("pfd", "outside_window_low_ns", low=0.6, text="above 0.571 ns (1.0 ns at fast)"),
    Budget("pfd", "outside_window_high_ns"),
    Budget("pfd", "power_mw", high=0.5, text="0.5 mW at typical", typical=True),
    # bias and filter
    Budget("bias", "ibias_cp_ua"),
    Budget("bias", "vmid_v"),
    Budget("bias", "icp_r1_mv"),
    Budget("bias", "icp_r1_spread_pct", high=5, text="within 5% over temperature"),
    Budget("bias", "startup_s"),
    Budget("bias", "power_mw", high=1, text="1 mW at typical", typical=True),
    Budget("loop_filter", "r1_kohm", text="7 kohm as built"),
    Budget("loop_filter", "c1_pf", text="85 pF as built"),
    Budget("loop_filter", "c2_pf", text="1.05 pF as built"),
    Budget("loop_filter", "r3_kohm", text="2 kohm as built"),
    Budget("loop_filter", "crossover_kvco105_mhz", low=0.825, high=2.175, text="0.825 to 2.175 MHz"),
    Budget("loop_filter", "crossover_kvco192_mhz", low=0.825, high=2.175, text="0.825 to 2.175 MHz"),
    Budget("loop_filter", "margin_kvco105_deg", low=50, text="at least 50 degrees"),
    Budget("loop_filter", "margin_kvco192_deg", low=50, text="at least 50 degrees"),
]

# A bench that scans edges until a measure fails ends its scan with one such error line, which is expected.
SCAN_END = {
    "mmd": re.compile(r"^Error: measure\s+crossing\s+when\(WHEN\) : out of interval$"),
    "out_buffer": re.compile(r"^Error: measure\s+(up|down)\s+when\(WHEN\) : out of interval$"),
}

PFD_OFFSETS = {"m2000": -2.0, "m1300": -1.3, "m1000": -1.0, "m0600": -0.6, "m0300": -0.3, "m0100": -0.1, "m0030": -0.03,
               "0000": 0.0, "p0030": 0.03, "p0100": 0.1, "p0300": 0.3, "p0600": 0.6, "p1000": 1.0, "p1300": 1.3, "p2000": 2.0}


class RunError(Exception):
    """A garbled input or a run that cannot be set up."""


# figures

def figures_of(text):
    """{name: value} of the 'name = number' lines of a log, later lines winning.

    The pump bench measures its idle current under one name at each vctrl level, so each level's
    value is kept under a name of its own.
    """
    found = ngspice.values(text)
    found.pop("idle", None)
    for section in re.finditer(r"(?ms)^charge_pump bench: vctrl ([\d.]+) V.*?(?=^charge_pump bench: vctrl |\Z)", text):
        idle = re.search(r"(?m)^idle\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", section.group(0))
        if idle:
            found[f"idle_vc{round(float(section.group(1)) * 100):03d}_ua"] = float(idle.group(1)) * 1e6
    return found


def derive(bench, figures):
    """Figures made from several printed ones: worst duty cycles, DAC gain spread, detector window."""
    found = dict(figures)
    bench = base_of(bench)
    if bench == "charge_pump" and "dac_gain_min" in found and "dac_gain_max" in found:
        low, high = found["dac_gain_min"], found["dac_gain_max"]
        # a mean gain at or below zero has no spread about it, and counts as the worst
        found["dac_gain_spread_pct"] = 100 * (high - low) / (high + low) if high + low > 0 else float("inf")
    if bench == "divider":
        duty = [value for name, value in found.items() if name.endswith("_out_duty_pct")]
        if duty:
            found["out_duty_min_pct"], found["out_duty_max_pct"] = min(duty), max(duty)
    if bench == "divider_chain":
        duty = [value for name, value in found.items() if name.startswith("in") and name.endswith("_duty_pct")]
        if duty:
            found["duty_min_pct"], found["duty_max_pct"] = min(duty), max(duty)
        for key in ("div_power", "conv_power"):
            values = [value for name, value in found.items() if name.startswith("in") and name.endswith(f"_{key}_mw")]
            if values:
                found[f"{key}_max_mw"] = max(values)
    if bench == "pfd":
        window = outside_window(found)
        if window:
            found["outside_window_low_ns"], found["outside_window_high_ns"] = window
    return found


def outside_window(figures):
    """(largest offset not flagged, least offset flagged) in ns, over both signs, or None.

    Every offset up to the first must leave outside low and every offset from the second on must
    raise it; a flag that comes and goes gives a first value above the second.
    """
    flags = [(abs(offset), figures[f"outside_{tag}"]) for tag, offset in PFD_OFFSETS.items() if f"outside_{tag}" in figures]
    if len(flags) < len(PFD_OFFSETS):
        return None
    quiet = [offset for offset, flag in flags if flag < 0.5]
    raised = [offset for offset, flag in flags if flag >= 0.5]
    return (max(quiet) if quiet else 0.0, min(raised) if raised else float("inf"))


def first_error(text, bench=None):
    """The first line of a log that reports a simulator error, or '', past one expected scan end."""
    scan_end = SCAN_END.get(base_of(bench)) if bench else None
    allowed = 1 if scan_end else 0
    for found in ngspice.ERROR.finditer(text):
        start = text.rfind("\n", 0, found.start()) + 1
        end = text.find("\n", found.end())
        line = text[start:end if end >= 0 else None].strip()
        if allowed and scan_end.match(line):
            allowed -= 1
            continue
        return line
    return ""


def judge(corner, bench, figures):
    """[(budget, verdict)] for a bench's figures at one corner."""
    return [(budget, budget.judge(corner, figures)) for budget in BUDGETS if budget.bench == base_of(bench)]


# runs

def header_of(corner):
    path = CORNERS / f"{corner}.spice"
    if not path.is_file():
        raise RunError(f"no corner header {path}")
    text = path.read_text()
    for name in ("avdd", "vdd"):
        if not re.search(rf"(?im)^\.param\b.*\b{name}\s*=", text):
            raise RunError(f"{path}: sets no {name}")
    if not re.search(r"(?im)^\.temp\s+-?\d", text):
        raise RunError(f"{path}: sets no temperature")
    return text


def deck_text(deck, header, extracted):
    """The bench deck with the corner header after its title, div2_cml extracted where it is included."""
    lines = (ROOT / "benches" / deck).read_text().splitlines(keepends=True)
    if not lines:
        raise RunError(f"{deck} is empty")
    body = "".join(lines[1:])
    if SCHEMATIC_DIVIDER in body and extracted:
        body = body.replace(SCHEMATIC_DIVIDER, f".include {extracted}")
    return lines[0] + header + ("" if header.endswith("\n") else "\n") + body


def startup_folder():
    """A start-up file like the deck runner's: one thread, the kit's OSDI models, the project on the source path."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not os.environ.get("PDK_ROOT") or not kit.is_dir():
        raise RunError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    folder = FOLDER / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted((kit / "osdi").glob("*.osdi"))]
    lines += [f"setcs sourcepath = ( $sourcepath {kit / 'models'} '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_one(corner, bench, folder, extracted, startup):
    """Run one bench at one corner; writes and returns its record."""
    folder.mkdir(parents=True, exist_ok=True)
    spec = spec_of(bench)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup), PDK="ihp-sg13g2")
    log = folder / f"{bench}.log"
    if "deck" in spec:
        name = Path(spec["deck"]).stem
        header = header_of(corner) + (spec["options"] + "\n" if "options" in spec else "")
        (folder / f"{name}.sp").write_text(deck_text(spec["deck"], header, extracted))
        command = ["ngspice", "-b", f"{name}.sp"]
    else:
        command = [sys.executable, str(ROOT / "benches" / spec["command"]), "--corner", corner, "--folder", str(folder), "--all"]
        if extracted:
            command += ["--extracted", str(extracted)]
    started = datetime.now(timezone.utc)
    began = time.time()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
        timer = threading.Timer(HANG_MINUTES * 60, process.kill)
        timer.start()
        # The usage of the waited child holds its own children's, so a command bench's ngspice runs count.
        _, status, usage = os.wait4(process.pid, 0)
        expired = not timer.is_alive()
        timer.cancel()
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    figures = derive(bench, figures_of(text))
    error = first_error(text, bench)
    if expired:
        state, reason = "timeout", f"stopped after {HANG_MINUTES} minutes"
    elif code != 0:
        state, reason = "crash", error or f"exit code {code}: {text.strip().splitlines()[-1] if text.strip() else 'no output'}"
    elif error:
        state, reason = "error", error
    else:
        state, reason = "ran", ""
    verdicts = judge(corner, bench, figures)
    record = {
        "corner": corner, "bench": bench, "block": spec["block"], "state": state, "reason": reason,
        "started": started.strftime("%Y-%m-%d %H:%M UTC"), "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.time() - began, 1), "div2_cml": "extracted" if extracted else "schematic",
        "figures": figures,
        "verdicts": {budget.figure: verdict for budget, verdict in verdicts},
    }
    (folder / "result.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


# summary

def load_records(corners):
    records = {}
    for corner in corners:
        for bench in [*BENCHES, *MENDED]:
            path = FOLDER / corner / bench / "result.json"
            if path.is_file():
                try:
                    records[(corner, bench)] = refresh(json.loads(path.read_text()), path.parent)
                except (json.JSONDecodeError, KeyError) as error:
                    raise RunError(f"{path}: garbled ({error})") from None
    return records


def refresh(record, folder):
    """A stored record with its figures and verdicts read again from its log, so they follow the current rules."""
    log = folder / f"{record['bench']}.log"
    if not log.is_file():
        raise RunError(f"{folder}: a result without its log")
    text = log.read_text(errors="replace")
    figures = derive(record["bench"], figures_of(text))
    if record["state"] in ("ran", "error"):
        error = first_error(text, record["bench"])
        record["state"], record["reason"] = ("error", error) if error else ("ran", "")
    record["figures"] = figures
    record["verdicts"] = {budget.figure: verdict for budget, verdict in judge(record["corner"], record["bench"], figures)}
    return record


def cell(record, budget):
    if record is None:
        return "not run"
    if record["state"] in ("crash", "timeout") and budget.figure not in record["figures"]:
        return record["state"]
    value = record["figures"].get(budget.figure)
    if value is None:
        return "missing"
    text = f"{value:.4g}"
    return f"**{text}**" if budget.judge(record["corner"], record["figures"]) == "missed" else text


def summary(corners, records):
    """Markdown tables, one a bench, and the CPU seconds a corner."""
    lines = []
    for bench, spec in {**BENCHES, **MENDED}.items():
        if not any((corner, bench) in records for corner in corners):
            continue
        lines += [f"### {bench} ({spec['block']})", "", "| Figure | Budget | " + " | ".join(corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for budget in (item for item in BUDGETS if item.bench == base_of(bench)):
            row = [cell(records.get((corner, bench)), budget) for corner in corners]
            lines.append(f"| `{budget.figure}` | {budget.text} | " + " | ".join(row) + " |")
        states = [records[(corner, bench)]["state"] if (corner, bench) in records else "not run" for corner in corners]
        lines.append("| run | | " + " | ".join(states) + " |")
        lines.append("")
    lines += ["### CPU seconds", "", "| Bench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    totals = {corner: 0.0 for corner in corners}
    for bench in [*BENCHES, *MENDED]:
        if not any((corner, bench) in records for corner in corners):
            continue
        row = []
        for corner in corners:
            record = records.get((corner, bench))
            row.append(f"{record['cpu_s']:.0f}" if record else "")
            totals[corner] += record["cpu_s"] if record else 0
        lines.append(f"| {bench} | " + " | ".join(row) + " |")
    lines.append("| total | " + " | ".join(f"{totals[corner]:.0f}" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="corner headers under benches/corners, comma-separated")
    parser.add_argument("--benches", default=",".join(name for name, spec in BENCHES.items() if not spec.get("named")),
                        help="benches, comma-separated")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs side by side, one thread each")
    parser.add_argument("--schematic", action="store_true", help="div2_cml from its schematic instead of the extracted netlist")
    parser.add_argument("--summary-only", action="store_true", help="tabulate the runs already in the folder")
    parser.add_argument("--keep", action="store_true", help="run only the benches that have no result at a corner yet")
    parser.add_argument("--no-mend", action="store_true", help="no mended run after a bench that failed")
    arguments = parser.parse_args()

    corners = [item for item in arguments.crossings.split(",") if item]
    benches = [item for item in arguments.benches.split(",") if item]
    unknown = [bench for bench in benches if bench not in BENCHES and bench not in MENDED]
    if unknown or not benches or not corners:
        raise RunError(f"unknown or empty bench list: {', '.join(unknown) or 'none given'}")
    for corner in corners:
        header_of(corner)
    if arguments.jobs < 1:
        raise RunError("--jobs must be at least 1")

    if not arguments.summary_only:
        extracted = None
        if not arguments.schematic:
            if not EXTRACTED.is_file():
                raise RunError(f"no extracted netlist {EXTRACTED}; run `signoff extract signoff/div2_cml.toml div2_cml` or pass --schematic")
            extracted = EXTRACTED
        startup = startup_folder()
        plan = [(corner, bench) for bench in benches for corner in corners
                if not (arguments.keep and (FOLDER / corner / bench / "result.json").is_file())]
        print(f"crossings: {len(plan)} runs, {arguments.jobs} side by side", flush=True)
        lock = threading.Lock()
        done = [0]

        def work(item):
            corner, bench = item
            with lock:
                print(f"crossings: {bench} at {corner} starts", flush=True)
            record = run_one(corner, bench, FOLDER / corner / bench, extracted, startup)
            with lock:
                done[0] += 1
                missed = [name for name, verdict in record["verdicts"].items() if verdict == "missed"]
                print(f"crossings: {bench} at {corner} {record['state']} in {record['cpu_s']:.0f} CPU s "
                      f"({done[0]} of {len(plan)}){', misses ' + ', '.join(missed) if missed else ''}", flush=True)
            return record

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            records = list(pool.map(work, plan))

            # mend what failed, once
            if not arguments.no_mend:
                mended = {spec["base"]: name for name, spec in MENDED.items()}
                again = [(record["corner"], mended[record["bench"]]) for record in records
                         if record["state"] != "ran" and record["bench"] in mended]
                if again:
                    print(f"crossings: {len(again)} mended runs", flush=True)
                    plan += again
                    list(pool.map(work, again))

    records = load_records(corners)
    table = summary(corners, records)
    (FOLDER / "summary.md").write_text(table)
    print(table)
    failed = [f"{bench} at {corner} ({record['state']})" for (corner, bench), record in records.items()
              if (bench in benches or base_of(bench) in benches) and record["state"] != "ran"]
    missing = [f"{bench}.{name} at {corner}" for (corner, bench), record in records.items() if (bench in benches or base_of(bench) in benches)
               for name, verdict in record["verdicts"].items() if verdict == "missing"]
    missed = [f"{bench}.{name} at {corner}" for (corner, bench), record in records.items() if (bench in benches or base_of(bench) in benches)
              for name, verdict in record["verdicts"].items() if verdict == "missed"]
    print(f"crossings: {len(failed)} runs failed, {len(missing)} figures missing, {len(missed)} figures miss their budget")
    for line in failed + missing:
        print(f"crossings: {line}")
    return 1 if failed or missing or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
