# =============================================================================
# spice.py  ngspice runs for the command benches
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "spice" / "sample_array.spice"

# A relative tolerance of 1e-3 left errors of up to 3 mV at OUT on single
# clamp releases, as large as the offsets being measured.
OPTIONS = ".options klu bypass=1 reltol=1e-4\n"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run
FATAL = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
    r"could not find a valid modelname|unknown subckt|no such vector|"
    r"can't find|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

class Setup:
    """Corner files that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.dvdd = float(environ["SIGNOFF_DVDD"])
            self.vrail = float(environ["SIGNOFF_VRAIL"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff set-up incomplete: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        text = (f".include {self.header}\n"
                f".include {self.netlist}\n")
        return text + ("" if self.defines("sample_array") else f".include {ARRAY}\n")

    def nodes(self, vectors):
        """Vectors as the netlist names them: Magic flattens the drawn array,
        so xarray.xcell15.hold is the node xarray.xcell15_hold there."""
        flat = re.search(r"^\S+ .*\bxcell0_hold\b", self.netlist.read_text(errors="replace"),
                         re.MULTILINE)
        if not flat:
            return list(vectors)
        inner = re.compile(r"(xarray)\.(x(?:cell|dummy)\d+)\.(\w+)")
        return [inner.sub(r"\1.\2_\3", vector) for vector in vectors]

    def defines(self, cell):
        """True when the signoff netlist carries the cell, as a drawn block does."""
        pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
        return bool(pattern.search(self.netlist.read_text(errors="replace")))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, name, deck, vectors):
    """Write and run one deck; return its wrdata vectors as arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal:
        where = fatal.group(0).strip() if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({where}), see {log}")
    try:
        return read_wrdata(data, vectors)
    except WaveError as error:
        raise SimulationError(f"{name}: {error}") from error


def wrdata_lines(name, vectors, extra=""):
    """Control lines that save the vectors and write them for run()."""
    listed = " ".join(vectors)
    return (f"save {listed}\n"
            f"{extra}"
            f"wrdata {name}.txt {listed}\n")
