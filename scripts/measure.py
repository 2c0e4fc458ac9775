"""Measurements on the project's own simulation records (numpy only).

Every function raises ValueError when its input cannot give a figure, so that a caller
never plots or quotes a number made from a broken record.
"""
import math
import pathlib
import re

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
PARAM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(.*)$")


def read_wrdata(path, columns):
    """Columns of a file written by ngspice's wrdata, as a dict name -> array.

    The file must have one scale, as written with `set wr_singlescale`. With
    `set wr_vecnames` its first line names every column and `columns` picks some of them
    by name (the scale is named too, for example "time" or "frequency"). Without that
    line `columns` must name every column in order, the scale first. A complex vector
    takes two columns, real and imaginary part, under the same name, and is returned as a
    complex array. The scale must be strictly increasing, and every field finite.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    columns = [name.lower() for name in columns]
    if not columns:
        raise ValueError(f"{path}: no column asked for")

    try:
        float(lines[0][0])
        header = None
    except ValueError:
        header = [name.lower() for name in lines[0]]
        lines = lines[1:]
    names = header if header is not None else columns
    if not lines:
        raise ValueError(f"{path}: no data under the header")

    width = len(names)
    rows = []
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")
    if len(data) > 1 and not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: scale {names[0]} is not increasing")

    # a name twice in a row is the real and imaginary part of one vector
    found = {}
    index = 0
    while index < width:
        name = names[index]
        if index + 1 < width and names[index + 1] == name:
            found[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            found.setdefault(name, data[:, index])
            index += 1
    missing = [name for name in columns if name not in found]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return {name: found[name] for name in columns}


def _paired(x, y, least, what, kind=None):
    """x as floats and y (as kind) after checking that both are finite, 1-D and of one
    length of at least least."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=kind)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise ValueError(f"{what} must be 1-D of the same length, at least {least}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError(f"NaN or inf in the {what}")
    return x, y


def _arrays(t, y):
    t, y = _paired(t, y, 2, "scale and values")
    if not np.all(np.diff(t) > 0):
        raise ValueError("scale is not increasing")
    return t, y


def crossing(t, y, level, edge="rise", after=None):
    """Time of the first crossing of level in the given direction, at or after `after`."""
    t, y = _arrays(t, y)
    if edge == "rise":
        hits = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    for index in hits:
        t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
        when = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        if after is None or when >= after:
            return float(when)
    raise ValueError(f"no {edge} crossing of {level}" + ("" if after is None else f" after {after}"))


def mean_between(t, y, t0, t1):
    """Time-weighted mean of y over t0..t1 (trapezoid, ends interpolated)."""
    t, y = _arrays(t, y)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0}..{t1} is not inside {t[0]}..{t[-1]}")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples in {t0}..{t1}")
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    area = np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2)
    return float(area / (t1 - t0))


def settling_time(t, y, final, band, start):
    """Time from `start` after which y stays within final +/- band to the end of the record.

    The figure is counted from `start`, and the moment of entry is interpolated at the
    last crossing of the band edge. It is 0 when y is inside the band from `start` on.
    """
    t, y = _arrays(t, y)
    if band <= 0:
        raise ValueError("band must be positive")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} is not inside the record")
    if abs(y[-1] - final) > band:
        raise ValueError("the last sample lies outside the band")

    later = t > start
    times = np.concatenate(([start], t[later]))
    values = np.concatenate(([np.interp(start, t, y)], y[later]))
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    edge = final + band if values[index] > final else final - band
    t0, t1, y0, y1 = times[index], times[index + 1], values[index], values[index + 1]
    return float(t0 + (edge - y0) * (t1 - t0) / (y1 - y0) - start)


def wake_up(t, y, start, stop, final_window, fraction=1e-3):
    """Wake-up time from `start` and final value of one wake cut from a longer record.

    The final value is the mean of y over final_window, and the wake-up time is the time
    after `start` from which y stays within fraction of the final value's size around it,
    up to `stop`. A wake still outside that band at `stop` is given the whole window,
    stop - start, and counts as not settled. Returns (time, final, settled).
    """
    t, y = _arrays(t, y)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"wake {start}..{stop} is not inside {t[0]}..{t[-1]}")
    if not start <= final_window[0] < final_window[1] <= stop:
        raise ValueError(f"final window {final_window} is not inside the wake {start}..{stop}")
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    final = mean_between(t, y, *final_window)
    band = fraction * abs(final)
    if band == 0:
        raise ValueError("the final value is zero, so it sets no band")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    if abs(values[-1] - final) > band:
        return stop - start, final, False
    return settling_time(times, values, final, band, start), final, True


def slew_rate(t, y, low=0.2, high=0.8):
    """Rate of the largest step between its low and high fractions, in units of y per unit of t.

    The step runs between the minimum and the maximum of the record, rising when the
    minimum comes first, and the fractions are of that swing (overshoot included). Its
    edge is timed from the last crossing of the low fraction before the first crossing of
    the high fraction. A falling step gives a negative rate.
    """
    t, y = _arrays(t, y)
    if not 0 < low < high < 1:
        raise ValueError("need 0 < low < high < 1")
    first, last = int(np.argmin(y)), int(np.argmax(y))
    bottom, top = float(y[first]), float(y[last])
    if top == bottom:
        raise ValueError("the record holds no step")
    rising = first < last
    if rising:
        segment_t, segment_y = t[first:last + 1], y[first:last + 1]
    else:
        segment_t, segment_y = t[last:first + 1], bottom + top - y[last:first + 1]
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)

    t_high = crossing(segment_t, segment_y, level_high, "rise")
    ups = np.nonzero((segment_y[:-1] < level_low) & (segment_y[1:] >= level_low))[0]
    index = ups[segment_t[ups] < t_high][-1]
    t0, t1, y0, y1 = segment_t[index], segment_t[index + 1], segment_y[index], segment_y[index + 1]
    t_low = t0 + (level_low - y0) * (t1 - t0) / (y1 - y0)
    rate = (level_high - level_low) / (t_high - t_low)
    return float(rate if rising else -rate)


def _log_interp(freq, values, f0):
    return float(np.interp(math.log10(f0), np.log10(freq), values))


def _down_crossing(freq, gain_db, level_db):
    """First frequency where the gain falls through level_db, interpolated in log frequency."""
    below = np.nonzero((gain_db[:-1] > level_db) & (gain_db[1:] <= level_db))[0]
    if len(below) == 0:
        return None
    index = below[0]
    x0, x1 = math.log10(freq[index]), math.log10(freq[index + 1])
    g0, g1 = gain_db[index], gain_db[index + 1]
    return 10 ** (x0 + (level_db - g0) * (x1 - x0) / (g1 - g0))


def _gain_phase(freq, h):
    freq, h = _paired(freq, h, 2, "frequency and response", complex)
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequency grid must be positive and increasing")
    if np.any(h == 0):
        raise ValueError("zero in the response")
    return freq, 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))


def bandwidth(freq, h):
    """First frequency where the gain falls 3 dB below its value at the lowest frequency."""
    freq, gain_db, _ = _gain_phase(freq, h)
    f3db = _down_crossing(freq, gain_db, gain_db[0] - 10 * math.log10(2))
    if f3db is None:
        raise ValueError("the gain never falls 3 dB below its low-frequency value inside the grid")
    return float(f3db)


def closed_loop_fit(freq, gain, beta):
    """Unity-gain frequency and second pole of a two-pole amplifier whose loop, of
    feedback factor beta, gives the closed-loop response gain.

    The fit runs up to the -3 dB frequency, the band that sets the settling, on
    gain(0)/gain - 1 = s/(beta wu) + s^2/(beta wu p2). Where the band shows no second-order
    term the loop is first order, and the second pole is put a decade above its
    closed-loop bandwidth. Returns ugf_hz, p2_hz and f3db_hz.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not 0 < beta <= 1:
        raise ValueError(f"feedback factor {beta} outside (0, 1]")
    edge = bandwidth(freq, gain)
    band = freq <= edge
    if band.sum() < 5:
        raise ValueError("fewer than 5 points below the closed-loop -3 dB frequency")
    s = 2j * math.pi * freq[band]
    error = gain[0] / gain[band] - 1.0
    matrix = np.vstack([np.concatenate([s.real, s.imag]),
                        np.concatenate([(s * s).real, (s * s).imag])]).T
    target = np.concatenate([error.real, error.imag])
    first, second = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if second <= 0:
        first = np.linalg.lstsq(matrix[:, :1], target, rcond=None)[0][0]
        second = first * first / 10.0
    if first <= 0:
        raise ValueError("the closed-loop response gives no fit")
    return {"ugf_hz": float(1.0 / (2 * math.pi * first * beta)),
            "p2_hz": float(first / (2 * math.pi * second)), "f3db_hz": edge}


def ac_response(freq, h):
    """Bandwidth and stability figures of an open-loop response on an increasing grid."""
    f3db = bandwidth(freq, h)
    freq, gain_db, phase = _gain_phase(freq, h)
    dc_db = gain_db[0]
    unity = _down_crossing(freq, gain_db, 0.0)
    if unity is None:
        raise ValueError("the gain never falls through 1 inside the grid")

    margin = None
    under = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(under):
        index = under[0]
        x0, x1 = math.log10(freq[index]), math.log10(freq[index + 1])
        p0, p1 = phase[index], phase[index + 1]
        x = x0 + (-180 - p0) * (x1 - x0) / (p1 - p0)
        margin = -float(np.interp(x, [x0, x1], gain_db[index:index + 2]))
    return {"dc_gain": float(10 ** (dc_db / 20)),
            "f3db_hz": float(f3db),
            "unity_hz": float(unity),
            "phase_margin_deg": 180 + _log_interp(freq, phase, unity),
            "gain_margin_db": margin}


def gain_phase_at(freq, h, f0):
    """Gain in dB and unwrapped phase in degrees at f0, interpolated in log frequency."""
    freq, gain_db, phase = _gain_phase(freq, h)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0} Hz is outside the grid")
    return _log_interp(freq, gain_db, f0), _log_interp(freq, phase, f0)


def cmrr_db(h_diff, h_cm):
    """Common-mode rejection in dB, elementwise."""
    h_diff = np.abs(np.asarray(h_diff, dtype=complex))
    h_cm = np.abs(np.asarray(h_cm, dtype=complex))
    if np.any(h_cm == 0):
        raise ValueError("zero common-mode transfer")
    if not np.all(np.isfinite(h_diff)) or not np.all(np.isfinite(h_cm)):
        raise ValueError("NaN or inf in a transfer")
    return 20 * np.log10(h_diff / h_cm)


def integrated_noise(freq, density, f1, f2):
    """RMS over f1..f2 of a noise density in units per root hertz."""
    freq, density = _arrays(freq, density)
    if np.any(density < 0):
        raise ValueError("negative noise density")
    if not freq[0] <= f1 < f2 <= freq[-1]:
        raise ValueError(f"band {f1}..{f2} Hz is not inside the grid")
    power = density.astype(float) ** 2
    inside = (freq > f1) & (freq < f2)
    grid = np.concatenate(([f1], freq[inside], [f2]))
    values = np.concatenate(([np.interp(f1, freq, power)], power[inside], [np.interp(f2, freq, power)]))
    return float(math.sqrt(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2)))


def worst(values, sense):
    """(name, value) of the largest value for sense "max", of the smallest for "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense}")
    if not values:
        raise ValueError("no values")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise ValueError(f"{name} is not a number")
    pick = max if sense == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]


def line_fit(x, y):
    """Least-squares straight line through (x, y) and the deviations from it.

    Returns gain (slope), offset, deviation (y less the line, per point), worst (the
    deviation of largest size, with its sign), worst_at (its x) and span (the line's swing
    over the range of x, the full scale that a deviation is quoted against).
    """
    x, y = _paired(x, y, 3, "points", float)
    if np.ptp(x) == 0:
        raise ValueError("every point has the same x")
    gain, offset = np.polyfit(x, y, 1)
    deviation = y - (gain * x + offset)
    index = int(np.argmax(np.abs(deviation)))
    return {"gain": float(gain), "offset": float(offset), "deviation": deviation,
            "worst": float(deviation[index]), "worst_at": float(x[index]),
            "span": float(abs(gain) * np.ptp(x))}


def decibels(ratio):
    """20 log10 of the size of a voltage ratio."""
    if not math.isfinite(ratio) or ratio == 0:
        raise ValueError(f"no decibels for a ratio of {ratio}")
    return 20.0 * math.log10(abs(ratio))


def error_pct(value, target):
    """Relative error of value against a nonzero target in percent, negative where value
    falls short of the target in size (a low gain) whatever the target's sign."""
    if not math.isfinite(value) or not math.isfinite(target):
        raise ValueError("value and target must be finite")
    if target == 0:
        raise ValueError("a zero target gives no relative error")
    return 100.0 * (value / target - 1.0)


def spice_number(text):
    """A SPICE number with its scale suffix (36.45u, 1e-6, 2meg)."""
    match = NUMBER.match(text.strip().strip("'\"{}").lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def capacitor_groups(netlist_text, subckt, device="cap_cmim"):
    """Capacitors of one model inside a subcircuit, grouped by their two nets.

    Returns (first, second) -> list of (w, l) in metres, the nets in lower case as the
    netlist orders them, and a device with m=N listed N times. Extracted netlists
    renumber their devices, so instance names are not used.
    """
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    device = device.lower()
    inside = found = False
    groups = {}
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == subckt.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xc":
            continue
        words = [token for token in tokens[1:] if not PARAM.match(token)]
        params = {}
        for token in tokens[1:]:
            match = PARAM.match(token)
            if match:
                params[match.group(1).lower()] = match.group(2)
        if head[0] == "x":
            if len(words) < 3 or words[-1].lower() != device:
                continue
        elif len(words) < 3 or words[2].lower() != device:
            continue
        if "w" not in params or "l" not in params:
            raise ValueError(f"{tokens[0]} has no w or l")
        count = spice_number(params.get("m", "1"))
        if count < 1 or count != int(count):
            raise ValueError(f"{tokens[0]} has m={params['m']}")
        key = (words[0].lower(), words[1].lower())
        size = (spice_number(params["w"]), spice_number(params["l"]))
        groups.setdefault(key, []).extend([size] * int(count))

    if not found:
        raise ValueError(f"no subcircuit {subckt}")
    if not groups:
        raise ValueError(f"subcircuit {subckt} holds no {device}")
    return groups
