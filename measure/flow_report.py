import argparse
import glob
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations")

# Global density rules of the kit's deck. They judge the whole die with its fill, and on a lone
# block of 100 um they flag the block's outline on every layer.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}


class ReportError(Exception):
    pass


def one_file(work, pattern):
    found = glob.glob(os.path.join(work, pattern))
    if len(found) != 1:
        raise ReportError(f"expected one {pattern} in {work}, found {len(found)}")
    return found[0]


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{what} is not a count: {value!r}")
    return value


def read_route_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}")
    try:
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no detailed-route violation counts")
    return count(drc, "routing violations"), count(antenna, "antenna violations")


def read_sta_log(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    figures = {}
    for name in STA_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{path}: expected one line {name}, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{path}: {name} is not a number: {values[0]}")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}: {name} = {values[0]} is not a timed figure")
        figures[name] = value
    if figures["antenna_violations"] != int(figures["antenna_violations"]):
        raise ReportError(f"{path}: antenna_violations is not a count")
    return figures


def read_drc_database(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"cannot read {path}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{path} is not a KLayout report database")
    flagged = {}
    for item in root.find("items").findall("item"):
        category = item.findtext("category")
        if category is None:
            raise ReportError(f"{path}: an item has no rule")
        rule = category.strip().strip("'")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"{path}: {rule} has a garbled multiplicity: {multiplicity}")
        flagged[rule] = flagged.get(rule, 0) + int(multiplicity)
    return flagged


def flow_figures(work):
    drc, route_antenna = read_route_metrics(one_file(work, "logs/*/*/*/5_2_route.json"))
    timing = {corner: read_sta_log(os.path.join(work, f"sta_{corner}.log")) for corner in CORNERS}
    flagged = read_drc_database(one_file(work, "reports/*/*/*/6_drc.lyrdb"))

    figures = {
        "drc_violations": drc,
        "gds_drc_violations": sum(number for rule, number in flagged.items() if rule not in DENSITY_RULES),
        "antenna_violations": max([route_antenna] + [int(timing[corner]["antenna_violations"]) for corner in CORNERS]),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    density = sorted(rule for rule in flagged if rule in DENSITY_RULES)
    return figures, density


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one ORFS run of enarep_ctrl")
    parser.add_argument("work", help="the flow's work folder, with sta_slow.log and sta_fast.log")
    args = parser.parse_args(argv)
    try:
        figures, density = flow_figures(args.work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if density:
        print("density rules left to the chip's fill: " + " ".join(density))
    return 0


if __name__ == "__main__":
    sys.exit(main())
