#!/usr/bin/env python3
# =============================================================================
# seq_bench.py  Sequencer testbench and reset test in Icarus
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ["model/bucket_scope.sv", "rtl/sequencer.sv"]

PARAMETERS = {
    "bucket_scope_r1": "tests/cases/seq_params_r1.txt",
    "bucket_scope_r2": "tests/cases/seq_params_r2.txt",
}

# Testbench top, its source and the count it prints last
BENCHES = [
    ("seq_bench", "benches/seq_bench.sv", "failures"),
    ("seq_reset", "benches/seq_reset.sv", "reset_unknowns"),
]


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Result lines
# -----------------------------------------------------------------------------

def read_count(text, name):
    """The count that text prints exactly once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if not match:
        raise BenchError(f"garbled result line '{found[0]}'")
    return int(match.group(1))


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------

def run(command, log):
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(done.stdout)
    return done


def simulate(folder, top, bench, count):
    program = folder / f"{top}.vvp"
    for source in SOURCES + [bench]:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    compiled = run(["iverilog", "-g2012", "-s", top, "-o", str(program)] + SOURCES + [bench],
                   folder / f"{top}.compile.log")
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout)
        raise BenchError(f"{top} did not compile (exit {compiled.returncode})")

    plusargs = [f"+{key}={ROOT / path}" for key, path in PARAMETERS.items()]
    ran = run(["vvp", "-n", str(program)] + plusargs, folder / f"{top}.log")
    for line in ran.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "FATAL", "ERROR")) or "time-out" in line:
            sys.stderr.write(line + "\n")
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit {ran.returncode}, see {folder / (top + '.log')}")
    return read_count(ran.stdout, count)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Both benches run, and each count is printed only as read
    errors = 0
    for top, bench, count in BENCHES:
        try:
            print(f"{count} = {simulate(folder, top, bench, count)}", flush=True)
        except BenchError as error:
            print(f"seq_bench: {error}", file=sys.stderr)
            errors += 1
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
