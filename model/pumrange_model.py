"""Frame equations of the pumrange converter, with parameters taken from block runs."""

from dataclasses import dataclass, field
import math
import random

PEDESTAL_COUNTS = 16
LATENCY_COUNTS = 1
RAMP_COUNTS = 80
FULL_CODE = 63
RETURN_FRAMES = 4  # conversions below the threshold, at gain 1, before the selector returns to gain 8
LSB_GAIN1 = 0.0125  # input-referred count at gain 1 (V)
LSB_GAIN8 = LSB_GAIN1 / 8
BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K


def finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"block figure is not a finite number: {value!r}")


def interpolate(table, level):
    """Value of a table at a level, linear between the measured levels and flat beyond them."""
    points = sorted(table.items())
    if level <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if level <= x1:
            return y0 + (y1 - y0) * (level - x0) / (x1 - x0)
    return points[-1][1]


def line_fit(points):
    """Least-squares slope and intercept of (x, y) points."""
    count = len(points)
    if count < 2:
        raise ValueError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("a line needs two distinct levels")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


# GAIN-8 STAGE
def stage_gain(sampling, feedback, parasitic, ota_gain):
    """Closed-loop gain (V/V) of the charge-transfer stage: G = (Cs/Cf) / (1 + (Cs + Cf + Cp) / (A Cf))."""
    return (sampling / feedback) / (1 + (sampling + feedback + parasitic) / (ota_gain * feedback))


def pedestal(tap, ota_offset, injection):
    """Stage output at vin = 0 (V): the reset level, tap plus OTA offset, and the reset switch's charge over Cf."""
    return tap + ota_offset + injection


@dataclass
class Stage:
    """Gain-8 stage from its capacitors and the OTA's open-loop gain at each output level.

    Charge on the summing node is kept from the end of reset, where the output sits at reset_level,
    so Vout = reset_level + injection + (Cs/Cf) vin - (Cs + Cf + Cp)/Cf E(Vout), with E the OTA
    input that moves its output from reset_level to Vout, the integral of 1/A. With a constant A
    the slope is stage_gain().
    """

    sampling: float  # Cs, sampling units with their own fringe (F)
    feedback: float  # Cf (F)
    parasitic: float  # Cp, the rest of the summing node (F)
    ota_gain: dict  # output level (V) -> open-loop gain (V/V)
    reset_level: float  # output in reset, tap plus OTA offset (V)
    injection: float = 0.0  # output step from the reset switch's charge (V)

    def check(self):
        finite(self.sampling, self.feedback, self.parasitic, self.reset_level, self.injection)
        if not self.ota_gain:
            raise ValueError("the OTA gain table is empty")
        finite(*self.ota_gain.keys(), *self.ota_gain.values())
        if self.sampling <= 0 or self.feedback <= 0 or self.parasitic < 0:
            raise ValueError("capacitors must be positive")
        if min(self.ota_gain.values()) <= 1:
            raise ValueError("the OTA gain must exceed 1")

    def input_error(self, output):
        """OTA input (V) that moves its output from the reset level to `output`, with A linear between levels."""
        low, high = sorted((self.reset_level, output))
        points = sorted(self.ota_gain.items())
        edges = [(-math.inf, points[0][1])] + points + [(math.inf, points[-1][1])]
        total = 0.0
        for (x0, y0), (x1, y1) in zip(edges, edges[1:]):
            start, stop = max(low, x0), min(high, x1)
            if stop <= start:
                continue
            if y0 == y1:
                total += (stop - start) / y0
            else:
                slope = (y1 - y0) / (x1 - x0)
                total += math.log((y0 + slope * (stop - x0)) / (y0 + slope * (start - x0))) / slope
        return total if output >= self.reset_level else -total

    def output(self, vin):
        load = (self.sampling + self.feedback + self.parasitic) / self.feedback
        ideal = self.reset_level + self.injection + self.sampling / self.feedback * vin
        output = ideal
        for _ in range(50):
            previous, output = output, ideal - load * self.input_error(output)
            if abs(output - previous) < 1e-12:
                return output
        raise ValueError(f"the stage output at {vin} V does not settle")

    def small_signal_gain(self, level):
        return stage_gain(self.sampling, self.feedback, self.parasitic, interpolate(self.ota_gain, level))


# RAMP
def ramp_step(ramp):
    """Least-squares rise of the ramp from one evaluation to the next (V)."""
    return line_fit(list(enumerate(ramp)))[0]


def ramp_curvature(ramp):
    """Quadratic term of the ramp against the evaluation index (V per count squared).

    The indices are centred, so x^2 less its mean is orthogonal to the constant and linear terms.
    """
    centre = (len(ramp) - 1) / 2
    squares = [(index - centre) ** 2 for index in range(len(ramp))]
    mean_square = sum(squares) / len(squares)
    basis = [square - mean_square for square in squares]
    return sum(b * v for b, v in zip(basis, ramp)) / sum(b * b for b in basis)


def ramp_bow(ramp):
    """Largest distance of the ramp from its least-squares line (V)."""
    slope, intercept = line_fit(list(enumerate(ramp)))
    return max(abs(value - (intercept + slope * index)) for index, value in enumerate(ramp))


# RANGE COMPARATOR
def range_threshold(held_tap, comparator_offset):
    """Held voltage at which the range comparator flips (V)."""
    return held_tap + comparator_offset


# NOISE
def ktc_noise(capacitance, temperature):
    """rms voltage sampled on a capacitor (V), temperature in C."""
    return math.sqrt(BOLTZMANN * (temperature + ZERO_CELSIUS) / capacitance)


def thermal_density(resistance, temperature):
    """Open-circuit thermal noise of a resistor (V/sqrt(Hz)), temperature in C."""
    return math.sqrt(4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * resistance)


def integrated_noise(frequency, density, start, stop):
    """rms (V) of a noise density (V/sqrt(Hz)) from start to stop, trapezoids of the power density."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError("a noise spectrum needs matching frequency and density columns")
    finite(*frequency, *density)
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise ValueError("noise frequencies must be positive and rise")
    if any(value < 0 for value in density):
        raise ValueError("a noise density cannot be negative")
    if start < frequency[0] or stop > frequency[-1] or stop <= start:
        raise ValueError(f"the spectrum from {frequency[0]} to {frequency[-1]} Hz does not cover {start} to {stop} Hz")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        low, high = max(f0, start), min(f1, stop)
        if high <= low:
            continue
        power = [d0 * d0 + (d1 * d1 - d0 * d0) * (f - f0) / (f1 - f0) for f in (low, high)]
        total += (high - low) * (power[0] + power[1]) / 2
    return math.sqrt(total)


def rms_sum(*terms):
    finite(*terms)
    return math.sqrt(sum(term * term for term in terms))


def noise_gain8(sampled, amplifier_output, preamplifier, gain):
    """Input-referred rms at gain 8 (V).

    The charge frozen on the summing node when the reset opens refers to the input directly, while the
    OTA's noise during amplify and the preamplifier's noise sit at the stage output.
    """
    return rms_sum(sampled, amplifier_output / gain, preamplifier / gain)


def noise_gain1(held, preamplifier):
    """Input-referred rms at gain 1 (V): the sample on the hold capacitor and the preamplifier."""
    return rms_sum(held, preamplifier)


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
    stage: Stage = None  # large-signal stage in place of stage_gain and pedestal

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
        if self.stage is not None:
            self.stage.check()


def held(vin, figures):
    return vin + interpolate(figures.held_offset, vin)


def amplified(vin, figures):
    if figures.stage is not None:
        return figures.stage.output(vin)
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


# CODE DENSITY
def code_density(figures, mode, low, high, samples_per_lsb, noise, seed):
    """Histogram of the 64 codes for a slow ramp of inputs from low to high at a forced gain.

    Inputs are spaced by 1/samples_per_lsb of the nominal count of the range and placed at the
    centres of their steps, and each gets an input-referred gaussian noise of rms `noise` (V)
    drawn from `seed`.
    """
    if mode not in ("gain1", "gain8"):
        raise ValueError(f"code density needs a forced gain, not {mode!r}")
    finite(low, high, noise)
    if noise < 0 or high <= low or samples_per_lsb < 1:
        raise ValueError("code density needs low < high, a positive sample rate and a noise of at least 0")
    figures.check()
    lsb = LSB_GAIN1 if mode == "gain1" else LSB_GAIN8
    spacing = lsb / samples_per_lsb
    generator = random.Random(seed)
    histogram = [0] * (FULL_CODE + 1)
    for index in range(int(round((high - low) / spacing))):
        vin = low + (index + 0.5) * spacing + (generator.gauss(0.0, noise) if noise else 0.0)
        histogram[convert(vin, figures, mode)[1]] += 1
    return histogram


def linearity(histogram, samples_per_lsb):
    """DNL and endpoint INL (LSB) and gain error (%) from a code-density histogram.

    The end codes take every input beyond the range and are left out. DNL is each inner code's
    width against the mean inner width. INL is the running sum of DNL at each code transition,
    the distance from the line through the first and last inner transitions (endpoint INL).
    The gain error is the converter's codes per volt against the nominal, from the mean inner width.
    """
    if len(histogram) != FULL_CODE + 1:
        raise ValueError(f"a histogram has {FULL_CODE + 1} codes, got {len(histogram)}")
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the input ramp must reach both end codes")
    inner = histogram[1:-1]
    mean = sum(inner) / len(inner)
    dnl = [count / mean - 1 for count in inner]
    inl, running = [0.0], 0.0
    for value in dnl:
        running += value
        inl.append(running)
    return {"dnl": max(abs(value) for value in dnl), "inl": max(abs(value) for value in inl),
            "gain_error_pct": 100 * (samples_per_lsb / mean - 1), "dnl_codes": dnl, "inl_transitions": inl}


# ASSEMBLY
@dataclass
class Readings:
    """What the block runs of one corner measured, before any of it is put into the model."""

    sampling: float  # Cs from the extracted array and the MIM units (F)
    feedback: float  # Cf (F)
    parasitic: float  # Cp (F)
    tap: float  # 0.2 V tap in reset (V)
    ota_offset: float  # stage output minus tap in reset (V)
    ota_gain: dict  # stage output (V) -> open-loop gain (V/V)
    reset_step: float  # output step when the reset opens, input still on the array (V)
    ramp: list  # ramp at each evaluation (V)
    held_offset: dict  # input (V) -> held minus input (V)
    trip_offset_held: dict  # comparator input (V) -> ramp minus input at the trip, behind held (V)
    trip_offset_amp: dict  # the same behind amp (V)
    threshold_tap: float  # held tap when the range comparator flips (V)
    threshold_held: float  # held when it flips (V)
    stage_points: list  # (vin, amp) of the gain-8 trip runs, transistors (V)
    gain_bench: dict = None  # gain, vin_low, vin_high of the gain bench's deck
    noise: dict = None  # run -> (output rms (V), low-frequency gain to that output)


@dataclass
class Terms:
    figures: BlockFigures
    stage: Stage
    stage_inputs: tuple  # inputs over which the model's stage gain is taken (V)
    model_gain: float
    model_pedestal: float  # tap + OTA offset + reset step (V)
    transistor_gain: float
    transistor_pedestal: float
    range_offset: float  # range comparator, held minus tap at the flip (V)
    agreement_pct: float = None  # model stage gain against the gain bench's
    noise_gain8: float = None  # input-referred rms (V)
    noise_gain1: float = None
    preamplifier_noise: float = None  # referred to the comparator input (V)

    @property
    def pedestal_error_lsb(self):
        """Model minus transistor pedestal, in counts of the ramp at the stage output."""
        return (self.model_pedestal - self.transistor_pedestal) / LSB_GAIN1

    @property
    def noise_gain8_lsb(self):
        return self.noise_gain8 / LSB_GAIN8

    @property
    def noise_gain1_lsb(self):
        return self.noise_gain1 / LSB_GAIN1


def model_stage(sampling, feedback, parasitic, ota_gain, tap, ota_offset, reset_step=0.0):
    stage = Stage(sampling, feedback, parasitic, dict(ota_gain), pedestal(tap, ota_offset, 0.0), reset_step)
    stage.check()
    return stage


def stage_slope(stage, inputs):
    """Slope and intercept of the model stage's output over the given inputs."""
    return line_fit([(vin, stage.output(vin)) for vin in inputs])


def assemble(readings, stage_inputs):
    """Model terms of one corner from its readings; no term is fitted to a transistor figure.

    The stage gain comes from the capacitors and the OTA's open-loop gain, over the gain bench's own
    inputs when its deck was run, and the pedestal from the tap, the OTA offset and the reset step.
    The transistor stage points are only compared with.
    """
    finite(readings.tap, readings.ota_offset, readings.reset_step, readings.threshold_tap,
           readings.threshold_held)
    stage = model_stage(readings.sampling, readings.feedback, readings.parasitic, readings.ota_gain,
                        readings.tap, readings.ota_offset, readings.reset_step)
    bench = readings.gain_bench
    if bench is not None:
        finite(bench["gain"], bench["vin_low"], bench["vin_high"])
        stage_inputs = (bench["vin_low"], bench["vin_high"])
    model_gain, _ = stage_slope(stage, stage_inputs)
    model_pedestal = pedestal(readings.tap, readings.ota_offset, readings.reset_step)
    transistor_gain, transistor_pedestal = line_fit(readings.stage_points)

    range_offset = readings.threshold_held - readings.threshold_tap
    figures = BlockFigures(ramp_at_decision=list(readings.ramp), stage_gain=model_gain, pedestal=model_pedestal,
                           held_offset=dict(readings.held_offset),
                           threshold=range_threshold(readings.threshold_tap, range_offset),
                           trip_offset_held=dict(readings.trip_offset_held),
                           trip_offset_amp=dict(readings.trip_offset_amp), stage=stage)
    figures.check()
    terms = Terms(figures, stage, tuple(stage_inputs), model_gain, model_pedestal, transistor_gain,
                  transistor_pedestal, range_offset)

    if bench is not None:
        terms.agreement_pct = 100 * abs(model_gain / bench["gain"] - 1)
    if readings.noise is not None:
        missing = {"hold", "reset", "amplify", "preamplifier"} - set(readings.noise)
        if missing:
            raise ValueError("no noise run for " + ", ".join(sorted(missing)))
        for rms, gain in readings.noise.values():
            finite(rms, gain)
            if rms < 0 or gain <= 0:
                raise ValueError("a noise run needs a positive gain and a noise of at least 0")
        output, gain = readings.noise["preamplifier"]
        terms.preamplifier_noise = output / gain
        terms.noise_gain8 = noise_gain8(readings.noise["reset"][0], readings.noise["amplify"][0],
                                        terms.preamplifier_noise, model_gain)
        terms.noise_gain1 = noise_gain1(readings.noise["hold"][0], terms.preamplifier_noise)
    return terms
