import math
import numbers
import os

import numpy as np


# INPUT CHECKS

def _vector(values, name, minimum=0):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _increasing(values, name, minimum=0):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(text, path, line_number):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: cannot read {text!r} as a number") from None


# WRDATA FILES

def read_wrdata(path, columns, repeated="error"):
    """Read an ngspice wrdata file and return (time, signal 1, signal 2, ...).

    columns is the number of signal vectors in the file, or their names
    when the file was written with wr_vecnames. Both the paired layout
    (time and value for every vector) and the wr_singlescale layout are read.
    With repeated="last", a time written twice (ngspice does so at the
    breakpoints of event-driven XSPICE models, and where a step is cut below
    the printed precision) keeps its later row; time that goes backwards is
    still an error.
    """
    if repeated not in ("error", "last"):
        raise ValueError(f"repeated must be 'error' or 'last', not {repeated!r}")
    if isinstance(columns, str):
        names = [columns]
    elif isinstance(columns, numbers.Integral):
        names = None
    else:
        names = list(columns)
    count = len(names) if names is not None else int(columns)
    if count < 1:
        raise ValueError("at least one signal column is needed")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")

    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = None
    first_fields = lines[0][1]
    try:
        float(first_fields[0])
    except ValueError:
        header = first_fields
        lines = lines[1:]
    if names is not None and header is None:
        raise ValueError(f"{path}: names given but the file has no vector names")

    paired = 2 * count
    single = count + 1
    width = len(header) if header is not None else len(lines[0][1]) if lines else 0
    if width == paired:
        layout = "paired"
    elif width == single:
        layout = "single"
    else:
        raise ValueError(f"{path}: {width} columns, expected {paired} or {single} for {count} signals")

    if header is not None:
        if layout == "paired":
            scale_names = header[0::2]
            found = header[1::2]
            if any(scale.lower() != scale_names[0].lower() for scale in scale_names):
                raise ValueError(f"{path}: scale columns differ in the header")
        else:
            found = header[1:]
            if any(name.lower() == header[0].lower() for name in found):
                raise ValueError(f"{path}: a scale column among the signals, wrong signal count")
        if names is not None and [n.lower() for n in found] != [n.lower() for n in names]:
            raise ValueError(f"{path}: vectors {found}, expected {names}")

    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        rows.append([_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")

    if layout == "paired":
        time = table[:, 0]
        for scale in table[:, 2::2].T:
            if not np.array_equal(scale, time):
                raise ValueError(f"{path}: the time columns of the signals differ")
        signals = [table[:, 2 * index + 1] for index in range(count)]
    else:
        time = table[:, 0]
        signals = [table[:, index + 1] for index in range(count)]
        # A paired file read with the wrong count shows its time column as a signal.
        if count > 1 and any(np.array_equal(signal, time) for signal in signals):
            raise ValueError(f"{path}: a signal equals the time column, wrong signal count")
    steps = np.diff(time)
    if np.any(steps < 0) or repeated == "error" and np.any(steps == 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    keep = np.r_[steps > 0, True]
    return (time[keep], *(signal[keep] for signal in signals))


# EDGES AND FREQUENCY

def crossings(t, v, level, edge):
    """Times where v crosses level in the given direction ("rise" or "fall")."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = _increasing(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    # A sample exactly at the level counts as above it, so touching the
    # level and turning back gives a matched rise and fall, not half a pair.
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level=0.0, start=None):
    """Mean frequency over the whole periods between rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# AMPLITUDE AND SETTLING

def cycle_amplitudes(t, v):
    """Half the peak-to-peak of v in each period between rising zero crossings, with each period's middle.
    Each extreme is refined by a parabola through its sample and the two beside it."""
    t = _increasing(t, "t", 3)
    v = _vector(v, "v", 3)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    edges = crossings(t, v, 0.0, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings, at least 2 needed")

    def extreme(index):
        if index == 0 or index == t.size - 1:
            return v[index]
        (t0, t1, t2), (v0, v1, v2) = t[index - 1:index + 2], v[index - 1:index + 2]
        first = (v1 - v0) / (t1 - t0)
        curvature = ((v2 - v1) / (t2 - t1) - first) / (t2 - t0)
        if curvature == 0:
            return v1
        vertex = 0.5 * (t0 + t1) - first / (2 * curvature)
        if not t0 <= vertex <= t2:
            return v1
        return v0 + first * (vertex - t0) + curvature * (vertex - t0) * (vertex - t1)

    middles, amplitudes = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = np.nonzero((t >= begin) & (t < end))[0]
        if inside.size < 3:
            raise ValueError(f"a period at {begin:.6g} s holds {inside.size} samples, at least 3 needed")
        high = extreme(inside[np.argmax(v[inside])])
        low = extreme(inside[np.argmin(v[inside])])
        middles.append(0.5 * (begin + end))
        amplitudes.append(0.5 * (high - low))
    return np.array(middles), np.array(amplitudes)


def settling_time(times, values, start, tolerance, final=None):
    """Time from start until values stay within tolerance (a share) of their final value, the mean of the
    last fifth of the values after start unless final is given. The last value must already be inside."""
    times = _increasing(times, "times", 2)
    values = _vector(values, "values", 2)
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    if not 0 < tolerance < 1:
        raise ValueError("tolerance must be a share between 0 and 1")
    after = times >= start
    if np.count_nonzero(after) < 5:
        raise ValueError("fewer than five values after the start")
    times, values = times[after], values[after]
    if final is None:
        final = float(np.mean(values[-max(1, values.size // 5):]))
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if outside.size and outside[-1] == values.size - 1:
        raise ValueError("the last value is still outside the tolerance")
    if not outside.size:
        return 0.0
    return float(times[outside[-1] + 1] - start)


def window_frequency(t, v, begin, end):
    """Mean frequency over the whole periods between rising zero crossings inside [begin, end]."""
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 6:
        raise ValueError(f"{edges.size} rising crossings from {begin:.6g} to {end:.6g} s, at least 6 needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# PHASE OFFSETS

def edge_offsets(ref_edges, div_edges):
    """Signed divider-minus-reference time for every reference edge (positive: divider late)."""
    ref = _increasing(ref_edges, "ref_edges", 2)
    div = _increasing(div_edges, "div_edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))

    offsets = np.empty(ref.size)
    used = set()
    for position, time in enumerate(ref):
        nearest = int(np.argmin(np.abs(div - time)))
        offset = div[nearest] - time
        if abs(offset) >= half:
            raise ValueError(f"reference edge {position} at {time:.6g} s has no divider edge within half a period")
        if nearest in used:
            raise ValueError(f"divider edge {nearest} pairs with two reference edges")
        used.add(nearest)
        offsets[position] = offset

    # Every divider edge inside the reference span must pair with one reference edge.
    inside = np.nonzero((div > ref[0] - half) & (div < ref[-1] + half))[0]
    unpaired = [int(index) for index in inside if int(index) not in used]
    if unpaired:
        raise ValueError(f"divider edge {unpaired[0]} at {div[unpaired[0]]:.6g} s has no reference edge")
    return offsets


def first_zero_crossing(offsets):
    """Index of the first offset whose sign is the opposite of the first one, or None."""
    offsets = _vector(offsets, "offsets", 1)
    sign = np.sign(offsets[0])
    if sign == 0:
        raise ValueError("the first offset is zero and has no sign")
    opposite = np.nonzero(np.sign(offsets) == -sign)[0]
    return int(opposite[0]) if opposite.size else None


def wander(offsets):
    """Peak-to-peak of the offsets."""
    offsets = _vector(offsets, "offsets", 1)
    return float(offsets.max() - offsets.min())


def correction_rate(offsets):
    """Least-squares slope of the offsets (in seconds) in ps per reference cycle."""
    offsets = _vector(offsets, "offsets", 2)
    cycles = np.arange(offsets.size, dtype=float)
    slope = np.polyfit(cycles, offsets, 1)[0]
    return float(slope * 1e12)


# DIVIDERS

def divider_count(in_edges, out_edges):
    """Input rising edges in each interval [out[k], out[k+1]) between output rising edges."""
    inputs = _increasing(in_edges, "in_edges", 1)
    outputs = _increasing(out_edges, "out_edges", 2)
    positions = np.searchsorted(inputs, outputs, side="left")
    return [int(count) for count in np.diff(positions)]


# JITTER

def jitter_from_phase_noise(offsets, dbc_per_hz, carrier, low, high):
    """RMS jitter in seconds from a single-sided phase-noise profile L(f) in dBc/Hz, integrated from low to high
    offset. Between points the profile is taken as a power law (a straight line in dB against log offset), so a
    flat stretch and a 1/f squared slope are integrated exactly."""
    offsets = _increasing(offsets, "offsets", 2)
    levels = _vector(dbc_per_hz, "dbc_per_hz", 2)
    if levels.size != offsets.size:
        raise ValueError("offsets and dbc_per_hz differ in length")
    if offsets[0] <= 0:
        raise ValueError("offsets must be positive")
    for name, value in (("carrier", carrier), ("low", low), ("high", high)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number")
    if not low < high:
        raise ValueError("low must be below high")
    if low < offsets[0] * (1 - 1e-12) or high > offsets[-1] * (1 + 1e-12):
        raise ValueError(f"the profile spans {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")

    # The phase spectrum S(f) = 2 L(f) rad^2/Hz is a power law f^slope on each segment.
    log_f = np.log(offsets)
    log_s = np.log(2.0) + levels / 10 * np.log(10)
    edges = np.unique(np.clip(np.r_[low, offsets[(offsets > low) & (offsets < high)], high], low, high))
    log_edges = np.log(edges)
    log_values = np.interp(log_edges, log_f, log_s)
    variance = 0.0
    for index in range(edges.size - 1):
        f0, f1 = edges[index], edges[index + 1]
        s0 = math.exp(log_values[index])
        slope = (log_values[index + 1] - log_values[index]) / (log_edges[index + 1] - log_edges[index])
        if abs(slope + 1) < 1e-9:
            variance += s0 * f0 * math.log(f1 / f0)
        else:
            variance += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def time_error_spectrum(errors, rate):
    """One-sided spectrum (s^2/Hz) of a time-error sequence sampled once a reference cycle at rate (Hz), after
    removing its mean and linear trend, with a Hann window. Returns (frequency, density) without the DC bin."""
    errors = _vector(errors, "errors", 16)
    if not (isinstance(rate, numbers.Real) and math.isfinite(rate) and rate > 0):
        raise ValueError("rate must be a positive finite number")
    index = np.arange(errors.size, dtype=float)
    detrended = errors - np.polyval(np.polyfit(index, errors, 1), index)
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft(detrended * window)
    density = np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    density[1:] *= 2
    if errors.size % 2 == 0:
        density[-1] /= 2
    frequency = np.fft.rfftfreq(errors.size, 1 / rate)
    return frequency[1:], density[1:]


def jitter_from_time_error(errors, rate, low=10e3, high=40e6):
    """RMS jitter in seconds between low and high from a time-error sequence (divider edge minus reference edge,
    one a reference cycle, at rate). The record must be long enough to resolve low and fast enough to reach high."""
    errors = _vector(errors, "errors", 16)
    if not (isinstance(rate, numbers.Real) and math.isfinite(rate) and rate > 0):
        raise ValueError("rate must be a positive finite number")
    if not 0 < low < high:
        raise ValueError("the band needs 0 < low < high")
    if high > rate / 2:
        raise ValueError(f"the band's top {high:.4g} Hz is above the Nyquist frequency {rate / 2:.4g} Hz")
    if errors.size / rate < 1 / low:
        raise ValueError(f"a record of {errors.size / rate:.4g} s cannot resolve {low:.4g} Hz")
    frequency, density = time_error_spectrum(errors, rate)
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(density[inside])) * rate / errors.size)


# MODEL RUNS

def lock_time(t, flag, start, limit):
    """Time from start to the first rise of a lock flag (booleans at the times t), within limit seconds. A flag
    already high at start, or one that never rises in time, is an error."""
    t = _increasing(t, "t", 2)
    flag = np.asarray(flag)
    if flag.shape != t.shape or flag.dtype != bool:
        raise ValueError("flag must be booleans, one for each time")
    after = np.nonzero(t >= start)[0]
    if after.size == 0:
        raise ValueError(f"the run ends before {start:.4g} s")
    if flag[after[0]]:
        raise ValueError(f"the lock flag is already high at {start:.4g} s")
    rises = after[1:][flag[after[1:]] & ~flag[after[1:] - 1]]
    if rises.size == 0 or t[rises[0]] - start > limit:
        raise ValueError(f"no lock within {limit * 1e6:.3g} us of {start:.4g} s")
    return float(t[rises[0]] - start)


def sample_at(t, values, times):
    """Values at the given times, read on straight lines between time points. Every time must fall inside the run."""
    t = _increasing(t, "t", 2)
    values = _vector(values, "values", 2)
    times = _vector(times, "times", 1)
    if values.size != t.size:
        raise ValueError("t and values differ in length")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time falls outside the run")
    return np.interp(times, t, values)


def phase_transfer(source, output, rate, segment):
    """Transfer from a phase (time error) sequence to another, sampled together at rate: the cross spectrum over
    the source's own spectrum, averaged over Hann segments of segment samples that overlap by half, without the
    DC bin. Returns the frequencies and the complex transfer."""
    source = _vector(source, "source", 16)
    output = _vector(output, "output", 16)
    if source.size != output.size:
        raise ValueError("source and output differ in length")
    if not (isinstance(rate, numbers.Real) and math.isfinite(rate) and rate > 0):
        raise ValueError("rate must be a positive finite number")
    if int(segment) != segment or segment < 16 or 2 * segment > source.size:
        raise ValueError(f"a segment of {segment} needs a record of at least two segments, not {source.size}")
    segment = int(segment)
    window = np.hanning(segment)
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    power = np.zeros(segment // 2 + 1)
    for begin in range(0, source.size - segment + 1, segment // 2):
        a = source[begin:begin + segment]
        b = output[begin:begin + segment]
        spectrum_a = np.fft.rfft((a - a.mean()) * window)
        spectrum_b = np.fft.rfft((b - b.mean()) * window)
        cross += np.conj(spectrum_a) * spectrum_b
        power += np.abs(spectrum_a) ** 2
    if np.any(power[1:] <= 0):
        raise ValueError("the source has no power in some band")
    frequency = np.fft.rfftfreq(segment, 1 / rate)
    return frequency[1:], cross[1:] / power[1:]


def bandwidth_3db(frequency, transfer):
    """Highest frequency at which a transfer's magnitude is above -3 dB, interpolated in dB between the last point
    above and the next. The transfer must start above -3 dB and end below it."""
    frequency = _increasing(frequency, "frequency", 2)
    magnitude = np.abs(np.asarray(transfer))
    if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("the transfer needs one finite value for each frequency")
    level = 20 * np.log10(np.maximum(magnitude, 1e-30))
    above = np.nonzero(level > -3.0)[0]
    if above.size == 0 or above[0] != 0:
        raise ValueError("the transfer is not above -3 dB at its lowest frequency")
    last = above[-1]
    if last == frequency.size - 1:
        raise ValueError("the transfer is still above -3 dB at its highest frequency")
    share = (level[last] + 3.0) / (level[last] - level[last + 1])
    return float(frequency[last] + share * (frequency[last + 1] - frequency[last]))
