"""Figures of the flow bench, read from the reports of flow/run.sh.
usage: python3 -m gigtune.flow WORK"""

import math
import re
import sys
from pathlib import Path

from gigtune import bench

ROUTE_LOG = "logs/ihp-sg13g2/gigtune_pcl/base/5_2_route.log"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def violations(text):
    """Detailed-route DRC count after the router's last pass, plus the nets that break the antenna rule."""
    drc = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text)
    antenna = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text)
    if not drc:
        raise FlowError("the route log has no violation count (DRT-0199)")
    if not antenna:
        raise FlowError("the route log has no antenna check (ANT-0002)")
    return int(drc[-1]) + int(antenna[-1])


def worst_slack(text):
    """Worse of the worst setup and worst hold slack that report_worst_slack printed, in ns."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"timing: {line.strip()}")
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if not match:
            continue
        if match[1] in found:
            raise FlowError(f"worst {match[1]} slack is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise FlowError(f"unreadable slack: {line.strip()}") from None
        # An infinite slack means that nothing was timed.
        if not math.isfinite(found[match[1]]):
            raise FlowError(f"no path timed: {line.strip()}")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack")
    return min(found.values())


def figures(work):
    work = Path(work)
    try:
        result = {"violations": violations((work / ROUTE_LOG).read_text())}
        for corner in CORNERS:
            result[f"slack_{corner}_ns"] = worst_slack((work / f"slack_{corner}.txt").read_text())
    except OSError as error:
        raise FlowError(f"{error.filename} can't be read") from None
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        bench.report(figures(argv[1]))
    except FlowError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main(sys.argv)
