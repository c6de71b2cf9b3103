import pytest

from benches.converter import OUTPUT_EDGE, SYNC_EDGES, SimulationError
from benches.logic_bench import (GROUPS, OUTPUTS, RESET_CLOCKS, STAND_IN, TRACED, Case, CaseResult, compare,
                                 expand, expected_samples, figures, frames_of, load_cases, parse_case, phases,
                                 read_trace)
from benches.logic_reset import unknown_bits
from model.pumrange_model import convert_sequence


def reference(levels_mv, mode="00", events=()):
    case = Case("case", "drop", [round(level * 1000) for level in levels_mv], mode, list(events))
    steps = expand(case)
    frames = frames_of(steps)
    return steps, frames, expected_samples(steps, frames)


def matching_rows(steps, samples):
    rows = []
    for index, values in enumerate(samples):
        reset, mode, _ = steps[index // 2]
        row = {"rst_n": str(reset), "mode": format(mode, "02b")}
        row.update({name: "0" if value is None else value for name, (_, value) in values.items()})
        rows.append(row)
    return rows


def trace_text(steps, rows):
    lines = [" ".join([str(index)] + [row[name] for name in TRACED]) for index, row in enumerate(rows)]
    return "\n".join(lines + [f"end {len(steps)}"]) + "\n"


# FRAME PLACEMENT
def test_first_frame_starts_after_the_synchroniser():
    steps, frames, _ = reference([500])
    assert frames[0].start == RESET_CLOCKS + SYNC_EDGES
    assert frames[0].complete


def test_done_only_after_the_output_edge():
    steps, frames, samples = reference([500])
    high = [index for index, values in enumerate(samples) if values["done"][1] == "1"]
    start = frames[0].start
    assert high == [2 * (start + OUTPUT_EDGE) + 1, 2 * (start + OUTPUT_EDGE + 1)]


def test_mode_pins_taken_at_edge_zero():
    _, frames, _ = reference([60, 60, 60], events=[{"frame": 1, "edge": 0, "mode": "10"}])
    assert [frame.mode for frame in frames] == ["auto", "gain8", "gain8"]
    _, frames, _ = reference([60, 60, 60], events=[{"frame": 1, "edge": 1, "mode": "10"}])
    assert [frame.mode for frame in frames] == ["auto", "auto", "gain8"]


def test_reset_aborts_the_frame_and_clears_the_selector():
    _, frames, samples = reference([500, 500, 60], events=[{"frame": 1, "edge": 90, "reset": 5}])
    assert [frame.complete for frame in frames] == [True, False, True]
    assert frames[2].first and not frames[2].gain1
    assert frames[2].start == frames[1].start + 90 + 5 + SYNC_EDGES
    in_reset = 2 * (frames[1].start + 90)
    assert samples[in_reset]["range"][1] == "0" and samples[in_reset]["trk"][1] == "1"
    assert samples[in_reset - 1]["range"][1] == "1"


# KNOWN ANSWERS
def test_codes_of_both_gains():
    _, frames, _ = reference([500, 60])
    assert [(frame.gain1, frame.code) for frame in frames] == [(True, 40), (True, 5)]
    _, frames, _ = reference([60, 98.5, 120], mode="10")
    assert [frame.code for frame in frames] == [38, 63, 63]
    _, frames, _ = reference([97.5], mode="10")
    assert frames[0].code == 62


def test_holdoff_and_forced_modes_in_the_model():
    levels = [0.5, 0.06, 0.06, 0.06, 0.06, 0.06, 0.06]
    assert [r for r, _ in convert_sequence(levels, STAND_IN)] == [1, 1, 1, 1, 1, 0, 0]
    modes = ["auto", "auto", "auto", "gain1", "auto", "auto", "auto"]
    assert [r for r, _ in convert_sequence(levels, STAND_IN, modes)] == [1, 1, 1, 1, 1, 1, 1]
    modes = ["auto", "auto", "gain8", "auto", "auto", "auto", "auto"]
    assert [r for r, _ in convert_sequence(levels, STAND_IN, modes)] == [1, 1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        convert_sequence(levels, STAND_IN, ["auto"])


def test_input_gates_open_on_the_half_edge():
    assert phases(16, False, False)["trk"] == "1"
    assert phases(16, True, False)["trk"] == "0"
    assert phases(15, True, False)["trk"] == "1"
    assert phases(16, False, False)["bps"] == "0" and phases(17, False, False)["bps"] == "1"


def test_amplify_phases_follow_the_gain():
    gain1, gain8 = phases(40, True, True), phases(40, True, False)
    assert (gain1["rst8"], gain1["amp8"], gain1["selamp"]) == ("1", "0", "0")
    assert (gain8["rst8"], gain8["amp8"], gain8["selamp"]) == ("0", "1", "1")
    assert phases(17, True, False)["rst8"] == "0"


def test_windows_checked_in_the_low_half():
    assert phases(17, True, False)["rwin"] == "1" and phases(17, False, False)["rwin"] is None
    assert phases(18, True, False)["rwin"] == "0"
    assert [phases(edge, True, False)["cwin"] for edge in (49, 50, 129, 130)] == ["0", "1", "1", "0"]


# COMPARISON
def test_matching_trace_agrees():
    steps, _, samples = reference([500, 60])
    checks, misses = compare(samples, matching_rows(steps, samples))
    assert checks and not misses


def test_one_wrong_code_is_one_miss_however_long_held():
    steps, frames, samples = reference([500, 60])
    rows = matching_rows(steps, samples)
    first = 2 * (frames[0].start + OUTPUT_EDGE) + 1
    for index in range(first, 2 * (frames[1].start + OUTPUT_EDGE) + 1):
        rows[index]["code"] = "101001"
    _, misses = compare(samples, rows)
    assert list(misses) == [(("frame", 0), "code")]
    assert misses[(("frame", 0), "code")][0] == first


def test_unknown_output_disagrees():
    steps, _, samples = reference([500])
    rows = matching_rows(steps, samples)
    rows[0]["done"] = "x"
    _, misses = compare(samples, rows)
    assert list(misses) == [(("reset", 0), "done")]


def test_unequal_lengths_fail():
    steps, _, samples = reference([500])
    with pytest.raises(SimulationError):
        compare(samples, matching_rows(steps, samples)[:-1])


# FIGURES
def result(name, group, failures, drops=0, returns=0, gain1=0, gain8=0):
    return CaseResult(name, group, 10, failures, 3, drops, returns, gain1, gain8)


def test_failed_case_zeroes_its_group_in_either_order():
    good, bad = result("a", "holdoff", 0, returns=2), result("b", "holdoff", 1, returns=1)
    assert figures([good, bad])["holdoff_checked"] == 0
    assert figures([bad, good])["holdoff_checked"] == 0
    assert figures([good, bad])["failures"] == 1
    assert figures([good])["holdoff_checked"] == 2


def test_group_without_cases_gives_zero():
    values = figures([result("a", "drop", 0, drops=1)])
    assert values["drop_checked"] == 1
    assert values["holdoff_checked"] == values["modes_checked"] == values["reset_checked"] == 0


def test_modes_need_both_forced_gains():
    assert figures([result("a", "modes", 0, gain1=3)])["modes_checked"] == 0
    assert figures([result("a", "modes", 0, gain1=3), result("b", "modes", 0, gain8=2)])["modes_checked"] == 5


# TRACE
def test_trace_reads_back(tmp_path):
    steps, _, samples = reference([60])
    rows = matching_rows(steps, samples)
    (tmp_path / "t.trace").write_text(trace_text(steps, rows))
    assert read_trace(tmp_path / "t.trace", steps) == rows


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_trace(tmp_path / "none.trace", [(0, 0, 0)])


@pytest.mark.parametrize("damage", ["cut", "no_end", "letter", "field", "index", "stimulus"])
def test_garbled_trace_fails(tmp_path, damage):
    steps, _, samples = reference([60])
    rows = matching_rows(steps, samples)
    lines = trace_text(steps, rows).splitlines()
    if damage == "cut":
        del lines[100]
    elif damage == "no_end":
        lines = lines[:-1]
    elif damage == "letter":
        lines[50] = lines[50].replace("000000", "0q0000")
    elif damage == "field":
        lines[50] = lines[50] + " 1"
    elif damage == "index":
        lines[50] = "7" + lines[50][2:]
    else:
        lines[0] = "0 1" + lines[0][3:]
    (tmp_path / "t.trace").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        read_trace(tmp_path / "t.trace", steps)


# CASES
def test_committed_cases_cover_every_group():
    assert {case.group for case in load_cases()} == set(GROUPS)


@pytest.mark.parametrize("entry", [
    {"name": "a", "group": "drop", "levels_mv": [493.75]},
    {"name": "a", "group": "drop", "levels_mv": [80]},
    {"name": "a", "group": "drop", "levels_mv": [60], "speed": 2},
    {"name": "a", "group": "nothing", "levels_mv": [60]},
    {"name": "a", "group": "drop", "levels_mv": []},
    {"name": "a", "group": "drop", "levels_mv": [60], "mode": "2"},
    {"name": "a", "group": "drop", "levels_mv": [60], "events": [{"frame": 0, "edge": 9, "reset": 2}]},
    {"name": "a", "group": "drop", "levels_mv": [60, 60], "events": [{"frame": 0, "edge": 160, "mode": "01"}]},
    {"name": "a", "group": "drop", "levels_mv": [60, 60], "events": [{"frame": 0, "edge": 9}]},
])
def test_bad_case_fails(entry):
    with pytest.raises(ValueError):
        parse_case(entry)


def test_event_after_a_reset_in_its_frame_fails():
    case = Case("a", "reset", [500000, 60000], "00", [{"frame": 0, "edge": 50, "reset": 2},
                                                     {"frame": 0, "edge": 60, "mode": "10"}])
    with pytest.raises(ValueError):
        expand(case)


def test_unreadable_cases_fail(tmp_path):
    (tmp_path / "cases.toml").write_text("[[case]\nname = ")
    with pytest.raises(ValueError):
        load_cases(tmp_path / "cases.toml")
    with pytest.raises(ValueError):
        load_cases(tmp_path / "missing.toml")


# RESET TEST
def test_unknown_bits_counted_from_the_first_checked_sample():
    known = {name: "0" * (6 if name == "code" else 1) for name in OUTPUTS}
    rows = [dict(known, code="xx0000", done="x"), dict(known), dict(known, trk="z", code="00x000")]
    assert unknown_bits(rows, 0) == (5, 0)
    assert unknown_bits(rows, 1) == (2, 2)
    assert unknown_bits(rows[:2], 1) == (0, None)
    with pytest.raises(SimulationError):
        unknown_bits(rows, 3)
