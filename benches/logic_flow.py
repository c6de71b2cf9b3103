import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "pumrange_control" / "base"
FLOW_WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")


class ReportError(RuntimeError):
    pass


def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


# ROUTING
def route_violations(drc_report, route_log):
    """Entries of the detailed router's DRC report, which must agree with the count of its last pass."""
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unexpected line in the DRC report: {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the DRC report lists {entries} violations and the router's last pass {counts[-1]}")
    return entries


def logged_antenna_nets(route_log):
    """Violating nets of the last antenna check in the route step, the one after routing."""
    found = re.findall(r"\[INFO ANT-000[12]\] Found (\d+) (pin|net) violations\.", route_log)
    if len(found) < 2:
        raise ReportError("the route log has no complete antenna check")
    (nets, net_kind), (pins, pin_kind) = found[-2:]
    if (net_kind, pin_kind) != ("net", "pin"):
        raise ReportError("the last antenna check of the route log is incomplete")
    if (int(nets) == 0) != (int(pins) == 0):
        raise ReportError(f"the antenna check gives {nets} nets but {pins} pins")
    return int(nets)


def antenna_violations(report, route_log):
    """Nets that the verbose antenna report of the final layout marks as violated.

    The report lists every net, so an empty or cut one fails, and its count must agree with the
    route log's last check.
    """
    nets, violated, current = 0, set(), None
    for line in report.splitlines():
        if line.startswith("Net: "):
            current = line[5:].strip()
            if not current:
                raise ReportError("the antenna report has a net with no name")
            nets += 1
        elif "VIOLATED" in line:
            if current is None:
                raise ReportError("the antenna report marks a violation before any net")
            violated.add(current)
    if nets == 0:
        raise ReportError("the antenna report lists no net")
    logged = logged_antenna_nets(route_log)
    if len(violated) != logged:
        raise ReportError(f"the antenna report marks {len(violated)} nets and the route log {logged}")
    return len(violated)


# TIMING
RULES = ("slew", "capacitance", "fanout")


def corner_checks(report):
    """Worst setup and hold slack in ns, and the slew, capacitance and fanout violation counts, of one corner.

    A fanout check with no limit can find nothing, so a report without one fails.
    """
    slack, counts, limit = {}, {}, None
    for line in report.splitlines():
        if line.startswith(("Warning", "Error")):
            raise ReportError(f"OpenSTA: {line}")
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if match:
            if match[1] in slack:
                raise ReportError(f"the report gives the {match[1]} slack twice")
            slack[match[1]] = number(match[2], f"worst {match[1]} slack")
        match = re.fullmatch(r"max (slew|capacitance|fanout) violations (\S+)", line.strip())
        if match:
            if match[1] in counts:
                raise ReportError(f"the report gives the {match[1]} violations twice")
            value = number(match[2], f"{match[1]} violations")
            if value < 0 or value != int(value):
                raise ReportError(f"{match[1]} violations is not a count: {match[2]}")
            counts[match[1]] = int(value)
        match = re.fullmatch(r"max fanout limit (\S+)", line.strip())
        if match:
            if limit is not None:
                raise ReportError("the report gives the fanout limit twice")
            limit = number(match[1], "fanout limit")
    if set(slack) != {"max", "min"}:
        raise ReportError("the report lacks a setup or a hold slack")
    if set(counts) != set(RULES):
        raise ReportError(f"the report lacks the {', '.join(sorted(set(RULES) - set(counts)))} violation count")
    if limit is None or not 0 < limit < 1e6:
        raise ReportError(f"the fanout check has no limit ({limit})")
    return slack["max"], slack["min"], counts


# SIZE
def design_size(final_log):
    """Placed cells other than fill, and their area in um2, as the final log gives them."""
    areas = re.findall(r"^Design area (\S+) um\^2 \S+% utilization\.$", final_log, re.M)
    if not areas:
        raise ReportError("the final log gives no design area")

    def count(kind):
        found = re.findall(rf"^  {kind} +(\d+) +\S+$", final_log, re.M)
        return int(found[-1]) if found else None

    total = count("Total")
    if total is None:
        raise ReportError("the final log has no cell report")
    # The cell report leaves out a kind that has no cells
    cells = total - (count("Fill cell") or 0)
    return cells, number(areas[-1], "design area")


def figures(work):
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    route_log = read_report(logs / "5_2_route.log")
    results = {
        "route_violations": route_violations(read_report(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antenna_violations(read_report(reports / "antenna_final.rpt"), route_log),
    }
    for corner in CORNERS:
        setup, hold, counts = corner_checks(read_report(reports / f"timing_{corner}.rpt"))
        results[f"setup_slack_{corner}_ns"] = setup
        results[f"hold_slack_{corner}_ns"] = hold
        for rule in RULES:
            results[f"{rule}_violations_{corner}"] = counts[rule]
    results["cells"], results["area_um2"] = design_size(read_report(logs / "6_report.log"))
    return results


def main():
    # `make flow` runs the flow before the sign-off, and every logic bench reads its results
    for name, value in figures(FLOW_WORK).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
