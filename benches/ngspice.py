"""ngspice runs for the project's command benches."""

import os
import re
import resource
import subprocess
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

    def __init__(self, corner=None, folder=None):
        self.corner = os.environ.get("SIGNOFF_CORNER") or corner or "tt"
        self.signed = "SIGNOFF_HEADER" in os.environ
        if self.signed:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            self.header = ROOT / "benches" / "corners" / f"{self.corner}.spice"
            self.folder = Path(folder or ROOT / "build" / "runs" / f"loop-{self.corner}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
            self._startup_file()
        if not self.header.is_file():
            raise SimulationError(f"no model header {self.header}")
        text = self.header.read_text()
        self.avdd = float(os.environ.get("SIGNOFF_AVDD") or _parameter(text, "avdd"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or _parameter(text, "vdd"))
        self.cpu_seconds = 0.0

    def _startup_file(self):
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        folder = ROOT / "build" / "spice"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi '{path}'" for path in sorted((kit / "osdi").glob("*.osdi"))]
        lines += [f"setcs sourcepath = ( $sourcepath {kit / 'models'} '{ROOT}' )"]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        os.environ["PDK"] = "ihp-sg13g2"

    def run(self, name, title, body, minutes=90):
        """Run one deck in the run folder; returns the log's text."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            try:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                      timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu_seconds += seconds
        text = log.read_text(errors="replace")
        found = ERROR.search(text)
        if done.returncode != 0 or found:
            line = found.group(0) if found else f"exit code {done.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({line.strip()}); see {log}")
        return text, seconds


def _parameter(text, name):
    found = re.findall(rf"(?im)^\.param\b.*\b{name}\s*=\s*([\d.eE+-]+)", text)
    if not found:
        raise SimulationError(f"the model header sets no {name}")
    return found[-1]


def values(text):
    """{name: value} of the 'name = number' lines that meas and print write."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text, re.I):
        found[name.lower()] = float(number)
    return found
