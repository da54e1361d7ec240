import json
import math
import re

TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "late_derate_pct", "early_derate_pct")
ROUTE_ERRORS_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def route_violations(log_text, json_text):
    """Violations left by the detailed router: the last DRT-0199 count of its log, which its JSON must repeat."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log holds no DRT-0199 count")
    last = int(counts[-1])
    try:
        metrics = json.loads(json_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route JSON is unreadable: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS_KEY not in metrics:
        raise FlowError(f"the route JSON has no {ROUTE_ERRORS_KEY}")
    reported = metrics[ROUTE_ERRORS_KEY]
    if not isinstance(reported, int) or reported != last:
        raise FlowError(f"the route log ends on {last} violations and its JSON gives {reported}")
    return last


def read_timing(text):
    """Figures that one corner's timing session prints, which must finish and print each once."""
    figures = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"(\[ERROR|Error)", line):
            raise FlowError(f"timing: {line}")
        if line == "timing done":
            done = True
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match and match.group(1) in TIMING_FIGURES:
            name, value = match.groups()
            if name in figures:
                raise FlowError(f"timing prints {name} twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise FlowError(f"timing prints {name} as '{value}'") from None
            if not math.isfinite(figures[name]):
                raise FlowError(f"timing prints {name} as {value}")
    if not done:
        raise FlowError("timing did not finish")
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"timing prints no {', '.join(missing)}")
    return figures


def worst(by_corner, name):
    """The least value of a figure over the corners, with the corner it came from."""
    if not by_corner:
        raise FlowError(f"no corner gives {name}")
    corner = min(by_corner, key=lambda key: by_corner[key][name])
    return by_corner[corner][name], corner


def derate_pct(by_corner):
    """The smaller of the early and late derates at the corner where it is smallest."""
    if not by_corner:
        raise FlowError("no corner gives a derate")
    return min(min(figures["late_derate_pct"], figures["early_derate_pct"]) for figures in by_corner.values())
