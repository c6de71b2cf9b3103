"""Converter decks: analog blocks as transistors, the control RTL co-simulated in Icarus through d_cosim."""

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 125e-9
FIRST_CLOCK = 1e-6
FRAME_CLOCKS = 160
DECIDE_EDGE = 18
RAMP_EDGE = 50
OUTPUT_EDGE = 130
RAMP_COUNTS = 80
SYNC_EDGES = 2
REFERENCE_SETTLE = 20e-6  # ramp reference start-up limit, before the first ramp
MODE_PINS = {"auto": (0, 0), "gain1": (0, 1), "gain8": (1, 0)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
STARTUP_READ = "Compatibility modes selected: hs a"  # ngspice's note once it has read SPICEINIT


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    ibias: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IBIAS",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise SimulationError("environment lacks " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_IBIAS"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]))


# FRAME TIMES
@dataclass
class Timing:
    """Clock edges of a run whose rst_n rises just before clock edge `release_index`."""

    release_index: int

    @classmethod
    def settled(cls, settle=REFERENCE_SETTLE):
        """rst_n released so that the first ramp starts once `settle` has passed since power-up."""
        return cls(math.ceil((settle - FIRST_CLOCK) / CLOCK_PERIOD) - SYNC_EDGES - RAMP_EDGE)

    def clock_edge(self, index):
        return FIRST_CLOCK + index * CLOCK_PERIOD

    def release_time(self):
        return self.clock_edge(self.release_index) - 30e-9

    def frame_edge(self, frame, edge):
        """Start of the rising clock edge `edge` of frame `frame`."""
        return self.clock_edge(self.release_index + SYNC_EDGES + frame * FRAME_CLOCKS + edge)

    def output_time(self, frame):
        return self.frame_edge(frame, OUTPUT_EDGE) + 0.6 * CLOCK_PERIOD


@dataclass
class Schedule:
    """Frames of one run in groups, each group after its own release of rst_n.

    A later group starts exactly where the next frame would have, so the gain-8 stage gets its usual
    reset time between frames, and rst_n is low from just after the last output edge until then. The
    ramp reference is clocked from clk and not by the control, so it runs on through the reset.
    """

    frames: list  # frames in each group
    settle: float = REFERENCE_SETTLE

    def __post_init__(self):
        if not self.frames or any(count < 1 for count in self.frames):
            raise SimulationError(f"a schedule needs groups of at least one frame, got {self.frames}")

    def timings(self):
        first = Timing.settled(self.settle).release_index
        releases = [first]
        for count in self.frames[:-1]:
            releases.append(releases[-1] + count * FRAME_CLOCKS)
        return [Timing(release) for release in releases]

    def conversions(self):
        """(timing, frame) of every conversion, in order."""
        return [(timing, frame) for timing, count in zip(self.timings(), self.frames) for frame in range(count)]

    def resets(self):
        """(fall, rise) times of rst_n between groups."""
        timings = self.timings()
        return [(before.frame_edge(count - 1, OUTPUT_EDGE + 2), after.release_time())
                for before, after, count in zip(timings, timings[1:], self.frames)]

    def stop(self):
        timing, frame = self.conversions()[-1]
        return timing.output_time(frame) + 20e-9


def compile_control(folder, source=ROOT / "rtl" / "pumrange_control.sv"):
    """Compile the control RTL; d_cosim takes the compiled file's name with no extension."""
    target = Path(folder) / "pumrange_control"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(source)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed: " + result.stderr.strip())
    return target


def input_pwl(levels, schedule):
    """vin: one level a conversion, each changed in the idle phase before its frame's track."""
    conversions = schedule.conversions()
    if len(conversions) != len(levels):
        raise SimulationError(f"{len(levels)} input levels for {len(conversions)} conversions")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        timing, frame = conversions[index]
        change = timing.frame_edge(frame, 0) - 2e-6
        points += [(change, levels[index - 1]), (change + 10e-9, levels[index])]
    return " ".join(f"{t:.10g} {v:.10g}" for t, v in points)


def reset_pwl(corner, schedule):
    release = schedule.timings()[0].release_time()
    points = [(0.0, 0.0), (release, 0.0), (release + 1e-9, corner.vdd)]
    for fall, rise in schedule.resets():
        points += [(fall, corner.vdd), (fall + 1e-9, 0.0), (rise, 0.0), (rise + 1e-9, corner.vdd)]
    return " ".join(f"{t:.10g} {v:.6g}" for t, v in points)


# DECK SECTIONS
def pins(corner, levels, schedule):
    return f"""* SUPPLIES AND PINS
vsupply vdd 0 pwl(0 0 1u {corner.vdd})
vreference vref_source 0 pwl(0 0 1u {corner.vref})
rreference vref_source vref 100
vbias_supply bias_supply 0 pwl(0 0 1u {corner.vdd})
ibias_pin bias_supply ibias {corner.ibias}
vinput vin_source 0 pwl({input_pwl(levels, schedule)})
rinput vin_source vin 1k
vclock clk_source 0 pulse(0 {corner.vdd} {FIRST_CLOCK} 1n 1n {CLOCK_PERIOD / 2 - 1e-9:.6g} {CLOCK_PERIOD:.6g})
rclock clk_source clk 100
vreset rst_source 0 pwl({reset_pwl(corner, schedule)})
rreset rst_source rst_n 100
"""


def control_path(folder, vvp):
    """The compiled control as d_cosim must name it, relative to the run folder.

    ngspice lowercases the netlist, so an absolute path under a folder named with capitals would
    point at a file that does not exist.
    """
    name = os.path.relpath(vvp, folder)
    if name != name.lower() or any(character in name for character in '" '):
        raise SimulationError(f"the compiled control's path {name!r} from the run folder must be plain lower case")
    return name


def mode_source(corner, name, bit, modes, schedule):
    levels = [MODE_PINS[mode][bit] * corner.vdd for mode in modes]
    if len(set(levels)) == 1:
        return f"v{name} {name} 0 {levels[0]}\n"
    # each group's mode is set while rst_n is low before it
    points = [(0.0, levels[0])]
    for (fall, rise), before, after in zip(schedule.resets(), levels, levels[1:]):
        middle = (fall + rise) / 2
        points += [(middle, before), (middle + 1e-9, after)]
    return f"v{name} {name} 0 pwl({' '.join(f'{t:.10g} {v:.6g}' for t, v in points)})\n"


def logic(corner, mode, vvp, schedule=None):
    """The control co-simulated in Icarus; `mode` is one mode, or a list with one mode a group of the schedule."""
    modes = [mode] if isinstance(mode, str) else list(mode)
    groups = 1 if schedule is None else len(schedule.frames)
    if len(modes) not in (1, groups):
        raise SimulationError(f"{len(modes)} modes for {groups} groups")
    outputs = "trk bps rst8 amp8 selamp rramp rwin cwin range code5 code4 code3 code2 code1 code0 done"
    digital = " ".join(name + "_d" for name in outputs.split())
    return f"""* CONTROL LOGIC
{mode_source(corner, "mode1", 0, modes, schedule)}{mode_source(corner, "mode0", 1, modes, schedule)}abridge_in [clk rst_n mode1 mode0 rdec cdec] [clk_d rst_n_d mode1_d mode0_d rdec_d cdec_d] to_logic
.model to_logic adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=100p fall_delay=100p)
acontrol [clk_d rst_n_d mode1_d mode0_d rdec_d cdec_d] [{digital}] control
.model control d_cosim simulation="ivlng" sim_args=["{control_path(corner.folder, vvp)}"]
abridge_out [{digital}] [{outputs}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={corner.vdd} t_rise=300p t_fall=300p)
"""


def deck(corner, title, body, stop, probes, data_file):
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/spice/pumrange.spice

{body}
.control
save {" ".join(probes)}
tran 2n {stop:.10g} 0 2n
set wr_singlescale
set wr_vecnames
wrdata {data_file} {" ".join(probes)}
.endc
.end
"""


# RUNS
def write_spiceinit(folder):
    """Put the start-up file in a run folder by an atomic rename.

    Parallel runs share a folder. A plain rewrite truncates the file first, and an ngspice that
    starts in that moment reads nothing, so it runs without the compatibility mode and thread count.
    """
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, folder / ".spiceinit")


def run_ngspice(folder, name, text):
    """Run one deck in batch, keep its log, and return what it printed; any error fails the run."""
    folder = Path(folder)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    if STARTUP_READ not in output:
        raise SimulationError(f"{name}: ngspice did not read the start-up file ({STARTUP_READ!r} missing)")
    return result.stdout


def run_deck(folder, name, text):
    run_ngspice(folder, name, text)
    return read_waveforms(Path(folder) / f"{name}.data")


def read_waveforms(path):
    """Columns of a wrdata file, keyed by vector name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no waveform file: {error}") from error
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no samples")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path}: unparsed line {line!r}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed line {line!r}") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def run_parallel(jobs, workers):
    """Run (folder, name, text) jobs, one ngspice thread each, `workers` at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def value_at(waves, name, time):
    times, values = waves["time"], waves[name]
    if not times[0] <= time <= times[-1]:
        raise SimulationError(f"{name} is not simulated at {time}")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def rising_crossings(waves, name, level, start, stop):
    times, values = waves["time"], waves[name]
    found = []
    for index in range(1, len(times)):
        if start <= times[index] <= stop and values[index - 1] < level <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise SimulationError(f"logic level {value} V is neither 0 nor 1")


def decode_levels(levels, vdd):
    """Range and code from the seven output levels, range first and the code's MSB next."""
    if len(levels) != 7:
        raise SimulationError(f"expected 7 output levels, got {len(levels)}")
    bits = [logic_level(level, vdd) for level in levels]
    code = 0
    for bit in bits[1:]:
        code = 2 * code + bit
    return bits[0], code


def frame_result(waves, timing, frame, vdd):
    """Range and code that the control registered at the output edge of a frame."""
    time = timing.output_time(frame)
    names = ["v(range)"] + [f"v(code{bit})" for bit in range(5, -1, -1)]
    return decode_levels([value_at(waves, name, time) for name in names], vdd)


# CONVERTER
CONVERTER_PROBES = ["v(range)", "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
                    "v(done)", "v(xdut.held)", "v(xdut.amp)", "v(xdut.sig)", "v(xdut.ramp)", "v(cdec)"]


def metered_top(source=ROOT / "spice" / "pumrange.spice"):
    """The converter top as pumrange_metered, each block's vdd through its own 0 V source vmeter_<instance>.

    Returns the subcircuit text and the metered instances in netlist order.
    """
    lines, metered, instance, inside = [], [], None, False
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pumrange"]:
            inside = True
            lines.append(" ".join([".subckt", "pumrange_metered"] + words[2:]))
            continue
        if not inside:
            continue
        if words[:1] == [".ends"]:
            meters = [f"vmeter_{name} vdd vdd_{name} 0" for name in metered]
            return "\n".join(lines + ["", "* supply meters"] + meters + [".ends pumrange_metered"]) + "\n", metered

        if words and words[0].lower().startswith("x"):
            instance = words[0]
        elif not (words and words[0].startswith("+")):
            instance = None
        if instance and "vdd" in words:
            words = [f"vdd_{instance}" if word == "vdd" else word for word in words]
            line = " ".join(words)
            if instance not in metered:
                metered.append(instance)
        lines.append(line)
    raise SimulationError(f"{source} holds no whole pumrange subcircuit")


def converter_job(corner, levels, mode, name, vvp, probes=(), stop=None, top="pumrange", extra="", schedule=None):
    """One converter run. Without a schedule the levels are consecutive frames after one reset."""
    schedule = schedule or Schedule([len(levels)])
    body = (pins(corner, levels, schedule) + extra
            + f"\n* CONVERTER\nxdut vin vref ibias clk trk bps rst8 amp8 selamp rramp rwin cwin rdec cdec vdd 0 {top}\n\n"
            + logic(corner, mode, vvp, schedule))
    stop = stop or schedule.stop()
    probes = list(probes) + CONVERTER_PROBES
    return (corner.folder, name, deck(corner, "pumrange converter", body, stop, probes, f"{name}.data"))


def converter_results(corner, waves, levels, schedule=None):
    schedule = schedule or Schedule([len(levels)])
    conversions = schedule.conversions()
    if len(conversions) != len(levels):
        raise SimulationError(f"{len(levels)} input levels for {len(conversions)} conversions")
    return [frame_result(waves, timing, frame, corner.vdd) for timing, frame in conversions]
