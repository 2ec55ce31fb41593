#!/usr/bin/env python3
"""Print the flow's violations and worst slack from what the stock OpenROAD flow wrote."""
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FigureError(Exception):
    pass


def nanoseconds(value):
    """A slack to four places, rounded down so that a small miss never prints as zero."""
    return f"{math.floor(value * 1e4) / 1e4:.4f}"


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}")


def read_metrics(path, keys):
    """Named numbers from one of the flow's metrics files."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FigureError(f"{path}: no number under {key}")
        values[key] = value
    return values


def read_corner_slack(path):
    """Worst slack of each corner and check, from lines such as 'slow setup 4.3882'."""
    slack = {}
    for line in read_lines(path):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FigureError(f"{path}: unreadable line: {line}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FigureError(f"{path}: unreadable slack: {line}")
        # OpenSTA gives a huge slack where nothing is timed, which must not pass as a margin.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FigureError(f"{path}: no timed path: {line}")
        if (fields[0], fields[1]) in slack:
            raise FigureError(f"{path}: {fields[0]} {fields[1]} given twice")
        slack[(fields[0], fields[1])] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return slack


def count_drc(path):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FigureError(f"{path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FigureError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def read_times(path):
    """Wall and CPU seconds from /usr/bin/time lines such as 'user_s 12.3'."""
    times = {}
    for line in read_lines(path):
        fields = line.split()
        if len(fields) == 2:
            try:
                times[fields[0]] = float(fields[1])
            except ValueError:
                pass
    if not {"wall_s", "user_s", "sys_s"} <= times.keys():
        raise FigureError(f"{path}: wall_s, user_s and sys_s are needed")
    return times


def figures(args):
    route = read_metrics(args.route, ["detailedroute__route__drc_errors",
                                      "detailedroute__antenna__violating__nets"])
    final = read_metrics(args.final, ["finish__design__instance__count",
                                      "finish__design__instance__area",
                                      "finish__design__core__area",
                                      "finish__timing__setup__ws",
                                      "finish__timing__hold__ws"])
    slack = read_corner_slack(args.corners)

    # The corner report and the flow's own worst slack over both corners come from the same
    # session, so they must agree.
    for check in CHECKS:
        flow_worst = final[f"finish__timing__{check}__ws"]
        corner_worst = min(slack[(corner, check)] for corner in CORNERS)
        if abs(flow_worst - corner_worst) > 1e-3:
            raise FigureError(f"{args.corners}: worst {check} slack {corner_worst} differs from "
                              f"the flow's {flow_worst} in {args.final}")
    drc = count_drc(args.drc)
    times = read_times(args.times)

    routing = int(route["detailedroute__route__drc_errors"])
    antenna = int(route["detailedroute__antenna__violating__nets"])
    lines = [
        ("routing_violations", routing),
        ("drc_violations", drc),
        ("antenna_violations", antenna),
        ("violations", routing + drc + antenna),
    ]
    for corner in CORNERS:
        for check in CHECKS:
            lines.append((f"{check}_slack_{corner}_ns", nanoseconds(slack[(corner, check)])))
    lines += [
        ("worst_slack_ns", nanoseconds(min(slack.values()))),
        ("cells", int(final["finish__design__instance__count"])),
        ("cell_area_um2", f"{final['finish__design__instance__area']:.0f}"),
        ("core_area_um2", f"{final['finish__design__core__area']:.0f}"),
        ("flow_wall_s", f"{times['wall_s']:.0f}"),
        ("flow_cpu_s", f"{times['user_s'] + times['sys_s']:.0f}"),
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed route metrics (5_2_route.json)")
    parser.add_argument("--final", required=True, help="final report metrics (6_report.json)")
    parser.add_argument("--corners", required=True, help="worst slack of each corner (6_corner_slack.rpt)")
    parser.add_argument("--drc", required=True, help="KLayout DRC report database of the final GDS")
    parser.add_argument("--times", required=True, help="the flow's wall and CPU time")
    args = parser.parse_args()

    # Every input is read before the first line is printed, so a failure prints no figure.
    try:
        lines = figures(args)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
