import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "pumrange_control" / "base"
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


def antenna_violations(route_log):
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


# TIMING
def corner_slack(report):
    """Worst setup and hold slack of one corner's OpenSTA report, in ns."""
    slack = {}
    for line in report.splitlines():
        if line.startswith(("Warning", "Error")):
            raise ReportError(f"OpenSTA: {line}")
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if match:
            if match[1] in slack:
                raise ReportError(f"the report gives the {match[1]} slack twice")
            slack[match[1]] = number(match[2], f"worst {match[1]} slack")
    if set(slack) != {"max", "min"}:
        raise ReportError("the report lacks a setup or a hold slack")
    return slack["max"], slack["min"]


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
    read_report(reports / "drt_antennas.log")
    results = {
        "route_violations": route_violations(read_report(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antenna_violations(route_log),
    }
    for corner in CORNERS:
        setup, hold = corner_slack(read_report(reports / f"timing_{corner}.rpt"))
        results[f"setup_slack_{corner}_ns"] = setup
        results[f"hold_slack_{corner}_ns"] = hold
    results["cells"], results["area_um2"] = design_size(read_report(logs / "6_report.log"))
    return results


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ReportError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        status = subprocess.run([str(ROOT / "scripts" / "flow.sh"), str(work)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = (work / "flow.log").read_text().strip().splitlines()[-15:]
        raise ReportError(f"the flow exited {status}:\n" + "\n".join(tail))
    for name, value in figures(work).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
