"""Figures of the trim_search flow run"""
import re
import sys
from pathlib import Path


def fail(message):
    print(f"flow: {message}")
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"no report at {path}")
    return path.read_text()


def section(text, heading):
    # cut the report at its next heading
    marker = f"finish {heading}\n"
    if marker not in text:
        fail(f"no '{heading}' section in 6_finish.rpt")
    return text.split(marker, 1)[1].split("=" * 20, 1)[0]


def path_slacks(text, delay):
    # the worst path of each group, over both corners
    body = section(text, f"report_checks -path_delay {delay}")
    slacks = re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    corners = set(re.findall(r"^Corner: (\w+)", body, re.MULTILINE))
    if not slacks:
        fail(f"no slack line under report_checks -path_delay {delay}")
    return min(float(value) for value in slacks), corners


def worst_setup(text):
    body = section(text, "report_worst_slack")
    found = re.search(r"^worst slack max (-?[0-9.]+)\s*$", body, re.MULTILINE)
    if not found:
        fail("no 'worst slack max' line in 6_finish.rpt")
    return min(float(found.group(1)), path_slacks(text, "max")[0])


def route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        fail("no violation count in 5_2_route.log")
    return int(counts[-1])


def main():
    reports = Path(sys.argv[1])
    logs = Path(sys.argv[2])

    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")

    # check that both corners and the derates reached the final timing
    report_log = read(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if f"read_liberty -corner {corner} " not in report_log:
            fail(f"the final report did not load the {corner} corner")
    sdc = read(reports.parents[3] / "results" / reports.relative_to(reports.parents[3] / "reports") / "6_final.sdc")
    if "set_timing_derate" not in sdc:
        fail("the final SDC carries no timing derate")

    setup = worst_setup(finish)
    hold, hold_corners = path_slacks(finish, "min")
    print(f"flow: hold paths reported at the {' and '.join(sorted(hold_corners))} corner")
    violations = route_violations(route_log)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
