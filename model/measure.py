"""Load-step figures of the model bench"""

import re
from pathlib import Path

import numpy as np

EDGE = 100e-9
BAND = 0.01
TARGET = 1.0
SETTLE = 0.5e-6
STILL = 2e-3


class MeasureError(Exception):
    pass


def figures(text, names):
    """The values printed as 'name = number' for each of names; a missing or unreadable one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise MeasureError(f"no figure {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise MeasureError(f"figure {name} reads {matches[-1]!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        found[name] = value
    return found


def read_raw(path):
    """The vectors of an ngspice binary rawfile, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary rawfile")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
        block = header.split("Variables:\n", 1)[1]
    except (TypeError, IndexError):
        raise MeasureError(f"{path} has no readable header") from None
    if "complex" in header.split("Flags:", 1)[-1].split("\n", 1)[0]:
        raise MeasureError(f"{path} holds complex data")
    names = [line.split()[1].lower() for line in block.strip().split("\n")[:count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) < 8 * count * points or points < 2:
        raise MeasureError(f"{path} is cut short: {len(body)} bytes for {count} x {points} values")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds non-finite values")
    if np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def worst(values):
    """The largest of values; an empty list or a value that is not a number raises."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"not a number among {values}")
    return float(array.max())


def error_pct(model, transistors):
    """Relative error of the model's figure against the transistors', in percent."""
    if not transistors > 0:
        raise MeasureError(f"transistor figure {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def _mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        return float(np.interp(0.5 * (start + stop), t, v))
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _first(t, flag, start, stop):
    """First time within [start, stop) at which flag holds, or None."""
    inside = np.nonzero(flag & (t >= start) & (t < stop))[0]
    return float(t[inside[0]]) if len(inside) else None


def _on_time(t, on, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        return 0.0
    return float(np.trapezoid(on[inside].astype(float), t[inside]))


def edges(t, vout, boost, starts, stop):
    """Figures of each load edge, as load_step takes them.

    Each edge starts at one of starts and its window runs to the next start (the last one to stop). The
    reference is the output's mean over the 0.5 us before the edge where it has settled there (at least
    0.5 us since the last edge ended, within 2 mV peak to peak and inside 1.000 V +-1 %); within a burst,
    where it has not, the edge keeps the last settled reference. Boost conduction (above 1 % of the
    record's peak and 1 uA) counts from the output's first entry into 1.000 V +-1 % once the edge has
    ended and the output has left the band; an edge whose output does not come back before the next edge
    has no late time (entered False).
    """
    t, vout, boost = (np.asarray(x, dtype=float) for x in (t, vout, boost))
    starts = np.asarray(starts, dtype=float)
    if len(t) != len(vout) or len(t) != len(boost) or len(t) < 2:
        raise MeasureError("time, output and boost differ in length")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(boost))):
        raise MeasureError("output or boost not finite")
    if len(starts) == 0 or np.any(np.diff(starts) <= EDGE) or starts[0] < t[0] or stop > t[-1] or starts[-1] >= stop:
        raise MeasureError("edges out of order or outside the run")
    threshold = max(0.01 * float(boost.max()), 1e-6)
    on = boost > threshold
    outside = np.abs(vout - TARGET) - BAND > 0
    ends = np.append(starts[1:], stop)
    result, reference = [], None
    for k, (start, end) in enumerate(zip(starts, ends)):
        quiet = start - (starts[k - 1] + EDGE if k else t[0])
        before = (t >= start - SETTLE) & (t <= start)
        if quiet >= SETTLE and np.ptp(vout[before]) <= STILL and np.all(np.abs(vout[before] - TARGET) <= BAND):
            reference = _mean(t, vout, start - SETTLE, start)
        if reference is None:
            raise MeasureError(f"the output has not settled before the first edge at {start * 1e6:.3f} us")
        window = (t >= start) & (t <= end)
        edge_end = start + EDGE
        left = _first(t, outside, start, end)
        begin = edge_end if left is None or left < edge_end else left
        if not outside[min(np.searchsorted(t, begin), len(t) - 1)]:
            entry = begin
        else:
            entry = _first(t, ~outside, begin, end)
        result.append({
            "start": start,
            "undershoot": reference - float(vout[window].min()),
            "overshoot": float(vout[window].max()) - reference,
            "entered": entry is not None,
            "late": _on_time(t, on, entry, end) if entry is not None else 0.0,
        })
    return result
