import math

import pytest

from benches.blocks import trip_offset, evaluations
from model.pumrange_model import line_fit
from benches.converter import (CLOCK_PERIOD, RAMP_COUNTS, RAMP_EDGE, SimulationError, Timing, decode_levels,
                               logic_level, read_waveforms, rising_crossings, value_at)
from benches.power import average

VDD = 1.8


# INTERPOLATION AND CROSSINGS
def test_value_at_interpolates():
    data = {"time": [0.0, 1.0, 2.0], "v(a)": [0.0, 2.0, 6.0]}
    assert value_at(data, "v(a)", 0.5) == 1.0
    assert value_at(data, "v(a)", 1.5) == 4.0


def test_value_outside_run_fails():
    data = {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]}
    with pytest.raises(SimulationError):
        value_at(data, "v(a)", 2.0)


def test_rising_crossings_only_rising():
    data = {"time": [0, 1, 2, 3, 4, 5], "v(a)": [0, 2, 0, 0, 2, 2]}
    assert rising_crossings(data, "v(a)", 1.0, 0, 5) == [0.5, 3.5]


# LOGIC LEVELS
def test_logic_level_both_ways_and_between():
    assert logic_level(1.7, VDD) == 1
    assert logic_level(0.1, VDD) == 0
    with pytest.raises(SimulationError):
        logic_level(0.9, VDD)


def test_decode_levels_msb_first():
    assert decode_levels([VDD, VDD, 0, 0, 0, 0, VDD], VDD) == (1, 0b100001)
    assert decode_levels([0, VDD, 0, 0, 0, 0, 0], VDD) == (0, 32)


# FITS AND AVERAGES
def test_line_fit_known_answer():
    gain, pedestal = line_fit([(0.01, 0.28), (0.05, 0.60), (0.1, 1.0)])
    assert math.isclose(gain, 8.0) and math.isclose(pedestal, 0.2)
    gain, pedestal = line_fit([(0.1, 1.0), (0.01, 0.28)])
    assert math.isclose(gain, 8.0) and math.isclose(pedestal, 0.2)


def test_average_of_a_step():
    data = {"time": [0.0, 1.0, 1.0, 2.0], "i(v)": [1.0, 1.0, 3.0, 3.0]}
    assert math.isclose(average(data, "i(v)", 0.0, 2.0), 2.0)
    assert math.isclose(average(data, "i(v)", 1.0, 2.0), 3.0)
    with pytest.raises(SimulationError):
        average(data, "i(v)", 0.0, 3.0)


# TRIP POINT
def ramp_run(trip_at, signal=0.5, step=0.0125):
    """A run whose evaluations come every clock, with cdec rising after evaluation `trip_at`."""
    timing = Timing.settled()
    start = timing.frame_edge(0, RAMP_EDGE)
    times, ceval, cdec, ramp, sig = [], [], [], [], []
    for count in range(RAMP_COUNTS + 1):
        rise = start + count * CLOCK_PERIOD
        for offset, level in ((0.0, 0.0), (CLOCK_PERIOD / 2, 0.0), (CLOCK_PERIOD / 2 + 1e-9, VDD),
                              (CLOCK_PERIOD - 1e-9, VDD)):
            time = rise + offset
            times.append(time)
            ceval.append(level if count < RAMP_COUNTS else 0.0)
            cdec.append(VDD if count >= trip_at and offset > CLOCK_PERIOD / 2 else (VDD if count > trip_at else 0.0))
            ramp.append((time - start) / CLOCK_PERIOD * step)
            sig.append(signal)
    return timing, {"time": times, "v(ceval)": ceval, "v(cdec)": cdec, "v(ramp)": ramp, "v(sig)": sig}


def test_trip_offset_known_answer():
    timing, data = ramp_run(trip_at=40)
    signal, offset = trip_offset(data, timing, VDD)
    assert signal == 0.5
    expected = (40.5 * CLOCK_PERIOD + 0.5e-9) / CLOCK_PERIOD * 0.0125 - 0.5
    assert abs(offset - expected) < 1e-4


def test_later_trip_gives_larger_offset():
    timing, early = ramp_run(trip_at=30)
    _, late = ramp_run(trip_at=50)
    assert trip_offset(late, timing, VDD)[1] > trip_offset(early, timing, VDD)[1]


def test_no_trip_fails():
    timing, data = ramp_run(trip_at=RAMP_COUNTS + 5)
    with pytest.raises(SimulationError):
        trip_offset(data, timing, VDD)


def test_missing_evaluations_fail():
    timing, data = ramp_run(trip_at=40)
    data["v(ceval)"] = [0.0] * len(data["time"])
    with pytest.raises(SimulationError):
        evaluations(data, timing, VDD)


# WAVEFORM FILES
def test_read_waveforms(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert read_waveforms(path) == {"time": [0.0, 1e-9], "v(a)": [1.0, 2.0]}


def test_garbled_or_missing_waveforms_fail(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(SimulationError):
        read_waveforms(path)
    path.write_text(" time v(a)\n 0 x\n 1 2\n")
    with pytest.raises(SimulationError):
        read_waveforms(path)
    with pytest.raises(SimulationError):
        read_waveforms(tmp_path / "absent.data")


# SUPPLY METERS
def test_metered_top_meters_each_block_on_vdd(tmp_path):
    from benches.converter import metered_top

    source = tmp_path / "top.spice"
    source.write_text("* top\n.subckt pumrange a b vdd vss\nxone a n1 vdd vss one\nxtwo n1 b\n"
                      "+ vdd vss two\nxref b vss three\ncw a vss 1f\n.ends pumrange\n")
    text, blocks = metered_top(source)
    assert blocks == ["xone", "xtwo"]
    assert "xone a n1 vdd_xone vss one" in text
    assert "+ vdd_xtwo vss two" in text
    assert "xref b vss three" in text
    assert "vmeter_xone vdd vdd_xone 0" in text and "vmeter_xtwo vdd vdd_xtwo 0" in text
    assert text.splitlines()[0] == ".subckt pumrange_metered a b vdd vss"


def test_metered_top_without_the_subcircuit_fails(tmp_path):
    from benches.converter import metered_top

    source = tmp_path / "top.spice"
    source.write_text(".subckt other a vdd\nx1 a vdd one\n.ends\n")
    with pytest.raises(SimulationError):
        metered_top(source)
    source.write_text(".subckt pumrange a vdd\nx1 a vdd one\n")
    with pytest.raises(SimulationError):
        metered_top(source)


# NGSPICE RUNS
def test_spiceinit_is_never_read_part_written(tmp_path):
    import threading

    from benches.converter import SPICEINIT, write_spiceinit

    write_spiceinit(tmp_path)
    stop = threading.Event()

    def rewrite():
        while not stop.is_set():
            write_spiceinit(tmp_path)

    writers = [threading.Thread(target=rewrite) for _ in range(4)]
    for writer in writers:
        writer.start()
    try:
        seen = [(tmp_path / ".spiceinit").read_text() for _ in range(2000)]
    finally:
        stop.set()
        for writer in writers:
            writer.join()
    assert all(text == SPICEINIT for text in seen)
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_run_without_the_start_up_note_fails(tmp_path, monkeypatch):
    import subprocess

    import benches.converter as converter

    def fake(stdout):
        return lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=stdout, stderr="")

    monkeypatch.setattr(converter.subprocess, "run", fake("Note: No compatibility mode selected!\nv = 1\n"))
    with pytest.raises(SimulationError):
        converter.run_ngspice(tmp_path, "deck", "title\n.end\n")
    monkeypatch.setattr(converter.subprocess, "run", fake(f"Note: {converter.STARTUP_READ}\nv = 1\n"))
    assert converter.run_ngspice(tmp_path, "deck", "title\n.end\n").endswith("v = 1\n")


# CONVERTER SCHEDULE
def test_later_groups_start_where_the_next_frame_would():
    from benches.converter import FRAME_CLOCKS, OUTPUT_EDGE, Schedule

    schedule = Schedule([1, 2, 1])
    first, second, third = schedule.timings()
    assert math.isclose(second.frame_edge(0, 0), first.frame_edge(1, 0))
    assert math.isclose(third.frame_edge(0, 0), second.frame_edge(2, 0))
    assert second.release_index - first.release_index == FRAME_CLOCKS
    conversions = schedule.conversions()
    assert [frame for _, frame in conversions] == [0, 0, 1, 0]
    for (fall, rise), before, after, frames in zip(schedule.resets(), [first, second], [second, third], [1, 2]):
        assert before.output_time(frames - 1) < fall < rise < after.frame_edge(0, 0)
        assert fall > before.frame_edge(frames - 1, OUTPUT_EDGE)
    assert math.isclose(schedule.stop(), third.output_time(0) + 20e-9)


def test_input_changes_before_each_conversion():
    from benches.converter import Schedule, input_pwl

    schedule = Schedule([1, 1])
    words = [float(word) for word in input_pwl([0.06, 0.5], schedule).split()]
    points = list(zip(words[::2], words[1::2]))
    assert points[0] == (0.0, 0.06) and points[-1][1] == 0.5
    change = schedule.timings()[1].frame_edge(0, 0) - 2e-6
    assert math.isclose(points[1][0], change) and points[1][1] == 0.06
    with pytest.raises(SimulationError):
        input_pwl([0.06], schedule)
    with pytest.raises(SimulationError):
        Schedule([])
    with pytest.raises(SimulationError):
        Schedule([1, 0])


def test_reset_pulses_and_modes_between_groups():
    from benches.converter import Corner, Schedule, mode_source, reset_pwl

    corner = Corner("tt", VDD, 1.2, 1e-6, None, None, None)
    schedule = Schedule([1, 1, 2])
    words = [float(word) for word in reset_pwl(corner, schedule).split()]
    levels = words[1::2]
    assert levels.count(0.0) == 2 + 2 * 2 and levels[-1] == VDD
    text = mode_source(corner, "mode1", 0, ["auto", "auto", "gain8"], schedule)
    words = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    times, values = words[::2], words[1::2]
    fall, rise = schedule.resets()[1]
    assert values[0] == 0 and values[-1] == VDD
    assert all(fall < time < rise for time, value in zip(times, values) if time > 0 and value == VDD)
    assert mode_source(corner, "mode0", 1, ["gain8"], None) == "vmode0 mode0 0 0.0\n"


# CO-SIMULATION PATH
def test_control_path_is_relative_and_lower_case(tmp_path):
    from benches.converter import control_path

    assert control_path(tmp_path / "Run", tmp_path / "Run" / "pumrange_control") == "pumrange_control"
    with pytest.raises(SimulationError):
        control_path(tmp_path / "run", tmp_path / "Other" / "pumrange_control")


def test_cosimulation_runs_under_a_folder_named_with_capitals(tmp_path):
    from benches.converter import Corner, compile_control, logic, run_deck

    folder = tmp_path / "Checkout With Capitals" / "Run"
    folder.mkdir(parents=True)
    corner = Corner("tt", VDD, 1.2, 1e-6, None, None, folder)
    vvp = compile_control(folder)
    text = f"""control under a folder named with capitals
vclock clk 0 pulse(0 {VDD} 100n 1n 1n 61.5n 125n)
vreset rst_n 0 pwl(0 0 300n 0 301n {VDD})
vrange rdec 0 0
vcompare cdec 0 0
{logic(corner, "auto", vvp)}
rload trk 0 1meg
.control
save v(trk)
tran 1n 3u
set wr_singlescale
set wr_vecnames
wrdata cosim.data v(trk)
.endc
.end
"""
    waves = run_deck(folder, "cosim", text)
    trk = waves["v(trk)"]
    # closed in reset, open after edge 16 of the first frame
    assert max(trk) > 0.9 * VDD and trk[-1] < 0.1 * VDD
