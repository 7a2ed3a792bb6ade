"""Code of an ideal channel from the measured ramps, counted on the same clock edges."""
import math

DURATION = {1: 256, 2: 128, 3: 64, 4: 32}
RESET_CLOCKS = 4
RESET_SAMPLES = 4
LEAVE_AT = {4: 24, 3: 48, 2: 96}     # phase count at which an uncrossed column leaves the ramp
LSB_COUNTS = 8                       # the code counts eighths of an LSB


def _finite(name, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def crossing(start, slope, threshold):
    """Clocks from the ramp's release until it falls to the threshold."""
    start = _finite("start", start)
    slope = _finite("slope", slope)
    threshold = _finite("threshold", threshold)
    if slope <= 0:
        raise ValueError(f"a falling ramp needs a positive slope, got {slope}")
    return (start - threshold) / slope


def count(clocks, ramp):
    """Counts of one sample and whether it ran its whole fall.

    Every reset-phase fall is as long as ramp 4's.
    """
    full = DURATION[ramp] - RESET_CLOCKS
    counts = max(math.ceil(_finite("crossing", clocks)), 1)
    if counts > full:
        return full, True
    return counts, False


def chosen_ramp(first_crossings):
    """Ramp kept by a column, from its first signal crossing on each ramp's first fall."""
    for ramp in (4, 3, 2):
        counts, overflow = count(first_crossings[ramp], ramp)
        if not overflow and counts <= LEAVE_AT[ramp]:
            return ramp
    return 1


def ideal_code(reset_threshold, signal_threshold, reset_falls, signal_falls, ms_en=True):
    """Averaged code, ramp and overflow of one column.

    reset_falls: (start, slope) of each reset sample's fall, in order.
    signal_falls: ramp -> (start, slope) of each of its falls in the signal phase, in order.
    """
    overflow = False
    code = 0

    reset_weight = 2 if ms_en else LSB_COUNTS
    used_resets = reset_falls if ms_en else reset_falls[:1]
    if len(used_resets) != (RESET_SAMPLES if ms_en else 1):
        raise ValueError(f"expected {RESET_SAMPLES} reset falls, got {len(reset_falls)}")
    for start, slope in used_resets:
        counts, over = count(crossing(start, slope, reset_threshold), 4)
        code -= reset_weight * counts
        overflow |= over

    if ms_en:
        first = {ramp: crossing(*signal_falls[ramp][0], signal_threshold) for ramp in (4, 3, 2, 1)}
        ramp = chosen_ramp(first)
    else:
        ramp = 1
    falls = signal_falls[ramp]
    samples = 256 // DURATION[ramp]
    if len(falls) != samples:
        raise ValueError(f"ramp {ramp} needs {samples} signal falls, got {len(falls)}")
    weight = LSB_COUNTS // samples
    for start, slope in falls:
        counts, over = count(crossing(start, slope, signal_threshold), ramp)
        code += weight * counts
        overflow |= over

    return code, ramp, overflow


def worst_error_lsb(codes, predicted):
    """Largest code error over the columns, in LSB."""
    if len(codes) != len(predicted) or not codes:
        raise ValueError("codes and predictions must be equal, non-empty lists")
    return max(abs(c - p) for c, p in zip(codes, predicted)) / LSB_COUNTS
