import argparse
import json
import math
import re
import sys
from pathlib import Path

CHECKS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA returns 1e30 for a check with no constrained path, which must not pass as slack.
UNCONSTRAINED_NS = 1e20

SECTION = re.compile(r"\[(\w+)\]")
WORST = re.compile(r"worst slack (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


class FlowReportError(ValueError):
    pass


def corner_slack(text, name):
    """Worst of the setup and hold slack in one corner's figures file."""
    found = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        header = SECTION.fullmatch(line)
        if header:
            section = header.group(1)
            if section not in CHECKS:
                raise FlowReportError(f"{name}: line {number}: unknown section [{section}]")
            if section in found:
                raise FlowReportError(f"{name}: line {number}: section [{section}] appears twice")
            found[section] = None
            continue

        worst = WORST.fullmatch(line)
        if not worst:
            raise FlowReportError(f"{name}: line {number}: cannot parse {line!r}")
        if section is None:
            raise FlowReportError(f"{name}: line {number}: slack outside a section")
        if found[section] is not None:
            raise FlowReportError(f"{name}: line {number}: second slack in section [{section}]")
        value = float(worst.group(1))
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowReportError(f"{name}: line {number}: no constrained {section} path")
        found[section] = value

    for check in CHECKS:
        if check not in found:
            raise FlowReportError(f"{name}: no [{check}] section")
        if found[check] is None:
            raise FlowReportError(f"{name}: section [{check}] holds no slack")
    return min(found.values())


def route_violations(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{name}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowReportError(f"{name}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{name}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot read ({error.strerror})") from None


def figures(slow, fast, route):
    return {
        "slack_slow_ns": corner_slack(read(slow), slow),
        "slack_fast_ns": corner_slack(read(fast), fast),
        "route_violations": route_violations(read(route), route),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_report")
    parser.add_argument("--slow", required=True, help="OpenSTA figures at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA figures at the fast corner")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    args = parser.parse_args(argv)

    try:
        values = figures(args.slow, args.fast, args.route)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
