"""Violations and slack of the search logic after the stock OpenROAD flow."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "orfs/{kind}/ihp-sg13g2/decal_search/base"
CORNERS = ("slow", "fast")

# Global density rules apply to the whole die after its metal fill, not to a block inside it.
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class ReportError(Exception):
    pass


def route_violations(log, report):
    """Detailed router's violations: the count in its log, which its report must list as many times."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed-routing log gives no count of violations")
    listed = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if int(counts[-1]) != listed:
        raise ReportError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def drc_violations(lyrdb):
    """Markers of the kit's DRC deck, and the density markers left out of them."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("the DRC report has no categories or no items")
    rules = {}
    for category in root.find("categories").iter("category"):
        name = category.findtext("name")
        if name is None:
            raise ReportError("a DRC category has no name")
        rules[name.strip("'")] = category.findtext("description") or ""
    counted, density = 0, 0
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise ReportError(f"a DRC marker names the unknown rule {rule!r}")
        if DENSITY.search(rules[rule]):
            density += 1
        else:
            counted += 1
    return counted, density


def antenna_violations(log):
    """Nets that break the antenna rule after routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("the final log does not give exactly one antenna check")
    return int(nets[0])


def sections(report):
    """The report's parts, by the title after each '== '."""
    parts = re.split(r"^== (.+)$", report, flags=re.MULTILINE)
    if parts[0].strip():
        raise ReportError(f"text before the first section: {parts[0].strip()[:60]!r}")
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title in found:
            raise ReportError(f"section {title!r} appears twice")
        found[title] = body
    return found


def worst_slack(body, title):
    """Least slack over the path groups of one slack_only table."""
    slacks = []
    for line in body.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"Group\s+Slack", line) or re.fullmatch(r"-+", line):
            continue
        match = re.fullmatch(r"\S.*?\s+(-?\d+\.\d+)", line)
        if not match:
            raise ReportError(f"unparsed line in {title}: {line!r}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise ReportError(f"no path group in {title}")
    return min(slacks)


def timing(report):
    """Worst setup and hold slack over both corners, and each corner's, from the timing report."""
    found = sections(report)
    wanted = [f"{check} {corner}" for corner in CORNERS for check in ("setup", "hold")]
    missing = [title for title in wanted + ["check_setup", "end"] if title not in found]
    if missing:
        raise ReportError(f"the timing report has no section {missing[0]!r}")
    if found["check_setup"].strip():
        raise ReportError(f"check_setup found problems: {found['check_setup'].strip()[:200]}")
    if found["end"].strip():
        raise ReportError("text after the end of the timing report")
    slack = {title: worst_slack(found[title], title) for title in wanted}
    setup = min(slack[f"setup {corner}"] for corner in CORNERS)
    hold = min(slack[f"hold {corner}"] for corner in CORNERS)
    return setup, hold, slack


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ReportError("SIGNOFF_DIR names no run folder")
    work = pathlib.Path(folder).resolve() / "flow"
    result = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s (user and system)")
    if result.returncode != 0:
        raise ReportError(f"flow/flow.sh stopped with status {result.returncode}")

    reports = work / DESIGN.format(kind="reports")
    logs = work / DESIGN.format(kind="logs")
    routed = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    drc, density = drc_violations(read(reports / "6_drc.lyrdb"))
    antennas = antenna_violations(read(work / "final.log"))
    setup, hold, slack = timing(read(work / "timing.rpt"))

    print(f"routing {routed}, DRC {drc} (density rules left out: {density}), antenna {antennas}")
    for title, value in slack.items():
        print(f"{title} slack: {value:.3f} ns")
    print(f"violations = {routed + drc + antennas}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
