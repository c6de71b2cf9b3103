"""Synthesis of the control onto sky130_fd_sc_hd, shared by the power bench and the reset test."""

import os
import subprocess
from pathlib import Path

from benches.converter import ROOT, SimulationError

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")

SYNTHESIS = """read_verilog -sv {source}
synth -top pumrange_control -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
write_verilog -noattr -noexpr {netlist}
"""


def run(command, folder, name):
    """Run a tool in `folder`, keep its output in NAME.log and raise when it fails."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "TMPDIR": "/tmp"})
    except OSError as error:
        raise SimulationError(f"{name} could not start: {error}") from error
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def synthesise_control(folder, source=ROOT / "rtl" / "pumrange_control.sv"):
    """Gate netlist of the control, written to `folder`."""
    folder = Path(folder)
    for path in (LIBERTY, *CELL_MODELS):
        if not path.is_file():
            raise SimulationError(f"cell view {path} not found")
    netlist = folder / "pumrange_control_gates.v"
    (folder / "synth.ys").write_text(SYNTHESIS.format(source=source, liberty=LIBERTY, netlist=netlist))
    run(["yosys", "-q", "synth.ys"], folder, "synth")
    if not netlist.is_file():
        raise SimulationError("yosys wrote no gate netlist")
    return netlist
