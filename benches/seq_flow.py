#!/usr/bin/env python3
# =============================================================================
# seq_flow.py  Sequencer layout flow, slack and route figures
# =============================================================================

import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
RUN_FLOW = ROOT / "flow" / "run.sh"

# Each tool process may use this much CPU time. A wall-clock limit would
# depend on the load of a shared machine, so none is set here.
CPU_LIMIT_S = 900

SETTINGS = ("CORNERS", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Timing reports
# -----------------------------------------------------------------------------

SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"no number in {line!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"no finite number in {line!r}")
    return value


def read_slacks(text):
    """Worst setup (max) and hold (min) slack of one corner's session."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line {line!r}")
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"worst {side} slack is reported twice")
        slacks[side] = number(value, line)
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"the timing report holds no worst {side} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


# -----------------------------------------------------------------------------
# Derates as the timer writes them back
# -----------------------------------------------------------------------------

DERATE_TYPES = ("cell_delay", "net_delay", "cell_check")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")
DERATE_SIDES = ("early", "late")

# OpenSTA derates cell and net delays when no type is named.
DEFAULT_TYPES = ("cell_delay", "net_delay")


def derate_keys(flags):
    types = [name for name in DERATE_TYPES if name in flags] or list(DEFAULT_TYPES)
    paths = [name for name in DERATE_PATHS if name in flags] or list(DERATE_PATHS)
    edges = [name for name in DERATE_EDGES if name in flags] or list(DERATE_EDGES)
    sides = [name for name in DERATE_SIDES if name in flags]
    return [(kind, path, edge, side)
            for kind in types for path in paths for edge in edges for side in sides]


def margin_pct(side, factor):
    return 100.0 * (1.0 - factor) if side == "early" else 100.0 * (factor - 1.0)


def read_derate_pct(sdc_text):
    """Smallest early or late derate on cell and net delays, in percent."""
    if not re.search(r"^create_clock ", sdc_text, re.MULTILINE):
        raise FlowError("the written constraints hold no clock")

    factors = {(kind, path, edge, side): 1.0
               for kind in DERATE_TYPES for path in DERATE_PATHS
               for edge in DERATE_EDGES for side in DERATE_SIDES}
    margins = []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words, _, objects = line.partition("[")
        flags = set()
        values = []
        for word in words.split()[1:]:
            if word.startswith("-") and word[1:] in DERATE_TYPES + DERATE_PATHS + DERATE_EDGES + DERATE_SIDES:
                flags.add(word[1:])
            else:
                values.append(number(word, line))
        sides = flags.intersection(DERATE_SIDES)
        if len(values) != 1 or len(sides) != 1 or values[0] <= 0:
            raise FlowError(f"unreadable derate line {line!r}")
        keys = derate_keys(flags)
        if objects.strip():
            margins += [margin_pct(key[3], values[0]) for key in keys if key[0] in DEFAULT_TYPES]
        else:
            factors.update(dict.fromkeys(keys, values[0]))

    margins += [margin_pct(key[3], factor) for key, factor in factors.items()
                if key[0] in DEFAULT_TYPES]
    return min(margins)


# -----------------------------------------------------------------------------
# Detailed route
# -----------------------------------------------------------------------------

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION    = re.compile(r"violation type: \S.*")
SOURCES      = re.compile(r"srcs:.*")
BOX          = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")


def count_violations(report_text):
    """Violations listed in the router's DRC report, three lines each."""
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"the route report has {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        for pattern, line in zip((VIOLATION, SOURCES, BOX), lines[start:start + 3]):
            if not pattern.fullmatch(line):
                raise FlowError(f"unreadable route report line {line!r}")
    return len(lines) // 3


def router_final_count(log_text):
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the router's log holds no violation count")
    return int(counts[-1])


def route_violations(report_text, log_text):
    listed = count_violations(report_text)
    counted = router_final_count(log_text)
    if listed != counted:
        raise FlowError(f"the route report lists {listed} violations and the router ended at {counted}")
    return listed


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# SIGXCPU at the soft limit ends a tool before SIGKILL at the hard one, so
# the log names the cause.
def limit_cpu():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT_S, CPU_LIMIT_S + 10))


def out_of_time(status, text):
    return (status == -signal.SIGXCPU or "CPU time limit exceeded" in text
            or f"terminated by signal {int(signal.SIGXCPU)}" in text)


def run(command, log, env=None):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, preexec_fn=limit_cpu).returncode
    text = Path(log).read_text(errors="replace")
    if out_of_time(status, text):
        raise FlowError(f"{command[0]} ran out of its {CPU_LIMIT_S} s of CPU time, see {log}")
    if status:
        raise FlowError(f"{command[0]} failed with exit status {status}, see {log}")
    return text


def print_variables(names, log, env):
    text = run([str(RUN_FLOW)] + [f"print-{name}" for name in names], log, env)
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def flow_settings(env, folder):
    settings = print_variables(SETTINGS, folder / "settings.log", env)
    names = [f"{corner.upper()}_{kind}" for corner in settings["CORNERS"].split()
             for kind in ("LIB_FILES", "RCX_RULES")]
    settings.update(print_variables(names, folder / "settings_corners.log", env))
    return settings


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def corner_session(libraries, rules, sdc, database, parasitics, written_sdc):
    lines = [f"read_liberty {{{library}}}" for library in libraries]
    lines += [
        f"read_db {{{database}}}",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {{{rules}}}",
        f"write_spef {{{parasitics}}}",
        f"read_spef {{{parasitics}}}",
        "set ::clock_tree_built 1",
        f"read_sdc {{{sdc}}}",
        # A load that the SDC sets after the SPEF is timed wrongly until the
        # SPEF is read again.
        f"read_spef {{{parasitics}}}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        f"write_sdc -no_timestamp {{{written_sdc}}}",
        "report_checks -path_delay min_max -format full_clock_expanded -digits 3",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        raise FlowError("give a work folder in SIGNOFF_DIR or on the command line")
    folder = Path(folder).resolve()
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, WORK_HOME=str(work))

    # Flow
    settings = flow_settings(env, folder)
    run([str(RUN_FLOW)], folder / "flow.log", env)

    results = Path(settings["RESULTS_DIR"])
    database = existing(results / "6_final.odb")
    report = existing(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt")
    router_log = existing(Path(settings["LOG_DIR"]) / "5_2_route.log")
    sdc = existing(settings["SDC_FILE"])

    # Timing, one corner at a time
    corners = {}
    derates = []
    for corner in settings["CORNERS"].split():
        script = folder / f"sta_{corner}.tcl"
        written_sdc = folder / f"sta_{corner}.sdc"
        rules = existing(settings[f"{corner.upper()}_RCX_RULES"])
        script.write_text(corner_session(settings[f"{corner.upper()}_LIB_FILES"].split(), rules, sdc,
                                         database, folder / f"sta_{corner}.spef", written_sdc))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                   folder / f"sta_{corner}.log")
        corners[corner] = read_slacks(text)
        derates.append(read_derate_pct(existing(written_sdc).read_text()))
        print(f"{corner}: setup {corners[corner][0]:g} ns, hold {corners[corner][1]:g} ns, "
              f"derate {derates[-1]:g} %", file=sys.stderr)

    setup, hold = worst_slacks(corners)
    violations = route_violations(report.read_text(), router_log.read_text(errors="replace"))

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"derate_pct = {min(derates):g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FlowError, OSError) as error:
        print(f"seq_flow failed: {error}", file=sys.stderr)
        sys.exit(1)
