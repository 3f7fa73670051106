"""Violation count of the decoder's routed block, from the OpenROAD flow's own records.

Run as ``python -m soard.flowreport ROUTE_JSON STA_LOG...``. ROUTE_JSON is the
detailed-route metrics file that ORFS writes (logs/.../5_2_route.json), and each
STA_LOG is a log of flow/sta.tcl, which counts the unrouted nets of the final block.
"""

import json
import re
import sys

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
UNROUTED = re.compile(r"^sta: unrouted nets (\d+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def route_counts(text):
    """Routing DRC violations and antenna-violating nets from the route metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        # A negative count means the step was skipped, so treat it as unread.
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count under {key}")
        counts.append(value)
    return tuple(counts)


def unrouted_nets(text):
    """Unrouted nets from one STA log, which prints the count once."""
    found = UNROUTED.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one unrouted-net count, found {len(found)}")
    return int(found[0])


def main(argv):
    if len(argv) < 2:
        print("usage: python -m soard.flowreport ROUTE_JSON STA_LOG...", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            drc, antenna = route_counts(handle.read())
        unrouted = 0
        for path in argv[1:]:
            with open(path) as handle:
                unrouted = max(unrouted, unrouted_nets(handle.read()))
    except (OSError, ReportError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"flowreport: {drc} routing DRC violations, {unrouted} unrouted nets, {antenna} antenna violations")
    print(f"violations = {drc + unrouted + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
