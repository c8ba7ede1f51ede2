# ------------------------------------------------------------------------------
# measure.py  waveform figures of the channel benches
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised when a figure cannot be measured; the run is then void."""


# ---------------------------------------------------------------- data files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (names, array of shape rows x columns). A complex vector takes two
    columns under one name, so names may repeat.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0].split()
    if any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise MeasureError(f"{path}: the first line holds numbers, not vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return names, data


def real_trace(path):
    """(scale, values) of a file holding one real vector."""
    names, data = read_table(path)
    if data.shape[1] != 2:
        raise MeasureError(f"{path}: expected a scale and one real vector, found {data.shape[1]} columns")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return scale, data[:, 1]


def named_traces(path, names):
    """(scale, [values of each name]) of a file holding exactly the real vectors named, in order."""
    found, data = read_table(path)
    if found[1:] != list(names):
        raise MeasureError(f"{path}: holds '{' '.join(found[1:])}', expected '{' '.join(names)}'")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return scale, [data[:, column] for column in range(1, data.shape[1])]


def complex_trace(path):
    """(frequency, complex response) of a file holding one complex AC vector."""
    names, data = read_table(path)
    if data.shape[1] != 3:
        raise MeasureError(f"{path}: expected a frequency and one complex vector, found {data.shape[1]} columns")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequency does not rise from above zero")
    return frequency, data[:, 1] + 1j * data[:, 2]


def log_values(path):
    """{name: [values in order]} of the 'name = number' lines of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                number = math.nan
            found.setdefault(match[1].lower(), []).append(number)
    return found


# ---------------------------------------------------------------- distortion

def thd_percent(time, value, frequency, harmonics=range(2, 10), least_periods=10):
    """THD of the last whole period, from a DFT of the harmonics named.

    The record must span at least least_periods periods, so that the
    operating point's step has died away before the window.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    period = 1.0 / frequency
    if time[-1] - time[0] < least_periods * period * (1 - 1e-9):
        raise MeasureError(f"the record spans {(time[-1] - time[0]) / period:.2f} periods, fewer than {least_periods}")
    points = 1024
    grid = time[-1] - period + period * np.arange(points) / points
    if grid[0] < time[0]:
        raise MeasureError("the window starts before the record")
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    phase = 2j * np.pi * np.arange(points) / points
    amplitude = {k: abs(2.0 / points * np.sum(samples * np.exp(-phase * k))) for k in [1, *harmonics]}
    if amplitude[1] <= 0:
        raise MeasureError("no fundamental in the record")
    return 100.0 * math.sqrt(sum(amplitude[k] ** 2 for k in harmonics)) / amplitude[1]


def crossing(levels, figures, target):
    """Level at which figures first reach target, interpolated in log-log; None if never."""
    pairs = sorted(zip(levels, figures))
    if len(pairs) < 2:
        raise MeasureError("a crossing needs two or more points")
    for (level0, figure0), (level1, figure1) in zip(pairs, pairs[1:]):
        if figure0 < target <= figure1:
            if figure0 <= 0:
                return level1
            share = math.log(target / figure0) / math.log(figure1 / figure0)
            return level0 * (level1 / level0) ** share
    if pairs[0][1] >= target:
        raise MeasureError(f"the smallest level already gives {pairs[0][1]:.3g}, over {target:g}")
    return None


# ---------------------------------------------------------------- eye

def prbs7(length=127, seed=0x7F):
    """Bits of the PRBS7 sequence x^7 + x^6 + 1, first bit first."""
    state, bits = seed & 0x7F, []
    if state == 0:
        raise MeasureError("a PRBS7 seed must not be zero")
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def eye_opening(time, value, bits, unit, start, skip, delays=None):
    """Lowest one minus highest zero, at the best sampling delay.

    Bit k of bits starts at start + k * unit. Bits before index skip are the
    settling pattern and are not judged. Each delay is tried as the instant,
    after a bit's start, at which that bit is read; the best is returned with it.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    bits = list(bits)
    if skip >= len(bits) or not set(bits[skip:]) >= {0, 1}:
        raise MeasureError("the judged bits need both ones and zeros")
    if delays is None:
        delays = unit * np.arange(0, 300) / 100.0
    judged = np.arange(skip, len(bits))
    ones, zeros = judged[np.array(bits)[judged] == 1], judged[np.array(bits)[judged] == 0]
    best = (-math.inf, None)
    for delay in delays:
        instants = start + judged * unit + delay
        if instants[-1] > time[-1] or instants[0] < time[0]:
            continue
        level = dict(zip(judged, np.interp(instants, time, value)))
        opening = min(level[k] for k in ones) - max(level[k] for k in zeros)
        if opening > best[0]:
            best = (opening, delay)
    if best[1] is None:
        raise MeasureError("no sampling delay falls inside the record")
    return best


# ---------------------------------------------------------------- DC loop

def loop_figures(frequency, response, midband=10e6):
    """Low -3 dB point and phase margin of the DC cancellation loop.

    response is the closed-loop transimpedance. The loop gain is
    L = H(midband) / H(f) - 1, and the margin is 180 deg plus its phase
    where its magnitude falls through 1.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if not frequency[0] < midband < frequency[-1]:
        raise MeasureError(f"the sweep does not span {midband:g} Hz")
    log_f = np.log10(frequency)
    reference = np.interp(math.log10(midband), log_f, response.real) + 1j * np.interp(math.log10(midband), log_f, response.imag)
    magnitude = np.abs(response)
    below = np.nonzero((frequency < midband) & (magnitude < abs(reference) / math.sqrt(2)))[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB below its midband value")
    last = below[-1]
    if last + 1 >= len(frequency):
        raise MeasureError("the low -3 dB point lies above the midband")
    target = abs(reference) / math.sqrt(2)
    share = (target - magnitude[last]) / (magnitude[last + 1] - magnitude[last])
    low_corner = 10 ** (log_f[last] + share * (log_f[last + 1] - log_f[last]))

    gain = reference / response - 1
    size = np.abs(gain)
    falls = np.nonzero((size[:-1] >= 1) & (size[1:] < 1) & (frequency[1:] <= midband))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 1 below the midband")
    k = falls[-1]
    share = math.log(size[k]) / (math.log(size[k]) - math.log(size[k + 1]))
    phase = np.unwrap(np.angle(gain))
    at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    margin = 180.0 + math.degrees(at_unity)
    margin = (margin + 180.0) % 360.0 - 180.0
    return low_corner, margin


def window_mean(time, value, begin, end):
    """Time average of value from begin to end, both inside the record."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window {begin:.4g} s to {end:.4g} s is not inside the record")
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def settling(time, value, start, band, tail):
    """Settling of a step response whose input steps at start.

    The final value is the mean of the last tail seconds, all of which must lie
    within band of it. Returns the time after start at which the value last
    leaves the band around the final value, the signed deviation from the final
    value of largest size after start, and the final value.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < time[-1] - tail:
        raise MeasureError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s has no room for the step at {start:.4g} s and a {tail:.4g} s tail")
    final = window_mean(time, value, time[-1] - tail, time[-1])
    deviation = value - final
    if np.max(np.abs(deviation[time >= time[-1] - tail])) > band:
        raise MeasureError(f"the record ends before it settles: its last {tail:.4g} s stray more than {band:.4g} from their mean")
    after = np.nonzero(time > start)[0]
    peak = float(deviation[after[np.argmax(np.abs(deviation[after]))]])
    outside = after[np.abs(deviation[after]) > band]
    if len(outside) == 0:
        return 0.0, peak, final
    last = outside[-1]
    above, below = abs(deviation[last]), abs(deviation[last + 1])
    share = (above - band) / (above - below)
    return float(time[last] + share * (time[last + 1] - time[last]) - start), peak, final


# ---------------------------------------------------------------- operating point

RAIL_V = 0.15


def in_range(vctl, vdd, rail_v=RAIL_V):
    """True when every vctl value keeps rail_v from both supply rails."""
    vctl = np.asarray(vctl, float)
    return bool(np.all(vctl > rail_v) and np.all(vctl < vdd - rail_v))


def residual_fault(residual_mv, vctl, vdd, limit_mv=10.0, rail_v=RAIL_V):
    """Why the run must be void, or '' when the loop has settled.

    The loop has not settled when the differential output is off by more than
    limit_mv while the integrator output still has room on both sides.
    """
    for name, number in (("residual_mv", residual_mv), ("vctl", vctl), ("vdd", vdd)):
        if number is None or not math.isfinite(number):
            return f"{name} was not measured"
    if abs(residual_mv) > limit_mv and in_range(vctl, vdd, rail_v):
        return f"loop residual {residual_mv:.3g} mV exceeds {limit_mv:g} mV with the sink in range (vctl {vctl:.3f} V)"
    return ""
