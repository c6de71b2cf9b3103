"""Power bench: the converter in auto mode with the flow's routed control netlist in the loop."""

import sys

from benches.converter import (FRAME_CLOCKS, Corner, SimulationError, Timing, converter_job, converter_results,
                               metered_top, run_deck)
from benches.netlists import CELL_DEFINES, CELL_MODELS, LIBERTY, routed_netlist, run

LEVELS = (0.06, 0.5)  # one frame at each gain

# The wrapper keeps the control's port order and dumps the netlist's activity for OpenSTA.
WRAPPER = """`timescale 1ns / 1ps
module power_top (clk, rst_n, mode, rdec, cdec, trk, bps, rst8, amp8, selamp, rramp, rwin, cwin, range, code, done);
  input clk, rst_n, rdec, cdec;
  input [1:0] mode;
  output trk, bps, rst8, amp8, selamp, rramp, rwin, cwin, range, done;
  output [5:0] code;
  pumrange_control control (.clk(clk), .rst_n(rst_n), .mode(mode), .rdec(rdec), .cdec(cdec), .trk(trk),
    .bps(bps), .rst8(rst8), .amp8(amp8), .selamp(selamp), .rramp(rramp), .rwin(rwin), .cwin(cwin),
    .range(range), .code(code), .done(done));
  // OpenSTA reads no $dumpoff, so the dump starts with the measured frames and runs to the end.
  initial begin
    $dumpfile("logic.vcd");
    #START $dumpvars(0, control);
  end
endmodule
"""

STA = """read_liberty {liberty}
read_verilog {netlist}
link_design pumrange_control
read_spef {spef}
create_clock -name clk -period 125 [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope power_top/control logic.vcd
report_activity_annotation
report_power
"""


def gate_netlist(folder, start):
    netlist = routed_netlist()
    wrapper = WRAPPER.replace("START", f"{start * 1e9:.3f}")
    (folder / "power_top.v").write_text(wrapper)
    target = folder / "power_top"
    run(["iverilog", "-g2012", *CELL_DEFINES, "-o", str(target), "power_top.v", str(netlist),
         *(str(path) for path in CELL_MODELS)], folder, "iverilog")
    return netlist, target


def average(waves, name, start, stop):
    times, values = waves["time"], waves[name]
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 > t0:
            total += 0.5 * (values[index - 1] + values[index]) * (t1 - t0)
    if times[0] > start or times[-1] < stop:
        raise SimulationError(f"{name} does not cover the measured frames")
    return total / (stop - start)


def logic_power(folder, netlist):
    spef = netlist.with_suffix(".spef")
    if not spef.is_file():
        raise SimulationError(f"{spef} not found")
    (folder / "power.tcl").write_text(STA.format(liberty=LIBERTY, netlist=netlist, spef=spef))
    output = run(["sta", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    unannotated = None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["unannotated"]:
            unannotated = int(words[1])
        if words[:1] == ["Total"] and len(words) == 6:
            return float(words[4]), unannotated
    raise SimulationError("OpenSTA printed no total power")


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    timing = Timing.settled()
    start, stop = timing.frame_edge(0, 0), timing.frame_edge(len(LEVELS) - 1, FRAME_CLOCKS)

    netlist, target = gate_netlist(folder, start)
    top, blocks = metered_top()
    meters = [f"i(v.xdut.vmeter_{block})" for block in blocks]
    waves = run_deck(*converter_job(corner, list(LEVELS), "auto", "power", target,
                                    probes=["i(vsupply)", "i(vreference)", "v(ibias)"] + meters, stop=stop + 20e-9,
                                    top="pumrange_metered", extra="\n* CONVERTER WITH SUPPLY METERS\n" + top))

    results = converter_results(corner, waves, list(LEVELS))
    supply = -average(waves, "i(vsupply)", start, stop) * corner.vdd
    reference = -average(waves, "i(vreference)", start, stop) * corner.vref
    bias = average(waves, "v(ibias)", start, stop) * corner.ibias
    logic, unannotated = logic_power(folder, netlist)
    if unannotated:
        raise SimulationError(f"{unannotated} logic pins have no simulated activity")

    # each block's share of the vdd pin
    for block, meter in zip(blocks, meters):
        share = round(average(waves, meter, start, stop) * corner.vdd * 1e6, 3) + 0.0  # no "-0.000"
        print(f"vdd_{block[1:]}_uw = {share:.3f}")
    print(f"analog_vdd_uw = {supply * 1e6:.3f}")
    print(f"vref_uw = {reference * 1e6:.3f}")
    print(f"ibias_uw = {bias * 1e6:.3f}")
    print(f"logic_opensta_uw = {logic * 1e6:.3f}")
    print(f"power_uw = {(supply + reference + bias + logic) * 1e6:.3f}")
    for level, (range_bit, code) in zip(LEVELS, results):
        print(f"code_{round(level * 1e3)}mv = {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
