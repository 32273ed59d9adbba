#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

PROGRAM = "flow_figures.py"
DESIGN = "cal_sar"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")
ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
DIE_AREA = re.compile(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", re.MULTILINE)
UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+)\s*;", re.MULTILINE)
ROW = re.compile(r"^ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)",
                 re.MULTILINE)
SITE = re.compile(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
SITE_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


class InputError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{source}: {text!r} is not finite")
    return value


# TIMING

def slacks(text, source):
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise InputError(f"{source}: {match.group(1)} slack printed twice")
            found[match.group(1)] = number(match.group(2), source)
    for kind in ("setup", "hold"):
        if kind not in found:
            raise InputError(f"{source}: no {kind} slack")
    return found


def worst_slacks(logs):
    """Worst setup and hold slack over the corners, and each corner's own, from {corner: log text}."""
    found = {}
    for corner in CORNERS:
        if corner not in logs:
            raise InputError(f"no timing report for the {corner} corner")
        for kind, value in slacks(logs[corner], f"timing_{corner}.log").items():
            found[f"{kind}_slack_ns_{corner}"] = value
    for kind in ("setup", "hold"):
        found[f"{kind}_slack_ns"] = min(found[f"{kind}_slack_ns_{corner}"] for corner in CORNERS)
    return found


# ROUTING

def last_count(pattern, text, source, what):
    counts = pattern.findall(text)
    if not counts:
        raise InputError(f"{source}: no {what}")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    """The detailed router's last violation count, checked against its report, and the final antenna check."""
    drc = last_count(ROUTER_VIOLATIONS, route_log, "5_2_route.log", "violation count of the detailed router")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().lower().startswith("violation type:"))
    if listed != drc:
        raise InputError(f"5_route_drc.rpt lists {listed} violations, the router's log {drc}")
    nets = last_count(ANTENNA_NETS, route_log, "5_2_route.log", "antenna check")
    pins = last_count(ANTENNA_PINS, route_log, "5_2_route.log", "antenna pin count")
    if (nets == 0) != (pins == 0):
        raise InputError(f"5_2_route.log: {nets} antenna nets but {pins} antenna pins")
    return {"drc_violations": drc, "antenna_violations": nets, "route_violations": drc + nets}


# AREA

def def_geometry(text, source="6_final.def"):
    """Die and core (the extent of the rows) in um."""
    units = UNITS.search(text)
    die = DIE_AREA.search(text)
    if not units or not die:
        raise InputError(f"{source}: no UNITS or DIEAREA")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) / scale for value in die.groups())
    rows = ROW.findall(text)
    if not rows:
        raise InputError(f"{source}: no ROW")
    return {"die": (x0, y0, x1, y1), "rows": rows, "scale": scale}


def site_sizes(lef_text, source="LEF"):
    sizes = {}
    for name, body in SITE.findall(lef_text):
        size = SITE_SIZE.search(body)
        if size:
            sizes[name] = (number(size.group(1), source), number(size.group(2), source))
    if not sizes:
        raise InputError(f"{source}: no SITE with a SIZE")
    return sizes


def area(def_text, lef_text, metrics):
    geometry = def_geometry(def_text)
    sites = site_sizes(lef_text)
    scale = geometry["scale"]
    left = bottom = math.inf
    right = top = -math.inf
    for site, x, y, across, up, _, _ in geometry["rows"]:
        if site not in sites:
            raise InputError(f"6_final.def: row site {site} is not in the LEF")
        width, height = sites[site]
        x, y = int(x) / scale, int(y) / scale
        left, bottom = min(left, x), min(bottom, y)
        right, top = max(right, x + int(across) * width), max(top, y + int(up) * height)
    x0, y0, x1, y1 = geometry["die"]
    key = "finish__design__instance__area__stdcell"
    if key not in metrics:
        raise InputError(f"6_report.json: no {key}")
    return {"die_area_um2": (x1 - x0) * (y1 - y0), "core_width_um": right - left, "core_height_um": top - bottom,
            "core_margin_um": min(left - x0, bottom - y0, x1 - right, y1 - top),
            "cell_area_um2": number(str(metrics[key]), "6_report.json")}


# POWER

def power(text, source="power.log"):
    totals = [POWER_TOTAL.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise InputError(f"{source}: {len(totals)} Total lines in the power report, expected 1")
    internal, switching, leakage, total = (number(value, source) for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise InputError(f"{source}: the power groups do not add up to the total {total:g} W")
    return {"power_uw": total * 1e6, "leakage_uw": leakage * 1e6}


# MAIN

def figures(work, lef):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    found = worst_slacks({corner: read(work / f"timing_{corner}.log") for corner in CORNERS})
    found.update(route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt")))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise InputError(f"6_report.json: {error}") from None
    found.update(area(read(results / "6_final.def"), read(lef), metrics))
    found.update(power(read(work / "power.log")))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Figures of the calibration logic's flow run.")
    parser.add_argument("work", help="the flow's WORK_HOME, holding timing_CORNER.log and power.log as well")
    parser.add_argument("--lef", required=True, help="the standard-cell LEF, for the row sites")
    options = parser.parse_args(argv)
    try:
        found = figures(options.work, options.lef)
    except InputError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
