"""Stock-flow report reading"""
import json
import re
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2/decimator/base")
CORNERS = ("slow", "fast")


class ReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slack(text, corners=CORNERS):
    """Return {check: {corner: slack}} from lines 'CORNER setup|hold SLACK'."""
    slack = {"setup": {}, "hold": {}}
    for corner, check, value in re.findall(r"^(\S+) (setup|hold) (\S+)$", text, re.MULTILINE):
        slack[check][corner] = float(value)
    for check, values in slack.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ReportError(f"no {check} slack for corner {', '.join(missing)}")
    return slack


def corner_power(text, corners=CORNERS):
    """Return {corner: total power in W} from the report_power tables of a report."""
    power = {}
    for corner, table in re.findall(r"^Corner: (\S+)\n(.*?)^\s+\S+%\s+\S+%\s+\S+%\s*$", text,
                                    re.MULTILINE | re.DOTALL):
        total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", table, re.MULTILINE)
        try:
            power[corner] = float(total.group(1))
        except (AttributeError, ValueError):
            raise ReportError(f"no total in the power table for corner {corner}") from None
    missing = [corner for corner in corners if corner not in power]
    if missing:
        raise ReportError(f"no power table for corner {', '.join(missing)}")
    return power


def route_violations(text):
    """Count the violations listed in a detailed-route DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def worst(values, pick=min):
    """Return the corner and value that pick chooses among {corner: value}."""
    corner = pick(values, key=values.get)
    return corner, values[corner]


def report(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN

    # Check that the flow finished
    metrics = json.loads(read(logs / "6_report.json"))
    area = metrics.get("finish__design__instance__area__stdcell")
    if area is None:
        raise ReportError(f"{logs / '6_report.json'} has no cell area")
    print(f"flow: cell area {area:.0f} um2", flush=True)

    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    for check, values in slack.items():
        print(f"flow: {check} slack " + ", ".join(f"{corner} {value:.4f} ns" for corner, value in values.items()))
    violations = route_violations(read(reports / "5_route_drc.rpt"))
    power = corner_power(read(reports / "6_finish.rpt"))
    print("flow: power at 20.48 MHz " + ", ".join(f"{corner} {1e6 * value:.2f} uW" for corner, value in power.items()))
    corner, highest = worst(power, max)
    print(f"flow: power taken at the {corner} corner, the higher", flush=True)

    print(f"setup_slack_ns = {worst(slack['setup'])[1]:.4f}")
    print(f"hold_slack_ns = {worst(slack['hold'])[1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {1e6 * highest:.2f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m haadelta.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        report(arguments[0])
    except (ReportError, json.JSONDecodeError) as error:
        print(f"haadelta.flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
