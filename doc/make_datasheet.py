"""Datasheet generator."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("tonal_sweep", "div2_cml")

# sources
TRANSISTOR = ("transistor", "extracted div2_cml, other blocks schematic")
SETTLING = ("transistor", "whole transistor settling run, extracted div2_cml, other blocks schematic")
TEN_CYCLES = ("transistor", "ten-cycle runs on transistors, extracted div2_cml, other blocks schematic")
AGREEMENT = ("transistor", "model against the whole transistor settling run, extracted div2_cml")
BEHAVIOURAL = ("behavioural", "behavioural oscillator and dividers fitted at the corner, "
               "schematic detector, pump, filter and bias")
MODEL = ("model", "fitted model")
NOISE = ("model", "fitted model and noise-budget estimate")
RTL_VERILATOR = ("logic", "RTL, Verilator")
RTL_ICARUS = ("logic", "RTL, Icarus")
BRINGUP = ("logic", "C++ on the Verilated logic")
ROUTED = ("routed", "routed logic, stock flow")
DRAWN = ("transistor", "extracted div2_cml, converter and bias schematic")
PUMP = ("transistor", "charge pump, bias and detector schematic, pump bench")

# short name and source of every row, a dict where the source changes with the corner
ROWS = {
    "tonal_sweep:vco_cover_low": ("VCO coverage, low end", TRANSISTOR),
    "tonal_sweep:vco_cover_high": ("VCO coverage, high end", TRANSISTOR),
    "tonal_sweep:vco_band_overlap": ("Least overlap of adjacent bands", TRANSISTOR),
    "tonal_sweep:div_edge_errors": ("Edges added or dropped by the first divider", TRANSISTOR),
    "tonal_sweep:ref_spur": ("Reference spur at clk_out, untrimmed", TRANSISTOR),
    "tonal_sweep:ref_spur_stretch": ("Reference spur, stretch goal", TRANSISTOR),
    "tonal_sweep:power_analog": ("Analog power, both supplies, in lock, output running", TEN_CYCLES),
    "tonal_sweep:lock_transistor_typical": ("Lock phase error, whole transistor run", SETTLING),
    "tonal_sweep:lock_transistor_count": ("Divide count errors in ten cycles", TEN_CYCLES),
    "tonal_sweep:lock_transistor_sign": ("Ten-cycle runs with a wrong-signed correction", TEN_CYCLES),
    "tonal_sweep:lock_settled": ("Settled phase error, last 32 cycles",
                                 {"tt": SETTLING, "slow": BEHAVIOURAL, "fast": BEHAVIOURAL}),
    "tonal_sweep:lock_settled_drift": ("Drift between the halves of those 32 cycles",
                                       {"tt": SETTLING, "slow": BEHAVIOURAL, "fast": BEHAVIOURAL}),
    "tonal_sweep:lock_settled_flat": ("Spread of the four 8-cycle means of those 32 cycles",
                                      {"tt": SETTLING, "slow": BEHAVIOURAL, "fast": BEHAVIOURAL}),
    "tonal_sweep:lock_balance_charge": ("Charge a cycle at the settling run's balance point", TEN_CYCLES),
    "tonal_sweep:lock_static_offset": ("Zero-charge point on transistors", TEN_CYCLES),
    "tonal_sweep:pump_lead_charge": ("Pump lead charge of a leading pulse, larger side", MODEL),
    "tonal_sweep:pump_mismatch": ("Pump up against down current", PUMP),
    "tonal_sweep:pump_pgate_headroom": ("Pump balanced gate from the nearer rail", PUMP),
    "tonal_sweep:pump_leakage": ("Pump idle current into vctrl", PUMP),
    "tonal_sweep:pump_reset_charge": ("Pump reset pulse charge", PUMP),
    "tonal_sweep:pump_dac_zero_offset": ("DAC code 0 charge", PUMP),
    "tonal_sweep:pump_dac_gain_window": ("DAC gain from the default trim, lock window", PUMP),
    "tonal_sweep:pump_dac_gain_ends": ("DAC gain from the default trim, control range ends", PUMP),
    "tonal_sweep:pump_dac_split_sign": ("DAC positive against negative codes", PUMP),
    "tonal_sweep:pump_dac_split_size": ("DAC small against large codes", PUMP),
    "tonal_sweep:pump_dac_wrong_sign": ("DAC codes of the wrong sign", PUMP),
    "tonal_sweep:model_agreement": ("Model against transistors on a phase step", AGREEMENT),
    "tonal_sweep:jitter_rms": ("Random jitter, 10 kHz to 20 MHz, N = 27.86, spread off", NOISE),
    "tonal_sweep:jitter_rms_stretch": ("Random jitter, stretch goal", NOISE),
    "tonal_sweep:spread_depth": ("Down-spread depth", MODEL),
    "tonal_sweep:spread_tracking": ("Deviation from the commanded triangle", MODEL),
    "tonal_sweep:bandwidth_low": ("Least loop bandwidth, open-loop unity-gain crossover, every band", MODEL),
    "tonal_sweep:bandwidth_high": ("Greatest loop bandwidth, open-loop unity-gain crossover, every band", MODEL),
    "tonal_sweep:phase_margin": ("Least phase margin, every band", MODEL),
    "tonal_sweep:lock_time": ("Lock time from enable, band search included", MODEL),
    "tonal_sweep:logic_failures": ("Failed checks of the logic bench", RTL_VERILATOR),
    "tonal_sweep:logic_cases": ("Cases run by the logic bench", RTL_VERILATOR),
    "tonal_sweep:logic_reset_unknowns": ("Outputs unknown after reset", RTL_ICARUS),
    "tonal_sweep:bringup_failures": ("Failed checks of the C++ bring-up code", BRINGUP),
    "tonal_sweep:power_logic": ("Logic power at 125 MHz", ROUTED),
    "tonal_sweep:setup_slack_slow": ("Worst setup slack, slow, 5% derate", ROUTED),
    "tonal_sweep:hold_slack_slow": ("Worst hold slack, slow, 5% derate", ROUTED),
    "tonal_sweep:setup_slack_fast": ("Worst setup slack, fast, 5% derate", ROUTED),
    "tonal_sweep:hold_slack_fast": ("Worst hold slack, fast, 5% derate", ROUTED),
    "tonal_sweep:route_violations": ("Violations after detailed routing", ROUTED),
    "div2_cml:div2_min_swing": ("Least input swing a side that divides at 4.1 GHz", DRAWN),
}

# order and headings of the source groups
GROUPS = {
    "transistor": "Transistor figures",
    "behavioural": "Behavioural settling runs",
    "model": "Model figures",
    "logic": "Logic figures",
    "routed": "Routed logic figures",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|not measured)( on the [a-z ]+)?( \(stretch\))?")
WHERE = re.compile(r"([A-Za-z0-9_]+)(?: sample (\d+))?")
PLACEHOLDER = re.compile(r"\{\{(.*?)\}\}")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")


class DatasheetError(Exception):
    """An input that is missing, garbled or unmapped."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def read_config(root, name):
    """Corners and [[spec]] rows of signoff/NAME.toml and the files it includes."""
    corners, specs, seen = [], {}, set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for spec in data.get("spec", []):
            for key in ("name", "about", "unit"):
                if key not in spec:
                    raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
            specs[spec["name"]] = spec

    load(root / "signoff" / f"{name}.toml")
    if not corners:
        raise DatasheetError(f"signoff/{name}.toml declares no corner")
    return corners, specs


def parse_limit(text, where):
    """(min, max) from 'at least A, at most B'."""
    low = high = None
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match:
            raise DatasheetError(f"{where}: limit {text!r} not understood")
        if match.group(1) == "least":
            low = number(match.group(2), where)
        else:
            high = number(match.group(2), where)
    return low, high


def read_table(path):
    """Rows of table.md, keyed by their text, in file order."""
    lines = read_text(path).splitlines()
    header = "| " + " | ".join(TABLE_HEADER) + " |"
    if len(lines) < 2 or lines[0].strip() != header or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}: the first lines are not the table header {header!r}")
    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        where = f"{path}:{line_number}"
        if not line.strip():
            continue
        line = line.strip()
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if not (line.startswith("|") and line.endswith("|")) or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        status = STATUS.fullmatch(row["Status"])
        if not status:
            raise DatasheetError(f"{where}: status {row['Status']!r} not understood")
        if row["Row"] in rows:
            raise DatasheetError(f"{where}: row {row['Row']!r} appears twice")
        rows[row["Row"]] = {
            "limit_text": row["Limit"],
            "limit": parse_limit(row["Limit"], where),
            "unit": row["Unit"],
            "status": status.group(1),
            "stretch": bool(status.group(3)),
            "least": number(row["Least"], where) if row["Least"] else None,
            "greatest": number(row["Greatest"], where) if row["Greatest"] else None,
            "line": where,
        }
    if not rows:
        raise DatasheetError(f"{path}: no row")
    return rows


def read_values(path):
    """Values of values.csv, keyed by row name, as (corner, sample, value) in file order."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
    values = {}
    for line_number, cells in enumerate(reader, start=2):
        where = f"{path}:{line_number}"
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER) or not all(cell.strip() for cell in cells):
            raise DatasheetError(f"{where}: unparsed line {','.join(cells)!r}")
        row, place, value, unit, _ = cells
        match = WHERE.fullmatch(place)
        if not match:
            raise DatasheetError(f"{where}: place {place!r} not understood")
        sample = int(match.group(2)) if match.group(2) else None
        values.setdefault(row, []).append({"corner": match.group(1), "sample": sample,
                                           "value": number(value, where), "unit": unit})
    return values


def close(a, b):
    return abs(a - b) <= 5e-4 * max(abs(a), abs(b)) + 1e-12


def judge(value, limit):
    low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def worst(values, limit):
    """The value shown for a corner: the worst against a one-sided limit, else the range."""
    low, high = limit
    if len(values) == 1:
        return values[0], None
    if high is not None and low is None:
        return max(values), None
    if low is not None and high is None:
        return min(values), None
    return min(values), max(values)


def source_of(key, corner):
    if key not in ROWS:
        raise DatasheetError(f"row {key} has no source in ROWS of doc/make_datasheet.py")
    _, source = ROWS[key]
    if isinstance(source, dict):
        if corner not in source:
            raise DatasheetError(f"row {key} has no source at corner {corner} in ROWS of doc/make_datasheet.py")
        return source[corner]
    return source


def build_rows(name, folder, corners, specs):
    """Every row of the run, joined across table.md, values.csv and the configuration, and judged."""
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    by_text = {spec["about"]: spec for spec in specs.values()}
    rows = []
    for text, entry in table.items():
        if text not in by_text:
            raise DatasheetError(f"{entry['line']}: row {text!r} is no [[spec]] of signoff/{name}.toml")
        spec = by_text[text]
        key = f"{name}:{spec['name']}"
        if key not in ROWS:
            raise DatasheetError(f"{entry['line']}: row {key} has no source in ROWS of doc/make_datasheet.py")
        if entry["unit"] != spec["unit"]:
            raise DatasheetError(f"{entry['line']}: unit {entry['unit']!r} is not {spec['unit']!r} of {key}")
        if entry["limit"] != (spec.get("min"), spec.get("max")):
            raise DatasheetError(f"{entry['line']}: limit {entry['limit_text']!r} differs from {key} in the configuration")
        if entry["stretch"] != bool(spec.get("stretch")):
            raise DatasheetError(f"{entry['line']}: stretch mark differs from {key} in the configuration")
        row_corners = spec.get("corners", corners)
        found = values.pop(spec["name"], [])
        for value in found:
            if value["unit"] != spec["unit"]:
                raise DatasheetError(f"values.csv: {key} at {value['corner']} in {value['unit']!r}, not {spec['unit']!r}")
            if value["corner"] not in row_corners:
                raise DatasheetError(f"values.csv: {key} has a value at {value['corner']}, "
                                     f"which is not one of its corners {row_corners}")
        limit = entry["limit"]
        cells = {}
        for corner in row_corners:
            here = [value["value"] for value in found if value["corner"] == corner]
            source_of(key, corner)
            if here:
                cells[corner] = {"values": here, "met": all(judge(value, limit) for value in here),
                                 "samples": sum(1 for value in found if value["corner"] == corner
                                                and value["sample"] is not None)}
        measured = [value["value"] for value in found]
        missed = [corner for corner in row_corners if corner in cells and not cells[corner]["met"]]
        unmeasured = [corner for corner in row_corners if corner not in cells]

        # cross-check the two files
        if entry["status"] == "not measured" and measured:
            raise DatasheetError(f"{entry['line']}: {key} is not measured in table.md but has values in values.csv")
        if entry["status"] == "met" and (missed or unmeasured):
            raise DatasheetError(f"{entry['line']}: {key} is met in table.md, but values.csv misses at "
                                 f"{missed} and has no value at {unmeasured}")
        if entry["status"] == "missed" and not missed and not unmeasured:
            raise DatasheetError(f"{entry['line']}: {key} is missed in table.md, but every value in values.csv meets it")
        if measured:
            if entry["least"] is None or not close(min(measured), entry["least"]) \
                    or not close(max(measured), entry["greatest"]):
                raise DatasheetError(f"{entry['line']}: {key} least and greatest differ from values.csv")

        rows.append({"key": key, "name": spec["name"], "title": ROWS[key][0], "unit": spec["unit"],
                     "limit": limit, "limit_text": entry["limit_text"], "stretch": entry["stretch"],
                     "bench": spec.get("figure", "").split(".")[0], "corners": row_corners,
                     "cells": cells, "missed": missed, "unmeasured": unmeasured})

    for row in values:
        raise DatasheetError(f"values.csv: row {name}:{row} is in no line of table.md")
    missing = [spec for spec in specs if spec not in {row["name"] for row in rows}]
    if missing:
        raise DatasheetError(f"{folder}/spec/table.md: rows {missing} of signoff/{name}.toml are missing")
    return rows


def read_report(folder):
    try:
        report = json.loads(read_text(folder / "report.json"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder / 'report.json'}: {error}") from None
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{folder / 'report.json'}: no {key}")
    return report


def show(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def cell_text(cell, limit):
    low, high = worst(cell["values"], limit)
    text = show(low) if high is None else f"{show(low)} to {show(high)}"
    return text if cell["met"] else f"**{text}**"


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def status_text(row, corners):
    missed = [corner for corner in corners if corner in row["missed"]]
    unmeasured = [corner for corner in corners if corner in row["unmeasured"]]
    if len(unmeasured) == len(corners):
        text = "not measured"
    elif missed and len(corners) == 1:
        text = "missed"
    elif missed and unmeasured:
        text = f"missed at {joined(missed)}, not measured at {joined(unmeasured)}"
    elif missed:
        text = f"missed at {joined(missed)}"
    elif unmeasured:
        text = f"met, not measured at {joined(unmeasured)}"
    else:
        text = "met"
    return f"{text} (stretch)" if row["stretch"] else text


def figures_section(name, rows, corners, report, run):
    lines = [f"Run {run} ended SIGNOFF {report['verdict']} on `signoff/{name}.toml`. "
             "Bold figures miss their limit. A stretch row gates nothing.", ""]
    for group, heading in GROUPS.items():
        table = []
        for row in rows:
            here = [corner for corner in row["corners"] if source_of(row["key"], corner)[0] == group]
            if not here:
                continue
            details = []
            for corner in here:
                detail = source_of(row["key"], corner)[1]
                if detail not in [text for text, _ in details]:
                    details.append((detail, []))
                next(places for text, places in details if text == detail).append(corner)
            source = details[0][0] if len(details) == 1 else " ".join(
                f"{joined(places)}: {text}." for text, places in details)
            samples = {cell["samples"] for corner, cell in row["cells"].items() if corner in here}
            title = row["title"]
            if samples and max(samples) > 1:
                title += f", worst of {max(samples)} samples"
            values = []
            for corner in corners:
                if corner not in here:
                    values.append("")
                elif corner in row["cells"]:
                    values.append(cell_text(row["cells"][corner], row["limit"]))
                else:
                    values.append("not measured")
            measured = any(corner in row["cells"] for corner in here)
            made_by = f"{run}, bench `{row['bench']}`" if measured else f"no bench `{row['bench']}` in {run}"
            table.append([title, row["unit"], row["limit_text"], *values, status_text(row, here),
                          source, made_by])
        if not table:
            continue
        lines += [f"### {heading}", ""]
        lines.append("| " + " | ".join(["Row", "Unit", "Limit", *corners, "Status", "Source", "Run"]) + " |")
        lines.append("|" + "---|" * (len(corners) + 6))
        lines += ["| " + " | ".join(cells) + " |" for cells in table]
        lines.append("")
    return lines


def layout_section(name, report, run):
    """DRC, LVS and extraction of a drawn block from the configuration's report."""
    checks, figures = report["checks"], report.get("figures", {})
    lines = ["| Check | Result | Run | Source |", "|---|---|---|---|"]
    for check, label, source in (("drc", "DRC, kit deck", "layout"), ("lvs", "LVS", "layout"),
                                 ("pex", "Extraction, capacitance only", "extracted")):
        if check not in checks or not checks[check].get("items"):
            raise DatasheetError(f"report.json of {name} has no {check} result")
        for item in checks[check]["items"]:
            lines.append(f"| {label}, `{item['name']}` | {item['status']}: {item['text']} | {run} | {source} |")
    areas = {key: value for key, value in figures.items() if key.endswith(".area_um2")}
    if not areas:
        raise DatasheetError(f"report.json of {name} has no area figure")
    for key, value in areas.items():
        lines.append(f"| Area of `{key.split('.')[0]}` (um2) | {show(round(value))} | {run} | layout |")
    return lines + [""]


def read_open_list(path):
    """{key: reason} of the open list, one 'KEY  reason' a line, comments and blank lines skipped."""
    reasons = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path} line {number}: {key} has no reason")
        reasons[key] = reason.strip()
    return reasons


def open_section(configurations, run, reasons):
    """Rows of every configuration that are not met, with their reasons from the open list."""
    lines = ["| Row | Status | Reason |", "|---|---|---|"]
    count = 0
    for name, rows, _, report in configurations:
        items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
        for row in rows:
            if row["stretch"] or not (row["missed"] or row["unmeasured"]):
                continue
            reason = reasons.get(f"{name}:spec:{row['name']}")
            if reason is None:
                reason = f"not on the open list ({items.get(row['name'], {}).get('text', 'the run gives no text')})"
            reason = reason.replace("|", "\\|")
            lines.append(f"| {row['title']} (`{row['key']}`) | {status_text(row, row['corners'])} | {reason} |")
            count += 1
    if not count:
        return [f"Every binding row was met in {run}.", ""]
    return lines + [""]


def render(template, output, configurations, run, reasons):
    """Fill the template's placeholders and check that every picture it shows exists."""
    by_name = {name: (rows, corners, report) for name, rows, corners, report in configurations}
    placed = set()
    result = []
    for line_number, line in enumerate(template.splitlines(), start=1):
        words = [match.group(1).strip() for match in PLACEHOLDER.finditer(line)]
        block = PLACEHOLDER.fullmatch(line.strip())
        if block and words[0].split()[0] in ("figures", "layout", "open", "plot"):
            command, _, argument = words[0].partition(" ")
            if command in ("figures", "layout"):
                if argument not in by_name:
                    raise DatasheetError(f"template line {line_number}: no run folder for configuration {argument!r}")
                rows, corners, report = by_name[argument]
                if command == "figures":
                    result += figures_section(argument, rows, corners, report, run)
                    placed.add(argument)
                else:
                    result += layout_section(argument, report, run)
            elif command == "open":
                result += open_section(configurations, run, reasons)
            else:
                path, caption, sentence = (argument.split("|") + ["", ""])[:3]
                path, caption, sentence = path.strip(), caption.strip(), sentence.strip()
                if (output.parent / path).is_file():
                    result += [f"![{caption}]({path})", "", sentence.replace("{run}", run), ""]
                else:
                    print(f"datasheet: optional plot {path} is not there, left out")
            continue
        for word in words:
            if word != "run":
                raise DatasheetError(f"template line {line_number}: unknown placeholder {{{{{word}}}}}")
        result.append(line.replace("{{run}}", run))
    unplaced = set(by_name) - placed
    if unplaced:
        raise DatasheetError(f"the template shows no figures of {sorted(unplaced)}")
    for line in result:
        for path in IMAGE.findall(line):
            if not (output.parent / path).is_file():
                raise DatasheetError(f"the picture {path} is missing beside {output}")
    return result


def make(run, date, commit, folders, template_path, output, root, open_list=None):
    print(f"datasheet: run {run}, {len(folders)} configurations")
    label = f"{run} ({date}" + (f", commit {commit}" if commit else "") + ")"
    configurations = []
    for folder in folders:
        name = folder.name
        corners, specs = read_config(root, name)
        rows = build_rows(name, folder, corners, specs)
        report = read_report(folder)
        open_rows = sum(1 for row in rows if row["unmeasured"] and len(row["unmeasured"]) == len(row["corners"]))
        print(f"datasheet: {name}: {len(rows)} rows, {open_rows} not measured, verdict {report['verdict']}")
        configurations.append((name, rows, corners, report))
    # Reasons come from the open list as it stands, which quotes the figures of the run it names.
    reasons = read_open_list(open_list or root / "signoff" / "pending")
    template = read_text(template_path)
    body = render(template, output, configurations, run, reasons)
    script = Path(__file__).resolve().relative_to(ROOT)
    try:
        template_name = template_path.resolve().relative_to(root.resolve())
    except ValueError:
        template_name = template_path
    header = [f"<!-- Generated by {script} from run {label} and {template_name}.",
              "     Edit the template and run the script again, because edits here are lost. -->", ""]
    text = re.sub(r"\n{3,}", "\n\n", "\n".join(header + body))
    output.write_text(text.rstrip() + "\n")
    print(f"datasheet: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("folders", nargs="*", type=Path,
                        help="run folders build/signoff/NAME (default: every configuration of the IP)")
    parser.add_argument("--run", required=True, help="name of the run, as CI-0620")
    parser.add_argument("--date", required=True, help="start of the run, as '2026-12-21 06:20'")
    parser.add_argument("--commit", default="", help="commit the run built")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, where signoff/ lies")
    parser.add_argument("--template", type=Path, help="default doc/datasheet.in.md")
    parser.add_argument("--output", type=Path, help="default doc/datasheet.md")
    parser.add_argument("--open-list", type=Path, help="reasons of the open rows, default signoff/pending")
    arguments = parser.parse_args(argv)
    root = arguments.root
    folders = arguments.folders or [root / "build" / "signoff" / name for name in CONFIGURATIONS]
    template = arguments.template or root / "doc" / "datasheet.in.md"
    output = arguments.output or root / "doc" / "datasheet.md"
    try:
        make(arguments.run, arguments.date, arguments.commit, folders, template, output, root, arguments.open_list)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
