"""Prints the datasheet's table of rows from one sign-off run: each corner's figure, the mismatch spread and the status."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED_BENCHES = {"gain", "ota_loop", "settling", "hold", "startup", "convert", "power", "model"}
NETLIST = {"logic_bench": "RTL", "logic_reset": "RTL and gates", "logic_flow": "routed gates"}
STATUS = {"pass": "met", "fail": "missed", "reported": "reported"}
STRETCH = {"met": "pass", "missed": "fail", "measured": "reported"}


class TableError(RuntimeError):
    pass


def rows(configuration):
    """Rows in file order from a configuration and the files it includes."""
    data = tomllib.loads(Path(configuration).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def values(path):
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except ValueError as error:
                raise TableError(f"{path}: unparsed value {record['value']!r}") from error
    return table


def statuses(path):
    report = json.loads(Path(path).read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError as error:
        raise TableError(f"{path} has no spec items") from error
    found = {item["name"]: item["status"] for item in items}
    # stretch rows gate nothing, so the report gives them as notes of the spec check
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|measured)\b", note)
        if match:
            found[match[1]] = STRETCH[match[2]]
    return found


def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "reported"


def spread(figures):
    low, high = min(figures), max(figures)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def pending_rows(path):
    """Rows of the configuration's pending list (keys NAME:spec:ROW)."""
    found = set()
    for text in Path(path).read_text().splitlines():
        key = text.split()[0] if text.split() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            found.add(parts[2])
    return found


def line(row, measured, status, pending):
    bench = row["figure"].split(".")[0]
    cells = []
    if row.get("samples"):
        cells = ["", "", "", f"{spread([value for _, value in measured])} ({len(measured)} samples)" if measured else ""]
    else:
        for corner in CORNERS:
            here = [value for where, value in measured if where.split()[0] == corner]
            extra = sorted({where.split(" ", 1)[1] for where, _ in measured if " " in where and where.split()[0] == corner})
            cells.append(spread(here) + (f" ({', '.join(extra)})" if extra else "") if here else "")
        cells.append("")
    netlist = NETLIST.get(bench, "extracted gain8" if bench in EXTRACTED_BENCHES else "schematic")
    if status is None:
        shown = "not measured"
    elif status not in STATUS:
        raise TableError(f"row {row['name']} has the unknown status {status!r}")
    else:
        shown = STATUS[status]
    if row["name"] in pending:
        shown += ", pending"
    if row.get("stretch"):
        shown += ", stretch"
    bound = f"{limit(row)} {row.get('unit', '')}".strip()
    return f"| {row['name']} | {bound} | " + " | ".join(cells) + f" | {bench}, {netlist} | {shown} |"


def summary_line(row, measured, status, pending):
    """The same row as line(), with one spread over every corner or sample in place of the columns."""
    cells = line(row, measured, status, pending).split(" | ")
    figure = spread([value for _, value in measured]) if measured else ""
    if measured and row.get("samples"):
        figure += f" ({len(measured)} samples)"
    elif len({where for where, _ in measured}) > 1:
        figure += f" ({len(measured)} corners)"
    elif measured:
        figure += f" ({measured[0][0]})"
    return " | ".join(cells[:2] + [figure] + cells[-2:])


def table(configuration, value_file, report_file, pending_file, summary=False):
    measured, status, pending = values(value_file), statuses(report_file), pending_rows(pending_file)
    if summary:
        lines = ["| Row | Limit | Figure | Bench, netlist | Status |", "|---|---|---|---|---|"]
    else:
        lines = ["| Row | Limit | tt | ss_cold | ff_hot | Mismatch at tt | Bench, netlist | Status |",
                 "|---|---|---|---|---|---|---|---|"]
    for row in rows(configuration):
        if row["name"] not in status and not row.get("stretch"):
            raise TableError(f"the report has no item for row {row['name']}")
        printer = summary_line if summary else line
        lines.append(printer(row, measured.get(row["name"], []), status.get(row["name"]), pending))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--configuration", default="signoff/pumrange.toml")
    parser.add_argument("--run", default="build/signoff/pumrange", help="the sign-off run's folder")
    parser.add_argument("--summary", action="store_true", help="one figure column, the spread over corners")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    try:
        print(table(arguments.configuration, run / "spec" / "values.csv", run / "report.json",
                    Path(arguments.configuration).parent / "pending", arguments.summary))
    except (OSError, TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
