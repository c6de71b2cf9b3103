"""Logic bench: the control in Icarus with a behavioural analog side, checked against the frame model.

Every case runs on the RTL and on the flow's routed netlist with the kit's cell models. A check is
one signal group (done, range, code or switch phases) over one frame or one reset interval, and it
disagrees when any of its samples does. Printed figures:
- failures: checks that disagree, over every case and both views (failures_rtl, failures_routed).
- drop_checked: immediate drops to gain 1 in the drop cases (auto frames at gain 1 that are the
  first after a release or follow a gain-8 frame).
- holdoff_checked: returns to gain 8 in the holdoff cases (auto frames at gain 8 that follow a
  gain-1 frame).
- modes_checked: forced frames in the modes cases, and 0 unless both forced gains are among them.
- codes_checked, reset_checked: cases of those groups.
- frames_checked: frames that reached their output edge, over every case.
Each *_checked figure is 0 when any check of a case in its group disagrees on either view, or when
the group has no case.
"""

import os
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from benches.converter import (DECIDE_EDGE, FRAME_CLOCKS, OUTPUT_EDGE, RAMP_COUNTS, RAMP_EDGE, ROOT,
                               SYNC_EDGES, SimulationError)
from benches.netlists import CELL_DEFINES, CELL_MODELS, routed_netlist, run
from model.pumrange_model import BlockFigures, convert_sequence

CASES = ROOT / "tests" / "cases" / "logic_bench.toml"
TESTBENCH = ROOT / "benches" / "control_tb.sv"
CONTROL = ROOT / "rtl" / "pumrange_control.sv"

SAMPLE_EDGE = 16
HOLD_EDGE = 17
LEVEL_CHANGE_EDGE = 144  # the next frame's level is applied in the idle phase
RESET_CLOCKS = 4

# ANALOG STAND-IN
STEP_UV = 12500
THRESHOLD_UV = 80000
PEDESTAL_UV = 200000
GAIN = 8
STAND_IN = BlockFigures(
    ramp_at_decision=[(k - 0.5) * STEP_UV * 1e-6 for k in range(1, RAMP_COUNTS + 1)],
    stage_gain=float(GAIN),
    pedestal=PEDESTAL_UV * 1e-6,
    held_offset={0.0: 0.0, 1.0: 0.0},
    threshold=THRESHOLD_UV * 1e-6,
    trip_offset_held={0.0: 0.0, 1.0: 0.0},
    trip_offset_amp={0.0: 0.0, 1.0: 0.0},
)

MODE_PINS = {"00": "auto", "11": "auto", "01": "gain1", "10": "gain8"}
GROUPS = ("drop", "holdoff", "modes", "codes", "reset")
PHASES = ("trk", "bps", "rst8", "amp8", "selamp", "rramp", "rwin", "cwin")
OUTPUTS = PHASES + ("range", "code", "done")
TRACED = ("rst_n", "mode") + OUTPUTS
WIDTHS = {"mode": 2, "code": 6}
RESET_STATE = {"trk": "1", "bps": "1", "rst8": "1", "amp8": "0", "selamp": "0", "rramp": "1", "rwin": "0",
               "cwin": "0", "range": "0", "code": "000000", "done": "0"}


# CASES
@dataclass
class Case:
    name: str
    group: str
    levels_uv: list
    mode: str = "00"
    events: list = field(default_factory=list)


def level_uv(level_mv, name):
    """Input level in uV; one that sits on a ramp step or on the threshold would leave the answer to rounding."""
    if not isinstance(level_mv, (int, float)) or isinstance(level_mv, bool):
        raise ValueError(f"{name}: level {level_mv!r} is not a number")
    uv = round(level_mv * 1000)
    for signal in (uv, PEDESTAL_UV + GAIN * uv):
        if (signal + STEP_UV // 2) % STEP_UV == 0:
            raise ValueError(f"{name}: level {level_mv} mV puts the signal on a ramp step")
    if uv == THRESHOLD_UV:
        raise ValueError(f"{name}: level {level_mv} mV is on the threshold")
    return uv


def parse_case(entry):
    known = {"name", "group", "levels_mv", "mode", "events", "about"}
    name = entry.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"case name {name!r} is not a plain identifier")
    if set(entry) - known:
        raise ValueError(f"{name}: unknown keys {sorted(set(entry) - known)}")
    if entry.get("group") not in GROUPS:
        raise ValueError(f"{name}: group must be one of {GROUPS}")
    levels = entry.get("levels_mv")
    if not isinstance(levels, list) or not levels:
        raise ValueError(f"{name}: no levels")
    mode = entry.get("mode", "00")
    if mode not in MODE_PINS:
        raise ValueError(f"{name}: mode pins {mode!r}")

    events = []
    for event in entry.get("events", []):
        frame, edge = event.get("frame"), event.get("edge")
        if set(event) - {"frame", "edge", "mode", "reset"} or len(set(event) & {"mode", "reset"}) != 1:
            raise ValueError(f"{name}: an event needs frame, edge and either mode or reset: {event!r}")
        if not isinstance(frame, int) or not 0 <= frame < len(levels):
            raise ValueError(f"{name}: event frame {frame!r} outside the levels")
        if not isinstance(edge, int) or not 0 <= edge < FRAME_CLOCKS:
            raise ValueError(f"{name}: event edge {edge!r} outside a frame")
        if "mode" in event and event["mode"] not in MODE_PINS:
            raise ValueError(f"{name}: mode pins {event['mode']!r}")
        if "reset" in event:
            if not isinstance(event["reset"], int) or event["reset"] < 1:
                raise ValueError(f"{name}: reset must last at least one clock")
            if frame == len(levels) - 1:
                raise ValueError(f"{name}: a reset needs a frame after it")
        events.append(event)
    return Case(name, entry["group"], [level_uv(level, name) for level in levels], mode, events)


def load_cases(path=CASES):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the cases: {error}") from error
    cases = [parse_case(entry) for entry in data.get("case", [])]
    if not cases:
        raise ValueError(f"{path} holds no case")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names repeat")
    return cases


def expand(case, reset_clocks=RESET_CLOCKS):
    """Clock steps (rst_n, mode pins, level in uV): rst_n low from time zero, then the frames with their events.

    Step k is applied before rising edge k. An event at a frame's edge is applied before that edge,
    and a reset event is followed by the next level's frame.
    """
    at = {}
    for event in case.events:
        at.setdefault((event["frame"], event["edge"]), []).append(event)
    levels = case.levels_uv
    mode = int(case.mode, 2)
    steps = [(0, mode, levels[0])] * reset_clocks

    frame, applied = 0, 0
    while frame < len(levels):
        steps += [(1, mode, levels[frame])] * SYNC_EDGES
        while frame < len(levels):
            low = 0
            for edge in range(FRAME_CLOCKS):
                for event in at.get((frame, edge), []):
                    applied += 1
                    if "mode" in event:
                        mode = int(event["mode"], 2)
                    else:
                        low = event["reset"]
                if low:
                    break
                following = frame + 1 < len(levels) and edge >= LEVEL_CHANGE_EDGE
                steps.append((1, mode, levels[frame + 1] if following else levels[frame]))
            frame += 1
            if low:
                steps += [(0, mode, levels[frame])] * low
                break
    if applied != len(case.events):
        raise ValueError(f"{case.name}: an event falls after a reset in the same frame")
    return steps


# REFERENCE
@dataclass
class Frame:
    number: int
    start: int  # step of edge 0
    stop: int  # first step after the frame or its reset
    mode: str
    level_uv: int
    gain1: bool = False
    code: int = 0
    first: bool = False  # first frame after a release

    @property
    def complete(self):
        return self.stop > self.start + OUTPUT_EDGE


def frames_of(steps):
    """Frames as the plan places them, with the model's range and code.

    The first frame starts SYNC_EDGES clocks after the step that releases rst_n, and the next every
    FRAME_CLOCKS clocks until rst_n falls. Mode pins are taken at edge 0 and the level at the
    sample, and each release starts the model from reset.
    """
    if not steps or steps[0][0] != 0:
        raise ValueError("a run must start with rst_n low")
    frames = []
    step = 0
    while step < len(steps):
        if steps[step][0] == 0:
            step += 1
            continue
        release = step
        end = next((k for k in range(release, len(steps)) if steps[k][0] == 0), len(steps))
        run_frames = []
        for start in range(release + SYNC_EDGES, end, FRAME_CLOCKS):
            mode = MODE_PINS[format(steps[start][1], "02b")]
            level = steps[min(start + SAMPLE_EDGE, end - 1)][2]
            run_frames.append(Frame(len(frames) + len(run_frames), start, min(start + FRAME_CLOCKS, end), mode, level))
        if run_frames:
            results = convert_sequence([frame.level_uv * 1e-6 for frame in run_frames], STAND_IN,
                                       [frame.mode for frame in run_frames])
            for frame, (range_bit, code) in zip(run_frames, results):
                frame.gain1, frame.code = bool(range_bit), code
            run_frames[0].first = True
        frames += run_frames
        step = end
    return frames


def phases(edge, low_half, gain1):
    """Switch phases after a frame edge, or after the falling edge that follows it; None where the plan leaves a switch free."""
    amplify = DECIDE_EDGE <= edge < OUTPUT_EDGE
    ramp = RAMP_EDGE <= edge < OUTPUT_EDGE
    idle = edge >= OUTPUT_EDGE
    values = {
        "trk": edge < SAMPLE_EDGE or (edge == SAMPLE_EDGE and not low_half),
        "bps": edge != SAMPLE_EDGE,
        "rst8": edge < SAMPLE_EDGE or idle or (amplify and gain1),
        "amp8": None if idle else amplify and not gain1,
        "selamp": None if idle else amplify and not gain1,
        "rramp": not ramp,
        # the comparators evaluate only while clk is low inside their windows
        "rwin": edge == HOLD_EDGE if low_half else None,
        "cwin": ramp if low_half else None,
    }
    return {name: None if value is None else str(int(value)) for name, value in values.items()}


def expected_samples(steps, frames):
    """For every traced sample: each output's check interval, ("frame", n) or ("reset", n), and expected value.

    Range and code shown before a frame's output edge belong to the frame that set them, so a wrong
    result is one disagreement however long it is held.
    """
    placed = {}
    for frame in frames:
        for step in range(frame.start, frame.stop):
            placed[step] = (frame, step - frame.start)

    intervals, resets, in_frame = [], -1, True
    for step in range(len(steps)):
        if step in placed:
            intervals.append(("frame", placed[step][0].number))
            in_frame = True
        else:
            if in_frame:
                resets += 1
            intervals.append(("reset", resets))
            in_frame = False

    samples = []
    for sample in range(2 * len(steps)):
        step = sample // 2
        low_half = sample % 2 == 0
        source = step - 1 if low_half else step
        if steps[step][0] == 0 or source < 0 or source not in placed:
            interval = intervals[step] if steps[step][0] == 0 or source < 0 else intervals[source]
            samples.append({name: (interval, value) for name, value in RESET_STATE.items()})
            continue

        frame, edge = placed[source]
        own = ("frame", frame.number)
        values = {name: (own, value) for name, value in phases(edge, low_half, frame.gain1).items()}
        values["done"] = (own, "1" if edge == OUTPUT_EDGE else "0")
        if edge >= OUTPUT_EDGE:
            shown = frame
        elif not frame.first:
            shown = frames[frame.number - 1]
        else:
            shown = None
        holder = ("frame", shown.number) if shown else own
        values["range"] = (holder, str(int(shown.gain1)) if shown else "0")
        values["code"] = (holder, format(shown.code, "06b") if shown else "000000")
        samples.append(values)
    return samples


def check_group(signal):
    return "phases" if signal in PHASES else signal


def compare(samples, rows):
    """Checks of a run and those that disagree, each with its first disagreeing sample."""
    if len(samples) != len(rows):
        raise SimulationError(f"{len(rows)} traced samples against {len(samples)} expected")
    checks, misses = set(), {}
    for index, (values, row) in enumerate(zip(samples, rows)):
        for signal, (interval, value) in values.items():
            key = (interval, check_group(signal))
            checks.add(key)
            if value is not None and row[signal] != value and key not in misses:
                misses[key] = (index, signal, value, row[signal])
    return checks, misses


# RUNS
def testbench_parameters():
    return [f"-Pcontrol_tb.{name}={value}" for name, value in
            (("STEP_UV", STEP_UV), ("THRESHOLD_UV", THRESHOLD_UV), ("PEDESTAL_UV", PEDESTAL_UV), ("GAIN", GAIN))]


def compile_testbench(folder, sources=(CONTROL,), defines=(), name="control_tb"):
    folder = Path(folder)
    target = folder / name
    run(["iverilog", "-g2012", *defines, *testbench_parameters(), "-o", str(target), str(TESTBENCH),
         *(str(source) for source in sources)], folder, f"{name}_iverilog")
    if not target.is_file():
        raise SimulationError("iverilog wrote no testbench")
    return target


def write_stimulus(path, steps):
    Path(path).write_text("".join(f"{reset} {mode} {level}\n" for reset, mode, level in steps))


def simulate(target, folder, name, steps):
    folder = Path(folder)
    write_stimulus(folder / f"{name}.stim", steps)
    trace = folder / f"{name}.trace"
    trace.unlink(missing_ok=True)
    run(["vvp", "-n", str(target), f"+stimulus={name}.stim", f"+trace={name}.trace"], folder, name)
    return read_trace(trace, steps)


def read_trace(path, steps):
    """Traced samples as strings of 0, 1, x and z; a missing, short or garbled trace raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"no trace: {error}") from error
    if not lines or lines[-1] != f"end {len(steps)}":
        raise SimulationError(f"{path}: the trace does not end after {len(steps)} steps")
    if len(lines) - 1 != 2 * len(steps):
        raise SimulationError(f"{path}: {len(lines) - 1} samples for {len(steps)} steps")
    rows = []
    for index, line in enumerate(lines[:-1]):
        words = line.split()
        if len(words) != 1 + len(TRACED) or words[0] != str(index):
            raise SimulationError(f"{path}: unparsed line {line!r}")
        row = dict(zip(TRACED, words[1:]))
        for name, word in row.items():
            if len(word) != WIDTHS.get(name, 1) or set(word) - set("01xz"):
                raise SimulationError(f"{path}: unparsed {name} in line {line!r}")
        reset, mode, _ = steps[index // 2]
        if row["rst_n"] != str(reset) or row["mode"] != format(mode, "02b"):
            raise SimulationError(f"{path}: line {index} does not follow the stimulus")
        rows.append(row)
    return rows


# FIGURES
@dataclass
class CaseResult:
    name: str
    group: str
    checks: int
    failures: int
    frames: int
    drops: int
    returns: int
    forced_gain1: int
    forced_gain8: int


def case_result(case, frames, checks, misses):
    complete = [frame for frame in frames if frame.complete]
    drops = returns = 0
    for frame in complete:
        previous = None if frame.first else frames[frame.number - 1]
        if frame.mode == "auto" and frame.gain1 and (previous is None or not previous.gain1):
            drops += 1
        if frame.mode == "auto" and not frame.gain1 and previous is not None and previous.gain1:
            returns += 1
    return CaseResult(case.name, case.group, len(checks), len(misses), len(complete), drops, returns,
                      sum(frame.mode == "gain1" for frame in complete),
                      sum(frame.mode == "gain8" for frame in complete))


def figures(results):
    def passed(group):
        members = [result for result in results if result.group == group]
        return bool(members) and all(result.failures == 0 for result in members), members

    values = {"failures": sum(result.failures for result in results)}
    ok, members = passed("drop")
    values["drop_checked"] = sum(result.drops for result in members) if ok else 0
    ok, members = passed("holdoff")
    values["holdoff_checked"] = sum(result.returns for result in members) if ok else 0
    ok, members = passed("modes")
    gain1 = sum(result.forced_gain1 for result in members)
    gain8 = sum(result.forced_gain8 for result in members)
    values["modes_checked"] = gain1 + gain8 if ok and gain1 and gain8 else 0
    for group in ("codes", "reset"):
        ok, members = passed(group)
        values[f"{group}_checked"] = len(members) if ok else 0
    values["frames_checked"] = sum(result.frames for result in results)
    return values


def describe_miss(case, frames, key, miss):
    (kind, number), group = key
    index, signal, value, read = miss
    step = index // 2
    if kind == "frame":
        frame = frames[number]
        edge = (index - 1) / 2 - frame.start
        where = f"frame {number} edge {edge:g}"
    else:
        where = f"reset interval {number} step {step}"
    return f"miss {case.name} {where} {group}: {signal} expected {value}, read {read}"


def run_cases(folder, cases, target):
    results = []
    for case in cases:
        steps = expand(case)
        frames = frames_of(steps)
        rows = simulate(target, folder, case.name, steps)
        checks, misses = compare(expected_samples(steps, frames), rows)
        result = case_result(case, frames, checks, misses)
        print(f"case {case.name} ({case.group}): {result.frames} frames, {result.checks} checks, "
              f"{result.failures} disagree")
        for key, miss in sorted(misses.items(), key=lambda item: item[1][0]):
            print(describe_miss(case, frames, key, miss))
        results.append(result)
    return results


def merge_views(rtl, routed):
    """Figures of both views: failures add up, and a group counts only where both views agree."""
    values = dict(rtl)
    values["failures"] = rtl["failures"] + routed["failures"]
    for name in rtl:
        if name.endswith("_checked") and name != "frames_checked":
            values[name] = min(rtl[name], routed[name])
    values["failures_rtl"] = rtl["failures"]
    values["failures_routed"] = routed["failures"]
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    cases = load_cases()
    views = {
        "rtl": compile_testbench(folder),
        "routed": compile_testbench(folder, sources=(routed_netlist(), *CELL_MODELS), defines=CELL_DEFINES,
                                    name="control_tb_routed"),
    }
    results = {}
    for view, target in views.items():
        print(f"view {view}")
        (folder / view).mkdir(exist_ok=True)
        results[view] = figures(run_cases(folder / view, cases, target))
    for name, value in merge_views(results["rtl"], results["routed"]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
