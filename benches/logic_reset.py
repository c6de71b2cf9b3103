"""Reset test: every output of the control, as RTL and as its sky130_fd_sc_hd netlist, known from reset on.

Each netlist runs twice in the logic bench's testbench: with the clock running and rst_n high
(state unknown) until rst_n falls, and with rst_n low from time zero. Both then release rst_n, go
through three frames and a second reset in the middle of one. Every output bit is read before each
clock edge from the first sample after rst_n falls to the end.

Printed figures: unknown_outputs (output bits read as x or z, both netlists), unknown_outputs_rtl,
unknown_outputs_gates and samples_checked.
"""

import os
import sys
from pathlib import Path

from benches.converter import SimulationError
from benches.logic_bench import OUTPUTS, Case, compile_testbench, expand, simulate
from benches.synthesis import CELL_DEFINES, CELL_MODELS, synthesise_control

RUNNING_CLOCKS = 10  # clocks with rst_n high before it falls
RESET_CLOCKS = 6
SEQUENCE = Case("reset_test", "reset", [500000, 60000, 30000, 60000], "00", [
    {"frame": 0, "edge": 140, "mode": "10"},
    {"frame": 1, "edge": 70, "reset": 3},
    {"frame": 2, "edge": 140, "mode": "01"},
])


def scenarios():
    """(name, steps, first sample checked) of each run."""
    steps = expand(SEQUENCE, RESET_CLOCKS)
    running = [(1, 0, SEQUENCE.levels_uv[0])] * RUNNING_CLOCKS + steps
    return [("running", running, 2 * RUNNING_CLOCKS), ("from_zero", steps, 0)]


def unknown_bits(rows, first):
    """Output bits read as x or z from sample `first` on, and the first such sample or None."""
    if not 0 <= first < len(rows):
        raise SimulationError(f"sample {first} is outside a trace of {len(rows)}")
    count, seen = 0, None
    for index in range(first, len(rows)):
        bad = sum(sum(bit in "xz" for bit in rows[index][name]) for name in OUTPUTS)
        if bad and seen is None:
            seen = index
        count += bad
    return count, seen


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    folder = Path(folder)

    netlist = synthesise_control(folder)
    targets = {
        "rtl": compile_testbench(folder, name="control_tb_rtl"),
        "gates": compile_testbench(folder, sources=(netlist, *CELL_MODELS), defines=CELL_DEFINES,
                                   name="control_tb_gates"),
    }

    unknown, samples = {}, 0
    for view, target in targets.items():
        unknown[view] = 0
        for name, steps, first in scenarios():
            rows = simulate(target, folder, f"{view}_{name}", steps)
            count, seen = unknown_bits(rows, first)
            unknown[view] += count
            samples += len(rows) - first
            where = "none" if seen is None else f"first at sample {seen}"
            print(f"{view} {name}: {count} unknown output bits in {len(rows) - first} samples, {where}")

    print(f"unknown_outputs = {sum(unknown.values())}")
    print(f"unknown_outputs_rtl = {unknown['rtl']}")
    print(f"unknown_outputs_gates = {unknown['gates']}")
    print(f"samples_checked = {samples}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
