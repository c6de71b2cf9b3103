"""Print the rows of a sweep's logs (make crossings, make edges) as a markdown table."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) ?(\S*) \(.*\) at (.+)$")


def read_logs(folder, config):
    rows, missing = {}, []
    for log in sorted(Path(folder).glob(f"{config}.*.log*")):
        _, bench, corner = log.name.split(".")[:3]
        found = False
        for line in log.read_text().splitlines():
            if not line.startswith("row "):
                continue
            match = ROW.match(line)
            if not match:
                missing.append(f"{bench} at {corner}: unread row line: {line}")
                continue
            name, status, value, unit, at = match.groups()
            if at != corner:
                continue
            found = True
            mark = "" if status.startswith("met") else f" ({status})"
            rows.setdefault((bench, name, unit), {})[corner] = f"{float(value):.4g}{mark}"
        if not found or log.suffix != ".log":
            missing.append(f"{bench} at {corner}: no row read from {log.name}")
    return rows, missing


def report_missing(missing):
    for line in missing:
        print(f"\n{line}")
    return 1 if missing else 0


def edge_table(folder, corners):
    print("| Case | Corner | Range, code | Predicted | Errors (range, LSB) |")
    print("|---|---|---|---|---|")
    missing = []
    for corner in corners:
        log = Path(folder) / f"edges.edges.{corner}" / "spec" / "edges" / corner / "command.log"
        if not log.exists():
            missing.append(f"edges at {corner}: no {log}")
            continue
        values = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
        frames = {}
        for key in values:
            match = re.fullmatch(r"(\w+)_(\d+)_predicted_code", key)
            if match:
                frames.setdefault(match.group(1), []).append(int(match.group(2)))
        for case, numbers in frames.items():
            got = " / ".join(f"{values[f'{case}_{n}_range']}, {values[f'{case}_{n}_code']}" for n in numbers)
            want = " / ".join(f"{values[f'{case}_{n}_predicted_range']}, {values[f'{case}_{n}_predicted_code']}"
                              for n in numbers)
            print(f"| {case} | {corner} | {got} | {want} | |")
        print(f"| all | {corner} | | | {values['range_errors']}, {values['code_error_lsb']} |")
    return report_missing(missing)


def main():
    folder, config = sys.argv[1], sys.argv[2]
    corners = sys.argv[3].split(",")
    if config == "edges":
        return edge_table(folder, corners)
    rows, missing = read_logs(folder, config)
    print("| Bench | Row | Unit | " + " | ".join(corners) + " |")
    print("|---" * (3 + len(corners)) + "|")
    for (bench, name, unit), values in rows.items():
        cells = [values.get(corner, "no result") for corner in corners]
        print(f"| {bench} | {name} | {unit} | " + " | ".join(cells) + " |")
    return report_missing(missing)


if __name__ == "__main__":
    sys.exit(main())
