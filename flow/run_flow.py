#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_CONFIG = ROOT / "flow" / "haifuse_seq" / "config.mk"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"
WORK_HOME = ROOT / "build" / "flow"
NUM_CORES = 2


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


# reports

def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a JSON object")
    keys = ["detailedroute__route__drc_errors",
            "detailedroute__antenna__violating__nets"]
    total = 0
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        total += value
    return total


def worst_slacks(report_text):
    section = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+")
    row = re.compile(r"^\S.*\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")
    slacks = {"setup": [], "hold": []}
    check = None
    in_table = False
    for line in report_text.splitlines():
        heading = section.match(line)
        if heading:
            check = "setup" if heading.group(1).startswith("max") else "hold"
            in_table = False
        elif check and not in_table:
            in_table = line.startswith("---")
        elif in_table and not line.strip():
            check = None
            in_table = False
        elif in_table:
            entry = row.match(line)
            if not entry:
                raise ReportError(f"unreadable endpoint row: {line.strip()}")
            slack = float(entry.group(1))
            if (entry.group(2) == "VIOLATED") != (slack < 0):
                raise ReportError(f"slack and status disagree: {line.strip()}")
            slacks[check].append(slack)
    for name, values in slacks.items():
        if not values:
            raise ReportError(f"no {name} endpoints in the timing report")
    return {name: min(values) for name, values in slacks.items()}


# The figure is the larger of the corners' totals (the fast corner on this
# design), at the default switching activity of OpenSTA.
def total_power_uw(report_text):
    parts = re.split(r"^=+\s*$", report_text, flags=re.MULTILINE)
    totals = {}
    for part in parts:
        if not re.search(r"^\S.* report_power\s*$", part, flags=re.MULTILINE):
            continue
        corner = None
        for line in part.splitlines():
            heading = re.match(r"^Corner:\s*(\S+)", line)
            if heading:
                corner = heading.group(1)
                continue
            total = re.match(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
            if total:
                if corner is None or corner in totals:
                    raise ReportError(f"power total without its own corner: {line.strip()}")
                try:
                    totals[corner] = float(total.group(4))
                except ValueError:
                    totals[corner] = math.nan
                if not math.isfinite(totals[corner]) or totals[corner] < 0:
                    raise ReportError(f"power total is not a number: {line.strip()}")
    if not totals:
        raise ReportError("no power totals in the final report")
    return max(totals.values()) * 1e6


def timing_derate(sdc_text):
    factors = {}
    for early_late, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$",
                                        sdc_text, flags=re.MULTILINE):
        factors[early_late] = float(value)
    if set(factors) != {"early", "late"}:
        raise ReportError("the timed SDC has no early and late derate")
    return factors["early"], factors["late"]


# flow

def flow_make(*arguments, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={WORK_HOME}", f"NUM_CORES={NUM_CORES}", *arguments]
    if log is None:
        return subprocess.run(command, capture_output=True, text=True, check=True).stdout
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode


def flow_variables(*names):
    output = flow_make("-s", *[f"print-{name}" for name in names])
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not set {' '.join(missing)}")
    return values


def corner_report(openroad, corner, liberty, results, reports):
    report = Path(reports) / f"sta_{corner}.rpt"
    environment = dict(os.environ, CORNER_LIBERTY=" ".join(liberty), RESULTS_DIR=results)
    with open(report, "w") as handle:
        status = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", str(CORNER_STA)],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise ReportError(f"OpenROAD timing at {corner} failed, see {report}")
    return read_text(report)


def main():
    if "FLOW_HOME" not in os.environ:
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    try:
        names = ("CORNERS", "OPENROAD_EXE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
        variables = flow_variables(*names)
        corners = variables["CORNERS"]
        libraries = flow_variables(*[f"{corner.upper()}_LIB_FILES" for corner in corners])
        openroad, results, reports, logs = (variables[name][0] for name in names[1:])

        # Every run starts empty, because the flow's make does not see a changed config.mk.
        for folder in (results, reports, logs, WORK_HOME / "objects"):
            if not Path(folder).resolve().is_relative_to(WORK_HOME):
                raise ReportError(f"{folder} is outside {WORK_HOME}")
            shutil.rmtree(folder, ignore_errors=True)
        WORK_HOME.mkdir(parents=True, exist_ok=True)
        log = WORK_HOME / "flow.log"
        if flow_make("finish", log=log) != 0:
            raise ReportError(f"the flow failed, see {log}")

        figures = {"route_violations": route_violations(read_text(Path(logs) / "5_2_route.json"))}
        early, late = timing_derate(read_text(Path(results) / "6_final.sdc"))
        if early > 0.95 or late < 1.05:
            raise ReportError(f"derate {early}/{late} is under 5%")
        for corner in ("slow", "fast"):
            if corner not in corners:
                raise ReportError(f"the flow has no {corner} corner")
            liberty = libraries[f"{corner.upper()}_LIB_FILES"]
            slacks = worst_slacks(corner_report(openroad, corner, liberty, results, reports))
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
        figures["power_uw"] = total_power_uw(read_text(Path(reports) / "6_finish.rpt"))
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
