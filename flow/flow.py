#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
REPORTS = BUILD / "reports"

DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
SIGNOFF_CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# REPORT PARSERS

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", re.M)
DRC_VIOLATION = re.compile(r"^violation type:", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def parse_slack(text):
    """Worst slack in ns of an OpenSTA report_checks report."""
    values = [float(match.group(1)) for match in SLACK.finditer(text)]
    if not values:
        raise FlowError("no slack in the timing report")
    return min(values)


def worst_slack(reports):
    """Worst slack over corners, from a dict of corner name to report text."""
    if not reports:
        raise FlowError("no corner reports")
    return min(parse_slack(text) for text in reports.values())


def parse_power(text):
    """Total power in W from an OpenSTA report_power report."""
    matches = POWER_TOTAL.findall(text)
    if len(matches) != 1:
        raise FlowError("no single Total line in the power report")
    try:
        return float(matches[0].split()[3])
    except ValueError as error:
        raise FlowError(f"unreadable Total line in the power report: {error}") from None


def count_drc(text):
    """Violations in a detailed-route checker report (empty when clean)."""
    count = len(DRC_VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise FlowError("the DRC report has text but no violation entries")
    return count


def last_count(pattern, text, what):
    matches = pattern.findall(text)
    if not matches:
        raise FlowError(f"no {what} count in the log")
    return int(matches[-1])


def parse_antennas(log):
    """Net antenna violations from the last check_antennas in an OpenROAD log."""
    return last_count(ANTENNA_NETS, log, "antenna")


def parse_router(log):
    """Violations left by the detailed router's last iteration."""
    return last_count(ROUTER_VIOLATIONS, log, "detailed-route violation")


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} missing from the final report")
    return float(metrics[key])


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


# STEPS

def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # Yosys's ABC can hang with a long TMPDIR when TERM is unset, as in CI.
    env["TMPDIR"] = "/tmp"
    # Spinning OpenMP threads made global placement take 20 s and 2 CPU
    # minutes whenever other jobs shared the cores, so idle threads sleep.
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def run(command, log, env, cwd=BUILD):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, "
                        f"see {log.relative_to(ROOT)}\n{tail}")


def run_flow(env):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    cores = len(os.sched_getaffinity(0))
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={cores}", "finish"], BUILD / "flow.log", env)


def run_timing(env, results):
    if REPORTS.exists():
        shutil.rmtree(REPORTS)
    REPORTS.mkdir(parents=True)
    lib = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    for corner, liberty in LIBERTY.items():
        session = dict(env, FLOW_CORNER=corner, FLOW_LIBERTY=str(lib / liberty),
                       FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"),
                       FLOW_REPORTS=str(REPORTS))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            REPORTS / f"{corner}.log", session)


def figures(results, logs):
    setup = {c: read(REPORTS / f"{c}_setup.rpt") for c in SIGNOFF_CORNERS}
    hold = {c: read(REPORTS / f"{c}_hold.rpt") for c in SIGNOFF_CORNERS}
    # The larger of the router's last count and a fresh check of the final
    # layout is taken, because only the check sees the fill cells.
    drc = max(count_drc(read(REPORTS / "drc.rpt")),
              parse_router(read(logs / "5_2_route.log")))
    antennas = parse_antennas(read(REPORTS / "typ.log"))
    metrics = json.loads(read(logs / "6_report.json"))

    values = {
        "setup_slack_ns": worst_slack(setup),
        "hold_slack_ns": worst_slack(hold),
        "route_violations": drc + antennas,
    }
    for corner in SIGNOFF_CORNERS:
        values[f"setup_slack_{corner}_ns"] = parse_slack(setup[corner])
        values[f"hold_slack_{corner}_ns"] = parse_slack(hold[corner])
    values.update({
        "drc_violations": drc,
        "antenna_violations": antennas,
        "power_mw": 1e3 * parse_power(read(REPORTS / "power_128mhz.rpt")),
        "power_64mhz_mw": 1e3 * parse_power(read(REPORTS / "power_64mhz.rpt")),
        "cells": int(metric(metrics, "finish__design__instance__count__stdcell")),
        "area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "die_area_um2": metric(metrics, "finish__design__die__area"),
    })
    return values


def main():
    start = time.monotonic()
    try:
        env = environment()
        BUILD.mkdir(parents=True, exist_ok=True)
        run_flow(env)
        results = WORK / "results" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            need(results / name)
        run_timing(env, results)
        values = figures(results, logs)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    values["wall_minutes"] = (time.monotonic() - start) / 60

    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
