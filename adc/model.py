import math
from dataclasses import dataclass, replace

import numpy

from adc import predict
from adc.noise import cds_integral

CLOCK = 10e-9
RESET_RELEASES = (50, 82, 114, 146)     # ramp 4 in the reset conversion
SIGNAL = 228
RESET_WEIGHT_MS = 2
FULL_WEIGHT = predict.LSB_COUNTS        # the one reset and one signal sample with MS_EN low
BOUNDARIES = {24: (4, 3), 48: (3, 2), 96: (2, 1)}   # phase count -> ramp below, ramp above


class ModelError(ValueError):
    pass


def number(name, value, positive=False):
    """A parameter as a finite float; a missing or garbled one fails by name."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is missing or not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"parameter {name} must be positive, got {value!r}")
    return value


# RAMPS AND COLUMN

@dataclass(frozen=True)
class Fall:
    """One fall of a ramp: its level at the release edge (V) and its slope (V per clock)."""
    start: float
    slope: float

    def __post_init__(self):
        number("start", self.start)
        number("slope", self.slope, positive=True)

    def crossing(self, level):
        return (self.start - level) / self.slope


@dataclass(frozen=True)
class Column:
    """Comparator of one column as the counts see it.

    reset_trip and signal_trip are the ramp levels (V) at which the preamp comes back to the balance
    that auto-zero stored, in the reset and signal samples of a dark input. Their difference is the
    residual offset after CDS. delay is the time from that balance to the CMP edge, in clocks.
    """
    reset_trip: float
    signal_trip: float
    delay: float

    def __post_init__(self):
        number("reset_trip", self.reset_trip)
        number("signal_trip", self.signal_trip)
        number("delay", self.delay)

    @property
    def offset(self):
        return self.signal_trip - self.reset_trip


def sample_crossing(fall, trip, delay):
    """Clocks from a release to the CMP edge."""
    return fall.crossing(trip) + delay


# SAMPLE PLAN

@dataclass(frozen=True)
class Sample:
    release: int        # clock of the line
    weight: int         # counts, negative for reset samples
    ramp: int
    reset: bool


def plan(ramp=4, ms_en=True):
    """Every sample of a line with its release, weight and ramp, reset samples first."""
    if ramp not in predict.DURATION:
        raise ModelError(f"no ramp {ramp!r}")
    if not ms_en and ramp != 1:
        raise ModelError("with MS_EN low the column converts on ramp 1")
    if ms_en:
        resets = [Sample(release, -RESET_WEIGHT_MS, 4, True) for release in RESET_RELEASES]
    else:
        resets = [Sample(RESET_RELEASES[0], -FULL_WEIGHT, 1, True)]
    duration = predict.DURATION[ramp]
    samples = 256 // duration
    weight = predict.LSB_COUNTS // samples
    signals = [Sample(SIGNAL + k * duration, weight, ramp, False) for k in range(samples)]
    return resets + signals


# CODE

def counts(clocks, ramp):
    """Whole clocks that the logic counts for a crossing, with its overflow flag."""
    return predict.count(number("crossing", clocks), ramp)


def code(column, reset_falls, signal_falls, ramp=4, ms_en=True):
    """Code of a dark input in eighths of an LSB, and its overflow.

    reset_falls and signal_falls hold one Fall per sample of the plan, in order.
    """
    samples = plan(ramp, ms_en)
    resets = [sample for sample in samples if sample.reset]
    signals = [sample for sample in samples if not sample.reset]
    if len(reset_falls) != len(resets) or len(signal_falls) != len(signals):
        raise ModelError(f"ramp {ramp} needs {len(resets)} reset and {len(signals)} signal falls, "
                         f"got {len(reset_falls)} and {len(signal_falls)}")
    total = 0
    overflow = False
    for sample, fall in zip(resets, reset_falls):
        value, over = counts(sample_crossing(fall, column.reset_trip, column.delay), sample.ramp)
        total += sample.weight * value
        overflow |= over
    for sample, fall in zip(signals, signal_falls):
        value, over = counts(sample_crossing(fall, column.signal_trip, column.delay), sample.ramp)
        total += sample.weight * value
        overflow |= over
    return total, overflow


def crossings(column, reset_falls, signal_falls):
    """Unquantised crossings in clocks, reset samples then signal samples."""
    return ([sample_crossing(fall, column.reset_trip, column.delay) for fall in reset_falls]
            + [sample_crossing(fall, column.signal_trip, column.delay) for fall in signal_falls])


# NOISE

@dataclass(frozen=True)
class Spectrum:
    """Input-referred noise at FD: white plus flicker, through one pole.

    white: V^2/Hz. flicker: V^2/Hz at 1 Hz, falling as f^-exponent. bandwidth: the noise bandwidth of
    the path to the comparator's decision, Hz. The pole sits at 2/pi of it, so that the white
    variance of one sample is white * bandwidth.
    """
    white: float
    flicker: float
    exponent: float
    bandwidth: float

    def __post_init__(self):
        number("white", self.white)
        number("flicker", self.flicker)
        number("exponent", self.exponent)
        number("bandwidth", self.bandwidth, positive=True)
        if self.white < 0 or self.flicker < 0:
            raise ModelError("noise densities cannot be negative")
        if self.white == 0 and self.flicker == 0:
            raise ModelError("the spectrum holds no noise")
        if self.flicker > 0 and not 0 < self.exponent < 3:
            raise ModelError(f"flicker exponent {self.exponent} is outside 0 to 3")

    @property
    def pole(self):
        return 2 * self.bandwidth / math.pi

    def flicker_density(self, frequency):
        return self.flicker * frequency ** -self.exponent / (1 + (frequency / self.pole) ** 2)


POINTS_PER_DECADE = 100
LOWEST = 1e-4                   # Hz
HIGHEST_OVER_POLE = 1e4


def structure(spectrum, lag):
    """Mean square of n(t + lag) - n(t), halved: the integral of S(f) (1 - cos 2 pi f lag).

    White noise is independent from one sample to the next, because the preamp settles within the
    320 ns between samples. The flicker part is integrated over a log grid, each segment exactly for
    a density linear across it. Below the grid the cosine goes as its square and above it the
    density as f^-(exponent + 2), so both ends are closed forms.
    """
    lag = abs(number("lag", lag))
    if lag == 0:
        return 0.0
    pole = spectrum.pole
    white = spectrum.white * spectrum.bandwidth
    if spectrum.flicker == 0:
        return white

    highest = HIGHEST_OVER_POLE * pole
    decades = math.log10(highest / LOWEST)
    count = int(math.ceil(decades * POINTS_PER_DECADE))
    frequencies = [LOWEST * 10 ** (decades * k / count) for k in range(count + 1)]
    densities = [spectrum.flicker_density(f) for f in frequencies]
    alpha = spectrum.exponent
    body = cds_integral(frequencies, densities, lag) / 2
    below = 2 * math.pi ** 2 * lag ** 2 * spectrum.flicker * LOWEST ** (3 - alpha) / (3 - alpha)
    above = spectrum.flicker * pole ** 2 * highest ** (-alpha - 1) / (alpha + 1)
    return white + body + below + above


def instants(samples, crossing):
    """Seconds of each sample's decision: its release plus its crossing."""
    return [(sample.release + crossing) * CLOCK for sample in samples]


def code_variance(spectrum, samples, crossing):
    """Variance of a weighted sum of samples, in counts^2 per V^2 of FD noise.

    With weights that sum to zero the sum's variance is -sum_{i<j} 2 w_i w_j D(t_i - t_j), which
    stays finite for flicker that has no variance of its own.
    """
    weights = [sample.weight for sample in samples]
    if sum(weights) != 0:
        raise ModelError(f"the weights sum to {sum(weights)}, so the code would hold the input's level")
    times = instants(samples, crossing)
    cache = {}
    total = 0.0
    for i in range(len(samples)):
        for j in range(i + 1, len(samples)):
            lag = round(abs(times[j] - times[i]), 15)
            if lag not in cache:
                cache[lag] = structure(spectrum, lag)
            total -= 2 * weights[i] * weights[j] * cache[lag]
    return total


def tabulated_variance(frequencies, densities, samples, crossing):
    """code_variance for a density given point by point (V^2/Hz at the decision, referred to FD).

    It checks the fitted spectrum against the spectrum as simulated, with no fit in between. The
    density is taken as zero outside the table.
    """
    weights = [sample.weight for sample in samples]
    if sum(weights) != 0:
        raise ModelError(f"the weights sum to {sum(weights)}, so the code would hold the input's level")
    for f, s in zip(frequencies, densities):
        number("frequency", f, positive=True)
        number("density", s)
    times = instants(samples, crossing)
    total = 0.0
    for i in range(len(samples)):
        for j in range(i + 1, len(samples)):
            total -= weights[i] * weights[j] * cds_integral(frequencies, densities, abs(times[j] - times[i]))
    return total


def noise_figures(spectrum, crossing):
    """Dark code noise (eight signal and four reset samples) and single-pair CDS noise, V rms at FD."""
    dark = code_variance(spectrum, plan(4, True), crossing)
    pair = code_variance(spectrum, plan(1, False), crossing)
    scale = predict.LSB_COUNTS
    return math.sqrt(dark) / scale, math.sqrt(pair) / scale


def dark_noise_ratio(spectrum, crossing):
    dark, pair = noise_figures(spectrum, crossing)
    return dark / pair


# SPECTRUM FIT

EXPONENTS = [0.3 + 0.001 * k for k in range(2601)]     # searched flicker exponents


def fit_spectrum(frequencies, densities, band):
    """White level, flicker level and exponent from an input-referred density (V^2/Hz).

    band: the squared gain to the comparator's decision over its peak, at each frequency. The floor
    is the lowest density where the band is within 3 dB, the highest such point on a tie. White plus flicker is fitted to every point
    up to the floor, by relative least squares, with the exponent searched on a fine grid. The white
    variance of a sample is then the band-weighted density less the fitted flicker, over the whole
    sweep, which keeps the noise that later stages add near the band edge. The model's bandwidth is
    that variance over the white level.
    """
    if not len(frequencies) == len(densities) == len(band) or len(frequencies) < 3:
        raise ModelError("the spectrum needs at least three points of frequency, density and band")
    for f, s, g in zip(frequencies, densities, band):
        number("frequency", f, positive=True)
        number("density", s, positive=True)
        number("band", g, positive=True)
    f = numpy.asarray(frequencies, dtype=float)
    s = numpy.asarray(densities, dtype=float)
    g = numpy.asarray(band, dtype=float)
    if numpy.any(numpy.diff(f) <= 0):
        raise ModelError("the spectrum's frequencies do not rise")
    inside = numpy.nonzero(g >= 0.5)[0]
    if not len(inside):
        raise ModelError("no point of the spectrum lies in the passband")
    floor_index = int(inside[len(inside) - 1 - numpy.argmin(s[inside][::-1])])     # ties to the highest
    if floor_index < 2:
        raise ModelError("the floor lies at the low end of the sweep, so there is no flicker to fit")

    fit_f, fit_s = f[:floor_index + 1], s[:floor_index + 1]
    best = None
    for exponent in EXPONENTS:
        columns = numpy.stack([1 / fit_s, fit_f ** -exponent / fit_s], axis=1)
        white, flicker = numpy.linalg.lstsq(columns, numpy.ones_like(fit_s), rcond=None)[0]
        if white < 0 or flicker < 0:
            white, flicker = (0.0, numpy.sum(columns[:, 1]) / numpy.sum(columns[:, 1] ** 2)) if white < 0 \
                else (numpy.sum(columns[:, 0]) / numpy.sum(columns[:, 0] ** 2), 0.0)
        error = float(numpy.sum((columns @ numpy.array([white, flicker]) - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, float(white), float(flicker), exponent)
    error, white, flicker, exponent = best
    if not white > 0:
        raise ModelError("the fit leaves no white noise under the flicker")

    excess = numpy.clip(s - flicker * f ** -exponent, 0, None) * g
    variance = float(numpy.sum((excess[1:] + excess[:-1]) / 2 * numpy.diff(f)))
    residual = math.sqrt(error / len(fit_s))
    return Spectrum(white=white, flicker=flicker, exponent=exponent, bandwidth=variance / white), residual


# BOUNDARY STEPS

def mean_code(falls, trip, weight):
    """Code of a ramp's samples averaged over the input's place within one clock.

    A count is ceil(c), and ceil(c + u) averages to c + 1 for u uniform over a clock, so the mean
    code is exact without quantising.
    """
    return sum(weight * (fall.crossing(trip) + 1) for fall in falls)


def boundary_step(signal_falls, boundary):
    """Code step in LSB where a crossing moves from just below a boundary to just above it.

    signal_falls: ramp -> its Falls in the signal phase. The input sits where the first fall of the
    lower ramp crosses at exactly the boundary. Below, the column averages that ramp's samples, and
    above, those of the next longer ramp. Equal ramps give 0, and a positive step means the code
    rises across the boundary.
    """
    if boundary not in BOUNDARIES:
        raise ModelError(f"no ramp boundary at {boundary!r} clocks")
    below, above = BOUNDARIES[boundary]
    for ramp in (below, above):
        expected = 256 // predict.DURATION[ramp]
        falls = signal_falls.get(ramp)
        if not falls or len(falls) != expected:
            raise ModelError(f"ramp {ramp} needs {expected} signal falls, got {0 if not falls else len(falls)}")
    first = signal_falls[below][0]
    trip = first.start - first.slope * boundary
    low = mean_code(signal_falls[below], trip, predict.LSB_COUNTS // len(signal_falls[below]))
    high = mean_code(signal_falls[above], trip, predict.LSB_COUNTS // len(signal_falls[above]))
    return (high - low) / predict.LSB_COUNTS


# NOISE AGAINST THE NUMBER OF SAMPLES

SIGNAL_SAMPLES = (1, 2, 4, 8)
RAMP_OF = {8: 4, 4: 3, 2: 2, 1: 1}


def sample_plan(samples):
    """MS_EN high with a given number of signal samples, the four reset samples included."""
    if samples not in RAMP_OF:
        raise ModelError(f"a column takes 1, 2, 4 or 8 signal samples, not {samples!r}")
    return plan(RAMP_OF[samples], True)


def sample_ratio(spectrum, crossing, samples):
    """Code noise with N signal samples and the four reset samples over that of one CDS pair.

    Every sample decides at the dark crossing. N = 1 is a column on ramp 1 with MS_EN high, whose one
    signal sample still meets four reset samples, so its ratio is below 1.
    """
    code = code_variance(spectrum, sample_plan(samples), crossing)
    pair = code_variance(spectrum, plan(1, False), crossing)
    return math.sqrt(code / pair)


def white_ratio(samples):
    """The same ratio for white noise alone: sqrt((1/N + 1/4) / 2), from the sums of squared weights."""
    code = sum(sample.weight ** 2 for sample in sample_plan(samples))
    pair = sum(sample.weight ** 2 for sample in plan(1, False))
    return math.sqrt(code / pair)


def flicker_share(spectrum, crossing):
    """Flicker variance of one CDS pair over its white variance."""
    if spectrum.flicker == 0:
        return 0.0
    samples = plan(1, False)
    flicker = code_variance(replace(spectrum, white=0.0), samples, crossing)
    white = spectrum.white * spectrum.bandwidth * sum(sample.weight ** 2 for sample in samples)
    return flicker / white
