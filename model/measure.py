# ==============================================================================
#  measure.py  --  tone, gain, noise and drift figures from waveforms
# ==============================================================================

import cmath
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Raised for input that cannot give a trustworthy figure."""


WHOLE_CYCLE_TOLERANCE = 1e-6
EDGE_SLACK_STEPS      = 1e-3

# A magnitude under this share of the signal it is read against is taken as no
# signal (-200 dB). An exact cancellation leaves about 1e-17 of it after
# rounding, which differs between hosts and BLAS builds, and no figure of the
# design comes near the floor.
NO_SIGNAL_FLOOR       = 1e-10


# ---- wrdata files ------------------------------------------------------------

def read_text(path):
    """The text of a file, or a MeasureError that names it."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def to_number(text, path, number, finite=True):
    """A number from line NUMBER of PATH, refused when it is not finite."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
    if finite and not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {text!r} is not finite")
    return value


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into columns."""
    path = Path(path)
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        found = lines[0].strip()[:40]
        raise MeasureError(f"{path}: header must start with time, found {found!r}")
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector after time")
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"{path}: vector {name!r} named twice in the header")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # time axis
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{number}: time is not strictly increasing")

    return {name: table[:, column] for column, name in enumerate(names)}


# ---- windows -----------------------------------------------------------------

def window(t, x, t0, t1):
    """Samples of x on a uniform grid t0 + k (t1 - t0) / n, k = 0 .. n-1."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise MeasureError(f"time and signal must be 1-D of equal length >= 2, "
                           f"got shapes {t.shape} and {x.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("time or signal holds a non-finite value")
    steps = np.diff(t)
    if np.any(steps <= 0):
        raise MeasureError("time is not strictly increasing")
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is empty or not finite")

    # bounds
    step  = float(np.median(steps))
    slack = EDGE_SLACK_STEPS * step
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is not inside the data "
                           f"[{t[0]:g}, {t[-1]:g}] s")

    # grid
    inside = steps[(t[:-1] >= t0 - slack) & (t[1:] <= t1 + slack)]
    if inside.size:
        step = float(np.median(inside))
    count = int(round((t1 - t0) / step))
    if count < 2:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is shorter than two time steps")
    grid = t0 + (t1 - t0) * np.arange(count) / count

    # Interpolate even when the data is already uniform. On linearized data the
    # grid falls on the samples, and this only absorbs rounding in the printed time.
    return grid, np.interp(grid, t, x)


def window_mean(t, x, t0, t1):
    """Mean of x over [t0, t1)."""
    grid, samples = window(t, x, t0, t1)
    return float(np.mean(samples))


def drift(t, x, t0, t1):
    """Mean of x over the last tenth of the window less that over the first tenth."""
    grid, samples = window(t, x, t0, t1)
    tenth = grid.size // 10
    if tenth < 1:
        raise MeasureError("window holds fewer than 10 samples for a drift figure")
    return float(np.mean(samples[-tenth:]) - np.mean(samples[:tenth]))


def peak_to_peak(t, x, t0, t1):
    """Largest less smallest sample of x over [t0, t1)."""
    grid, samples = window(t, x, t0, t1)
    return float(np.max(samples) - np.min(samples))


# ---- tones -------------------------------------------------------------------

def phasor(t, x, f, t0, t1, taper=False):
    """Complex peak amplitude A of x = Re(A exp(j 2 pi f t)) over [t0, t1).
    With taper, the samples are weighted by a periodic Hann window, so that a
    slowly changing amplitude reads as its value at the centre of the window."""
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"tone frequency {f!r} Hz must be finite and positive")
    grid, samples = window(t, x, t0, t1)

    # whole cycles only
    cycles = f * (t1 - t0)
    whole  = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_CYCLE_TOLERANCE * cycles:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds {cycles:.6f} cycles of "
                           f"{f:g} Hz, not a whole number")
    if cycles >= grid.size / 2:
        raise MeasureError(f"tone {f:g} Hz is not below half the sample rate "
                           f"{grid.size / (t1 - t0):g} Hz")

    # single-bin DFT
    weights = np.ones(grid.size)
    if taper:
        weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(grid.size) / grid.size)
    return complex(2 / np.sum(weights) * np.sum(weights * samples * np.exp(-2j * np.pi * f * grid)))


def line_spectrum(t, x, t0, t1):
    """Frequencies and peak amplitudes of the rectangular-window DFT of x over
    [t0, t1). A tone with whole cycles in the window lands on one bin."""
    grid, samples = window(t, x, t0, t1)
    if grid.size < 4:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds too few samples for a spectrum")
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / grid.size
    spectrum[0] /= 2
    if grid.size % 2 == 0:
        spectrum[-1] /= 2
    return np.arange(spectrum.size) / (t1 - t0), spectrum


def amplitude(t, x, f, t0, t1):
    """Peak amplitude of the tone at f over [t0, t1)."""
    return abs(phasor(t, x, f, t0, t1))


def phase_lag_deg(ref, other):
    """Degrees by which phasor other lags phasor ref, in (-180, 180]."""
    try:
        ref, other = complex(ref), complex(other)
    except (TypeError, ValueError):
        raise MeasureError(f"phasors {ref!r} and {other!r} are not numbers") from None
    for value in (ref, other):
        if not cmath.isfinite(value):
            raise MeasureError(f"phasor {value!r} has no defined phase")

    # each phasor read against the larger of the two
    larger, smaller = max(abs(ref), abs(other)), min(abs(ref), abs(other))
    if larger == 0 or smaller < NO_SIGNAL_FLOOR * larger:
        weak = ref if abs(ref) == smaller else other
        raise MeasureError(f"phasor {weak!r} has no defined phase")
    lag = math.degrees(cmath.phase(ref * other.conjugate()))
    if lag <= -180:
        lag += 360
    return lag


# ---- switch gates ------------------------------------------------------------

def crossings(t, x, level, t0, t1):
    """Times in [t0, t1) where x crosses level, rising and falling, each found by
    linear interpolation between the samples either side."""
    if not math.isfinite(level):
        raise MeasureError(f"crossing level {level!r} V is not finite")
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    window(t, x, t0, t1)
    above = x > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - x[edges]) / (x[edges + 1] - x[edges])
    times = t[edges] + share * (t[edges + 1] - t[edges])
    inside = (times >= t0) & (times < t1)
    rising = above[edges + 1]
    return times[inside & rising], times[inside & ~rising]


def switching_coefficient(t, x, level, f, t0, t1, harmonic=1):
    """Duty and Fourier coefficient c_n = <s(t) exp(-j 2 pi n f t)> of the 0/1
    waveform s that is 1 while x is above level, over whole periods. c_0 is
    the duty itself."""
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"switching frequency {f!r} Hz must be finite and positive")
    if isinstance(harmonic, bool) or not isinstance(harmonic, (int, np.integer)) or harmonic < 0:
        raise MeasureError(f"harmonic {harmonic!r} must be a whole number, 0 or more")
    periods = f * (t1 - t0)
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_CYCLE_TOLERANCE * periods:
        raise MeasureError(f"window [{t0:g}, {t1:g}] s holds {periods:.6f} periods of "
                           f"{f:g} Hz, not a whole number")
    rising, falling = crossings(t, x, level, t0, t1)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError(f"the waveform never crosses {level:g} V both ways in the window")

    # on intervals, opened at t0 or closed at t1 where the window cuts one
    starts = list(rising)
    stops  = list(falling)
    if falling[0] < rising[0]:
        starts.insert(0, t0)
    if rising[-1] > falling[-1]:
        stops.append(t1)
    if len(starts) != len(stops):
        raise MeasureError("rising and falling crossings do not alternate")
    starts, stops = np.array(starts), np.array(stops)
    if np.any(stops <= starts):
        raise MeasureError("rising and falling crossings do not alternate")

    duty = float(np.sum(stops - starts) / (t1 - t0))
    if harmonic == 0:
        return duty, complex(duty)
    omega = 2 * np.pi * f * harmonic
    coefficient = np.sum(np.exp(-1j * omega * starts) - np.exp(-1j * omega * stops)) / (1j * omega * (t1 - t0))
    return duty, complex(coefficient)


def switching_fundamental(t, x, level, f, t0, t1):
    """Duty and first Fourier coefficient c1 of the switching waveform, as
    switching_coefficient gives them for the first harmonic."""
    return switching_coefficient(t, x, level, f, t0, t1, harmonic=1)


def edge_times(t, x, low, high, t0, t1):
    """Rise times from low to high and fall times from high to low of every
    whole edge of x in [t0, t1). An edge cut by the window is left out, and any
    crossing out of turn (a runt, ringing through a level) is refused."""
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise MeasureError(f"edge levels {low!r} and {high!r} V must be finite with low under high")
    events = []
    for level, name in ((low, "low"), (high, "high")):
        rising, falling = crossings(t, x, level, t0, t1)
        events += [(time, name, "rise") for time in rising]
        events += [(time, name, "fall") for time in falling]
    events.sort()

    # a clean waveform crosses low, high, high, low, low, ...
    order = [("low", "rise"), ("high", "rise"), ("high", "fall"), ("low", "fall")]
    while events and events[0][1:] not in (order[0], order[2]):
        events.pop(0)
    if not events:
        raise MeasureError(f"the waveform never passes {low:g} and {high:g} V in the window")
    position = order.index(events[0][1:])
    rises, falls = [], []
    for index, (time, level, direction) in enumerate(events):
        expected = order[(position + index) % 4]
        if (level, direction) != expected:
            raise MeasureError(f"{level} {direction} crossing at {time:g} s where a "
                               f"{expected[0]} {expected[1]} crossing was due")
        if index and (level, direction) == order[1]:
            rises.append(time - events[index - 1][0])
        if index and (level, direction) == order[3]:
            falls.append(time - events[index - 1][0])
    if not rises or not falls:
        raise MeasureError("the window holds no whole rising or no whole falling edge")
    return np.array(rises), np.array(falls)


# ---- settling ----------------------------------------------------------------

def sliding_amplitude(t, x, f, width, step, t0, t1):
    """Peak amplitude of the tone at f in Hann-tapered windows of the given
    width whose starts advance by step from t0 until a window would pass t1.
    Returns the window centres and the amplitudes."""
    starts = _window_starts(width, step, t0, t1)
    amplitudes = [abs(phasor(t, x, f, start, start + width, taper=True)) for start in starts]
    return starts + width / 2, np.array(amplitudes)


def sliding_mean(t, x, width, step, t0, t1):
    """Mean of x in the same windows as sliding_amplitude."""
    starts = _window_starts(width, step, t0, t1)
    means = [window_mean(t, x, start, start + width) for start in starts]
    return starts + width / 2, np.array(means)


def settle_time(times, values, final, tolerance, latest):
    """First time after which every value lies within tolerance of final.
    Values still outside after latest mean the signal never settled."""
    times  = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("settling needs times and values of equal length >= 2")
    if not (np.all(np.isfinite(values)) and math.isfinite(final)):
        raise MeasureError("settling values hold a non-finite value")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"settling tolerance {tolerance!r} must be finite and positive")

    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size or times[outside[-1] + 1] > latest:
        last = outside[-1]
        raise MeasureError(f"never settles: {values[last] - final:+.3g} from the final value "
                           f"at {times[last]:g} s, later than {latest:g} s")
    return float(times[outside[-1] + 1])


# ---- levels and ratios -------------------------------------------------------

def db(x):
    """20 log10(x) of a positive real magnitude."""
    value = _positive(x, "db of")
    return 20 * math.log10(value)


def level_db(value, reference, what="signal"):
    """20 log10 |value| / |reference|, refused as no signal where |value| lies
    under NO_SIGNAL_FLOOR of |reference|. The reference must be a finite,
    non-zero magnitude of its own, which each caller checks against its source."""
    try:
        value, reference = complex(value), complex(reference)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {value!r} or its reference {reference!r} is not a number") from None
    if not (cmath.isfinite(value) and cmath.isfinite(reference)):
        raise MeasureError(f"{what} {value!r} or its reference {reference!r} is not finite")
    if not abs(reference) > 0:
        raise MeasureError(f"no signal: the reference of {what} is zero")
    ratio = abs(value) / abs(reference)
    if not ratio >= NO_SIGNAL_FLOOR:
        raise MeasureError(f"no signal: {what} {abs(value):.3g} is under {NO_SIGNAL_FLOOR:g} "
                           f"of its reference {abs(reference):.3g}")
    return 20 * math.log10(ratio)


def gain_db(out, inp):
    """Voltage gain |out| / |inp| in dB."""
    return level_db(out, inp, "output")


def image_rejection_db(out_wanted, in_wanted, out_image, in_image):
    """Wanted gain over image gain in dB, each normalised to its own input."""
    return gain_db(out_wanted, in_wanted) - gain_db(out_image, in_image)


def available_power_dbm(v_peak_emf, r_source):
    """Available power v^2 / (8 r) of a source of peak EMF v and resistance r."""
    v_peak_emf = _positive(v_peak_emf, "source EMF")
    r_source   = _positive(r_source, "source resistance")
    watts = v_peak_emf ** 2 / (8 * r_source)
    return 10 * math.log10(watts / 1e-3)


def iip3_dbm(p_in_dbm, fund_low, fund_high, im3_low, im3_high):
    """Worse side of the two-tone input intercept from output amplitudes."""
    if not math.isfinite(p_in_dbm):
        raise MeasureError(f"input power {p_in_dbm!r} dBm is not finite")

    # IM3 at 2 f1 - f2 pairs with f1, IM3 at 2 f2 - f1 with f2
    low_side  = p_in_dbm - level_db(im3_low, fund_low, "IM3 product") / 2
    high_side = p_in_dbm - level_db(im3_high, fund_high, "IM3 product") / 2
    return min(low_side, high_side)


# ---- polyphase sequences -----------------------------------------------------

def passing_sequence(i_phasor, q_phasor):
    """Part of an I/Q phasor pair in the sequence with Q lagging I by 90 degrees,
    as an I phasor: (I + jQ) / 2. The other sequence is (I - jQ) / 2."""
    i_phasor, q_phasor = _phasor_pair(i_phasor, q_phasor)
    return (i_phasor + 1j * q_phasor) / 2


def rejected_sequence(i_phasor, q_phasor):
    """Part of an I/Q phasor pair in the sequence with Q leading I by 90 degrees,
    as an I phasor: (I - jQ) / 2."""
    i_phasor, q_phasor = _phasor_pair(i_phasor, q_phasor)
    return (i_phasor - 1j * q_phasor) / 2


def image_sequence_dbc(wanted_iq, wanted_in, image_iq, image_in):
    """Image in the passing sequence over the wanted in the passing sequence, in
    dB, each normalised to its own input tone. wanted_iq and image_iq are
    (I, Q) phasor pairs."""
    wanted = passing_sequence(*wanted_iq)
    image  = passing_sequence(*image_iq)
    return gain_db(image, image_in) - gain_db(wanted, wanted_in)


# ---- intercept shares --------------------------------------------------------

def iip3_inverse_mw(iip3_dbm_value):
    """1 / P of an intercept in dBm, in 1/mW."""
    if not math.isfinite(iip3_dbm_value):
        raise MeasureError(f"intercept {iip3_dbm_value!r} dBm is not finite")
    return 10 ** (-iip3_dbm_value / 10)


def iip3_shares(cumulative_dbm):
    """Each block's share of the intercept, in 1/mW, from the intercepts of the
    chain up to the end of each block in signal order. Shares add as 1/P with the
    third-order products in phase, so each is the rise of 1/P over its block, and
    a block whose products cancel part of the ones before it has a negative share."""
    try:
        values = [float(value) for value in cumulative_dbm]
    except (TypeError, ValueError):
        raise MeasureError(f"intercepts {cumulative_dbm!r} are not numbers") from None
    if not values:
        raise MeasureError("intercept shares need at least one block")
    inverse = [iip3_inverse_mw(value) for value in values]
    return [inverse[0]] + [after - before for before, after in zip(inverse, inverse[1:])]


def share_dbm(inverse_mw):
    """Intercept in dBm of a positive share given in 1/mW."""
    return -10 * math.log10(_positive(inverse_mw, "intercept share"))


# ---- noise -------------------------------------------------------------------

def input_referred_noise(onoise_per_state, gain):
    """RMS over the static states of the output noise density, over the gain."""
    try:
        densities = np.asarray(onoise_per_state, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"noise densities {onoise_per_state!r} are not numbers") from None
    if densities.ndim != 1 or densities.size == 0:
        raise MeasureError("noise needs a list of one density per state")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasureError(f"noise densities {densities.tolist()} must be finite and >= 0")
    gain = _positive(gain, "gain")
    if gain < NO_SIGNAL_FLOOR:
        raise MeasureError(f"no signal: gain {gain:.3g} is under {NO_SIGNAL_FLOOR:g}")
    return float(np.sqrt(np.mean(densities ** 2))) / gain


# ---- step response -----------------------------------------------------------

def step_overshoot(t, x, t_step, baseline_s, final_s, min_change):
    """Overshoot of a step response as a share of its final change, and that
    change. The level before t_step is the mean over baseline_s, the final level
    the mean over the last final_s. A change under min_change, or a final
    window that still drifts by more than a tenth of the change, is refused.
    window() checks the shapes and values of t and x."""
    min_change = _positive(min_change, "smallest step change")
    before = window_mean(t, x, t_step - baseline_s, t_step)
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    final  = window_mean(t, x, t[-1] - final_s, t[-1])
    change = final - before
    if not abs(change) >= min_change:
        raise MeasureError(f"the step moved the level by {change:.3g}, under the floor of {min_change:.3g}")
    if abs(drift(t, x, t[-1] - final_s, t[-1])) > 0.1 * abs(change):
        raise MeasureError(f"the level still drifts over the last {final_s:g} s")

    after = x[t >= t_step]
    peak  = float(np.max((after - before) / change))
    return max(peak - 1.0, 0.0), change


# ---- checks ------------------------------------------------------------------

def _window_starts(width, step, t0, t1):
    if not (math.isfinite(width) and math.isfinite(step) and width > 0 and step > 0):
        raise MeasureError(f"window width {width!r} s and step {step!r} s must be finite and positive")
    count = int(math.floor((t1 - t0 - width) / step + 1e-9)) + 1
    if count < 2:
        raise MeasureError(f"[{t0:g}, {t1:g}] s holds fewer than two windows of {width:g} s")
    return t0 + step * np.arange(count)


def _phasor_pair(i_phasor, q_phasor):
    try:
        i_phasor, q_phasor = complex(i_phasor), complex(q_phasor)
    except (TypeError, ValueError):
        raise MeasureError(f"phasors {i_phasor!r} and {q_phasor!r} are not numbers") from None
    if not (cmath.isfinite(i_phasor) and cmath.isfinite(q_phasor)):
        raise MeasureError(f"phasors {i_phasor!r} and {q_phasor!r} must be finite")
    return i_phasor, q_phasor


def _positive(value, what):
    if np.iscomplexobj(value):
        raise MeasureError(f"{what} {value!r} must be real")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what} {value!r} must be finite and positive")
    return value
