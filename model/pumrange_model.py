"""Frame equations of the pumrange converter, with parameters taken from block runs."""

from dataclasses import dataclass, field
import math

PEDESTAL_COUNTS = 16
LATENCY_COUNTS = 1
RAMP_COUNTS = 80
FULL_CODE = 63
RETURN_FRAMES = 4  # conversions below the threshold, at gain 1, before the selector returns to gain 8


@dataclass
class BlockFigures:
    """Figures of one corner, each from a block simulation."""

    ramp_at_decision: list  # ramp voltage at each evaluation, k = 1 .. 80 (V)
    stage_gain: float  # gain-8 closed-loop gain (V/V)
    pedestal: float  # gain-8 output at vin = 0 (V)
    held_offset: dict  # input level (V) -> held minus vin, gate injection (V)
    threshold: float  # held voltage at which the range comparator flips (V)
    trip_offset_held: dict = field(default_factory=dict)  # signal level (V) -> trip offset (V)
    trip_offset_amp: dict = field(default_factory=dict)

    def check(self):
        if len(self.ramp_at_decision) != RAMP_COUNTS:
            raise ValueError(f"need {RAMP_COUNTS} ramp samples, got {len(self.ramp_at_decision)}")
        values = [self.stage_gain, self.pedestal, self.threshold, *self.ramp_at_decision]
        for table in (self.held_offset, self.trip_offset_held, self.trip_offset_amp):
            values += list(table.keys()) + list(table.values())
        for value in values:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"block figure is not a finite number: {value!r}")
        if not self.held_offset or not self.trip_offset_held or not self.trip_offset_amp:
            raise ValueError("an offset table is empty")
        if any(b <= a for a, b in zip(self.ramp_at_decision, self.ramp_at_decision[1:])):
            raise ValueError("ramp samples must rise")


def interpolate(table, level):
    """Trip offset at a signal level, linear between the measured levels."""
    points = sorted(table.items())
    if level <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if level <= x1:
            return y0 + (y1 - y0) * (level - x0) / (x1 - x0)
    return points[-1][1]


def held(vin, figures):
    return vin + interpolate(figures.held_offset, vin)


def amplified(vin, figures):
    return figures.pedestal + figures.stage_gain * vin


def counts_to_trip(signal, offsets, figures):
    """First evaluation at which the ramp passes the signal, or RAMP_COUNTS without a trip."""
    trip_level = signal + interpolate(offsets, signal)
    for index, ramp in enumerate(figures.ramp_at_decision, start=1):
        if ramp > trip_level:
            return index, True
    return RAMP_COUNTS, False


def code_from_counts(counts, tripped, gain1):
    if not tripped:
        return FULL_CODE
    removed = LATENCY_COUNTS + (0 if gain1 else PEDESTAL_COUNTS)
    return max(0, min(FULL_CODE, counts - removed))


def convert(vin, figures, mode="auto", selector_gain1=False):
    """Range bit and code of one frame (range 1 is gain 1)."""
    figures.check()
    if mode == "gain1":
        gain1 = True
    elif mode == "gain8":
        gain1 = False
    elif mode == "auto":
        gain1 = selector_gain1 or held(vin, figures) > figures.threshold
    else:
        raise ValueError(f"unknown mode {mode!r}")

    if gain1:
        signal, offsets = held(vin, figures), figures.trip_offset_held
    else:
        signal, offsets = amplified(vin, figures), figures.trip_offset_amp
    counts, tripped = counts_to_trip(signal, offsets, figures)
    return int(gain1), code_from_counts(counts, tripped, gain1)


def convert_sequence(levels, figures, mode="auto"):
    """Range and code of consecutive frames from reset, with the selector's drop and hold-off.

    A sample above the threshold selects gain 1 in its own frame. After RETURN_FRAMES consecutive
    samples below it, each converted at gain 1, the next frame is at gain 8 again. `mode` is one mode
    for every frame or a list with one mode a frame. A forced frame leaves the selector on its own
    range with the count cleared, which is where auto mode resumes.
    """
    modes = [mode] * len(levels) if isinstance(mode, str) else list(mode)
    if len(modes) != len(levels):
        raise ValueError(f"{len(modes)} modes for {len(levels)} frames")
    selector_gain1, below = False, 0
    results = []
    for vin, frame_mode in zip(levels, modes):
        result = convert(vin, figures, frame_mode, selector_gain1)
        results.append(result)
        if frame_mode != "auto":
            selector_gain1, below = bool(result[0]), 0
        elif held(vin, figures) > figures.threshold:
            selector_gain1, below = True, 0
        elif selector_gain1:
            below += 1
            if below == RETURN_FRAMES:
                selector_gain1, below = False, 0
    return results


def code_error(measured, predicted):
    """Largest code distance between two lists of (range, code); a range miss counts in range_errors."""
    if len(measured) != len(predicted) or not measured:
        raise ValueError("measured and predicted conversions must pair up")
    range_errors = sum(1 for (mr, _), (pr, _) in zip(measured, predicted) if mr != pr)
    worst = max(abs(mc - pc) for (_, mc), (_, pc) in zip(measured, predicted))
    return range_errors, worst
