"""Convert bench: block runs give the model its figures, then the whole converter converts from reset."""

import sys

from benches.converter import (CLOCK_PERIOD, RAMP_COUNTS, RAMP_EDGE, Corner, SimulationError, Timing,
                               compile_control, converter_job, converter_results, deck, logic,
                               pins, rising_crossings, run_parallel, value_at)
from model.pumrange_model import LATENCY_COUNTS, BlockFigures, code_error, convert, line_fit

TEST_INPUTS = (0.060, 0.500)
HELD_LEVELS = (0.1, 0.5, 0.8)  # gain-1 inputs
STAGE_INPUTS = (0.0125, 0.0625, 0.1)  # gain-8 inputs, 0.3 to 1.0 V at the stage output
NOMINAL_STEP = 0.0125  # ramp rise a clock (V)
TRIP_STEP = 0.0005  # trip search, level change a clock (V)
TRIP_SPAN = 0.02  # trip search starts this far below the expected signal (V)
TRIP_SETTLE = 9e-6  # first ramp of a trip run; the divider settles in one track
MODEL_RAMP_SETTLE = 40e-6  # first ramp of the model's ramp run, a whole frame past the start-up limit
PARALLEL_RUNS = 4

BLOCKS = """xbias ibias vbn vbp vbnc vbpc vdd 0 bias
xdivider vref tap80 tap200 0 divider
xdrivers clk trk bps rst8 amp8 selamp rramp rwin cwin
+ trk_on trk_on_b bps_on bps_on_b rst_on rst_on_b amp_on amp_on_b
+ sh sh_b sa sa_b ramp_rst reval ceval ph1 ph1_b ph2 ph2_b vdd 0 drivers
"""

SAMPLING = """xhold_in vin held trk_on trk_on_b bps_on bps_on_b vdd 0 track_hold
xhold_tap tap80 held_tap trk_on trk_on_b bps_on bps_on_b vdd 0 track_hold
xgain8 vin tap200 amp amp rst_on rst_on_b trk_on trk_on_b amp_on amp_on_b vbn vbp vbnc vbpc vdd 0 gain8
xrange held held_tap reval rdec vdd 0 range_comparator
xmux held amp sig sh sh_b sa sa_b vdd 0 mux
xcompare sig ramp ceval cdec vbn vbp vdd 0 ramp_comparator
"""


# RAMP RUN
def model_ramp_timing():
    return Timing.settled(MODEL_RAMP_SETTLE)


def ramp_job(corner, vvp):
    """Reference and ramp from power-up, with the comparator on the ramp; the ramp at each evaluation.

    The model takes the ramp of a settled reference, so a converter frame that starts before the
    reference has settled shows up as a code error against the model.
    """
    timing = model_ramp_timing()
    body = (pins(corner, [0.0], timing) + "\n" + BLOCKS
            + "xramp_core tap200 ph1 ph1_b ph2 ph2_b ramp_rst ramp vbn vbp vbnc vbpc vdd vdd 0 ramp_core\n"
            + "xcompare sig ramp ceval cdec vbn vbp vdd 0 ramp_comparator\n"
            + "vsignal sig_source 0 0.5\nrsignal sig_source sig 5k\nvrange rdec 0 0\n\n"
            + logic(corner, "gain8", vvp))
    stop = timing.frame_edge(0, RAMP_EDGE + RAMP_COUNTS) + 10e-9
    return corner.folder, "ramp", deck(corner, "pumrange ramp run", body, stop, ["v(ramp)", "v(ceval)"], "ramp.data")


def evaluations(waves, timing, vdd):
    start = timing.frame_edge(0, RAMP_EDGE)
    times = rising_crossings(waves, "v(ceval)", vdd / 2, start, start + (RAMP_COUNTS + 0.5) * CLOCK_PERIOD)
    if len(times) != RAMP_COUNTS:
        raise SimulationError(f"{len(times)} ramp evaluations seen, {RAMP_COUNTS} expected")
    return times


def ramp_at_evaluations(waves, timing, vdd):
    return [value_at(waves, "v(ramp)", time) for time in evaluations(waves, timing, vdd)]


# TRIP RUNS
def sawtooth_ramp(timing, low):
    """Bench ramp at the real slope around each evaluation, whose level there rises by a small step a clock.

    The comparator's trip point depends on the slope it sees (preamplifier delay), so each clock
    repeats the real 12.5 mV a clock slope, jumping back at the rising edge, while the level at
    the evaluation advances by TRIP_STEP only.
    """
    slope = NOMINAL_STEP / CLOCK_PERIOD
    points = [(0.0, low - NOMINAL_STEP / 2)]
    for count in range(RAMP_COUNTS):
        rise = timing.frame_edge(0, RAMP_EDGE + count)
        level = low + count * TRIP_STEP
        points += [(rise + 1e-9, level - slope * (CLOCK_PERIOD / 2 - 1e-9)),
                   (rise + CLOCK_PERIOD, level + slope * CLOCK_PERIOD / 2)]
    return " ".join(f"{t:.10g} {v:.6g}" for t, v in points)


def trip_job(corner, vvp, vin, mode, expected_signal):
    """One frame at a forced gain with a bench ramp on the comparator, through the real mux."""
    timing = Timing.settled(TRIP_SETTLE)
    stop = timing.frame_edge(0, RAMP_EDGE + RAMP_COUNTS)
    body = (pins(corner, [vin], timing) + "\n" + BLOCKS + SAMPLING
            + f"vramp ramp_source 0 pwl({sawtooth_ramp(timing, expected_signal - TRIP_SPAN)})\n"
            + "rramp_source ramp_source ramp 1k\ncramp ramp 0 3.2p\n\n"
            + logic(corner, mode, vvp))
    name = f"trip_{mode}_{round(vin * 1e4)}"
    probes = ["v(held)", "v(held_tap)", "v(amp)", "v(sig)", "v(ramp)", "v(ceval)", "v(cdec)"]
    return corner.folder, name, deck(corner, "pumrange trip run", body, stop + 10e-9, probes, f"{name}.data")


def trip_offset(waves, timing, vdd):
    """Ramp minus signal at the first evaluation that sets cdec."""
    for time in evaluations(waves, timing, vdd):
        if value_at(waves, "v(cdec)", time + 0.4 * CLOCK_PERIOD) > vdd / 2:
            signal = value_at(waves, "v(sig)", time - 2e-9)
            return signal, value_at(waves, "v(ramp)", time) - signal
    raise SimulationError("the slow ramp never tripped the comparator")


def trip_figures(corner, held_runs, stage_runs):
    """Readings of the trip runs, each run given with its input level.

    Returns the held offsets, the trip offsets behind held and behind amp, the stage's (vin, amp)
    points and the held tap of each gain-1 run.
    """
    timing = Timing.settled(TRIP_SETTLE)
    before_ramp = timing.frame_edge(0, RAMP_EDGE) - 5e-9
    held_offset, trip_held, trip_amp, stage_points, taps = {}, {}, {}, [], []
    for vin, run in held_runs:
        held_offset[vin] = value_at(run, "v(held)", before_ramp) - vin
        signal, offset = trip_offset(run, timing, corner.vdd)
        trip_held[signal] = offset
        taps.append(value_at(run, "v(held_tap)", before_ramp))
    for vin, run in stage_runs:
        stage_points.append((vin, value_at(run, "v(amp)", before_ramp)))
        signal, offset = trip_offset(run, timing, corner.vdd)
        trip_amp[signal] = offset
    return held_offset, trip_held, trip_amp, stage_points, taps


def block_figures(corner, vvp):
    jobs = [ramp_job(corner, vvp)]
    jobs += [trip_job(corner, vvp, vin, "gain1", vin) for vin in HELD_LEVELS]
    jobs += [trip_job(corner, vvp, vin, "gain8", 0.2 + 8 * vin) for vin in STAGE_INPUTS]
    waves = run_parallel(jobs, PARALLEL_RUNS)

    ramp_waves, held_waves, stage_waves = waves[0], waves[1:4], waves[4:]
    ramp = ramp_at_evaluations(ramp_waves, model_ramp_timing(), corner.vdd)

    held_offset, trip_held, trip_amp, stage_points, taps = trip_figures(
        corner, zip(HELD_LEVELS, held_waves), zip(STAGE_INPUTS, stage_waves))
    gain, pedestal = line_fit(stage_points)

    figures = BlockFigures(ramp_at_decision=ramp, stage_gain=gain, pedestal=pedestal, held_offset=held_offset,
                           threshold=sum(taps) / len(taps), trip_offset_held=trip_held, trip_offset_amp=trip_amp)
    figures.check()
    return figures


# CONVERSIONS
def main():
    corner = Corner.from_environment()
    vvp = compile_control(corner.folder)
    figures = block_figures(corner, vvp)
    step = (figures.ramp_at_decision[-1] - figures.ramp_at_decision[0]) / (RAMP_COUNTS - 1)
    print(f"model_step_mv = {step * 1e3:.4f}")
    print(f"model_stage_gain = {figures.stage_gain:.5f}")
    print(f"model_pedestal_v = {figures.pedestal:.5f}")
    print(f"model_threshold_mv = {figures.threshold * 1e3:.3f}")

    runs = [converter_job(corner, [vin], "auto", f"convert_{round(vin * 1e3)}mv", vvp) for vin in TEST_INPUTS]
    runs.append(converter_job(corner, [0.8, 0.06], "gain8", "forced_gain8_recovery", vvp))
    runs.append(converter_job(corner, [0.095], "gain8", "forced_gain8_95mv", vvp))
    waves = run_parallel(runs, PARALLEL_RUNS)

    measured = [converter_results(corner, waves[index], [vin])[0] for index, vin in enumerate(TEST_INPUTS)]
    predicted = [convert(vin, figures) for vin in TEST_INPUTS]
    for vin, got, want in zip(TEST_INPUTS, measured, predicted):
        tag = f"{round(vin * 1e3)}mv"
        print(f"range_{tag} = {got[0]}")
        print(f"code_{tag} = {got[1]}")
        print(f"predicted_range_{tag} = {want[0]}")
        print(f"predicted_code_{tag} = {want[1]}")
    range_errors, worst = code_error(measured, predicted)
    print(f"range_errors = {range_errors}")
    print(f"code_error_lsb = {worst}")

    recovery = converter_results(corner, waves[2], [0.8, 0.06])
    print(f"forced_gain8_full_scale_code = {recovery[0][1]}")
    print(f"forced_gain8_recovery_code = {recovery[1][1]}")
    print(f"forced_gain8_recovery_error_lsb = {abs(recovery[1][1] - convert(0.06, figures, mode='gain8')[1])}")
    near = converter_results(corner, waves[3], [0.095])[0]
    print(f"forced_gain8_95mv_code = {near[1]}")
    print(f"predicted_forced_gain8_95mv_code = {convert(0.095, figures, mode='gain8')[1]}")
    print(f"latency_counts = {LATENCY_COUNTS}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
