"""Reset test: every output of the control, as RTL and as the flow's routed netlist, known from reset on.

Each view runs twice in the logic bench's testbench: with the clock running and rst_n high
(state unknown) until rst_n falls, and with rst_n low from time zero. Both then release rst_n, go
through three frames and a second reset in the middle of one. Every output bit is read before each
clock edge from the first sample after rst_n falls to the end. A netlist whose outputs are tied off
passes that, so the routed netlist's flip-flops are counted against the RTL's register bits.

Printed figures: unknown_outputs (output bits read as x or z, both views), unknown_outputs_rtl,
unknown_outputs_routed, samples_checked, register_bits_rtl, flip_flops_routed and
flip_flop_shortfall (register bits less flip-flops).
"""

import os
import sys
from pathlib import Path

from benches.converter import SimulationError
from benches.logic_bench import OUTPUTS, Case, compile_testbench, expand, simulate
from benches.netlists import CELL_DEFINES, CELL_MODELS, flip_flops, register_bits, routed_netlist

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

    netlist = routed_netlist()
    targets = {
        "rtl": compile_testbench(folder, name="control_tb_rtl"),
        "routed": compile_testbench(folder, sources=(netlist, *CELL_MODELS), defines=CELL_DEFINES,
                                    name="control_tb_routed"),
    }
    bits, flops = register_bits(folder), flip_flops(netlist.read_text())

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
    print(f"unknown_outputs_routed = {unknown['routed']}")
    print(f"samples_checked = {samples}")
    print(f"register_bits_rtl = {bits}")
    print(f"flip_flops_routed = {flops}")
    print(f"flip_flop_shortfall = {bits - flops}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
