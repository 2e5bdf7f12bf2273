"""ngspice runs for the project's command benches."""

import copy
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil_pi", "vco", "div2_cml", "cml2cmos", "out_buffer", "mmd", "pfd", "charge_pump", "loop_filter", "bias"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"Warning: IC on non-existent node", re.M)


class SimulationError(Exception):
    """An ngspice run that failed or printed an error."""


class Context:
    """Corner, models, cells and run folder, from signoff's variables or, by hand, from the corner name."""

    def __init__(self, corner=None, folder=None, circuits=None, replace=None):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH; install ngspice 45 with OSDI and XSPICE")
        self.corner = os.environ.get("SIGNOFF_CORNER") or corner or "tt"
        self.signed = "SIGNOFF_HEADER" in os.environ
        if self.signed and replace:
            raise SimulationError("a cell's netlist can be replaced in hand runs only; under signoff the configuration chooses it")
        if self.signed:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        else:
            self.header = ROOT / "benches" / "corners" / f"{self.corner}.spice"
            self.folder = Path(folder or ROOT / "build" / "runs" / "loop" / self.corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.netlist = self.folder / "cells.spice"
            self._startup_file()
            source = Path(circuits or ROOT / "circuits")
            files = {cell: source / f"{cell}.spice" for cell in CELLS}
            # a hand run may take another netlist of a cell, such as an extracted one
            for cell, path in (replace or {}).items():
                if cell not in files or not Path(path).is_file():
                    raise SimulationError(f"no netlist {path} for cell {cell}")
                files[cell] = Path(path)
            self.netlist.write_text("\n".join(files[cell].read_text() for cell in CELLS))
        if not self.header.is_file():
            raise SimulationError(f"no model header {self.header}")
        text = self.header.read_text()
        self.avdd = float(os.environ.get("SIGNOFF_AVDD") or _parameter(text, "avdd"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or _parameter(text, "vdd"))
        self.cpu_seconds = 0.0
        self.runs = []
        self._lock = threading.Lock()

    def _startup_file(self):
        kit_root = os.environ.get("PDK_ROOT")
        if not kit_root:
            raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        kit = Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        if not kit.is_dir():
            raise SimulationError(f"PDK_ROOT={kit_root} holds no ihp-sg13g2/libs.tech/ngspice")
        folder = ROOT / "build" / "spice"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi '{path}'" for path in sorted((kit / "osdi").glob("*.osdi"))]
        lines += [f"setcs sourcepath = ( $sourcepath {kit / 'models'} '{ROOT}' )"]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        os.environ["PDK"] = "ihp-sg13g2"

    def child(self, name):
        """Same corner and cells with a run folder of its own, for runs that go side by side."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        other.cpu_seconds = 0.0
        other.runs = []
        other._lock = threading.Lock()
        return other

    def run(self, name, title, body, minutes=90):
        """Run one deck in the run folder; returns the log's text and the run's CPU seconds.

        Several runs may go at once from threads, so each one's CPU time comes from its own wait.
        """
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
            timer = threading.Timer(minutes * 60, process.kill)
            timer.start()
            _, status, usage = os.wait4(process.pid, 0)
            expired = not timer.is_alive()
            timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.cpu_seconds += seconds
            self.runs.append((name, seconds))
        if expired:
            raise SimulationError(f"{name}: ngspice ran over {minutes} minutes")
        text = log.read_text(errors="replace")
        found = ERROR.search(text)
        if process.returncode != 0 or found:
            line = found.group(0) if found else f"exit code {process.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({line.strip()}); see {log}")
        return text, seconds


def _parameter(text, name):
    found = re.findall(rf"(?im)^\.param\b.*\b{name}\s*=\s*([\d.eE+-]+)", text)
    if not found:
        raise SimulationError(f"the model header sets no {name}")
    return found[-1]


# route load of each net between blocks, by its parameter in circuits/wires.spice
ROUTES = {
    "tank_p": "wire_tank", "tank_n": "wire_tank", "div_p": "wire_divider", "div_n": "wire_divider",
    "clk_div": "wire_clock", "clk_out": "wire_output", "fdiv": "wire_fdiv", "strobe": "wire_strobe",
    "up": "wire_detector", "upb": "wire_detector", "dn": "wire_detector", "dnb": "wire_detector",
    "ref_in": "wire_reference_in", "outside": "wire_outside", "cal": "wire_dac",
    **{f"dac{bit}": "wire_dac" for bit in range(6)}, **{f"m{bit}": "wire_modulus" for bit in range(5)},
    **{f"band{bit}": "wire_band" for bit in range(3)}, "clk_en": "wire_clock_enable", "enable": "wire_enable",
    "vcp": "wire_pump_out", "vctrl": "wire_control", "ib_cp": "wire_bias_pump", "vmid": "wire_vmid",
    "ib_vco": "wire_bias_vco", "ib_div": "wire_bias_divider",
}


def route_loads(*nets):
    """Route capacitors of a bench deck, one a net; 'net:node' puts a net's load on a node of another name."""
    lines = []
    for item in nets:
        net, _, node = item.partition(":")
        if net not in ROUTES:
            raise SimulationError(f"no route load for net {net}")
        lines.append(f"cw_{net} {node or net} 0 {{{ROUTES[net]}}}")
    return "\n".join(lines)


def values(text):
    """{name: value} of the 'name = number' lines that meas and print write."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text, re.I):
        found[name.lower()] = float(number)
    return found
