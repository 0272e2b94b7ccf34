import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise MeasureError(f"{path.name} holds {max(len(lines) - 1, 0)} rows")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path.name} does not start with a time column and named vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: a field is no number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Times where values pass level going up (rise) or down (fall), by linear interpolation."""
    before, after = values[:-1] - level, values[1:] - level
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise ValueError(direction)
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing(time, values, level, direction, start, stop, last=False):
    found = [moment for moment in crossings(time, values, level, direction) if start <= moment <= stop]
    if not found:
        raise MeasureError(f"no {direction} through {level:.3g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[-1] if last else found[0]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the run")
    return float(np.interp(moment, time, values))


def transition(time, values, vdd, direction, start, stop):
    """(50% time, 20 to 80% slew) of the first edge of this direction in the window.

    The edge must finish inside the window and the node must end within 10% of VDD of its new rail, so a
    window too short for the point is a failure, never a short figure.
    """
    middle = crossing(time, values, 0.5 * vdd, direction, start, stop)
    if direction == "rise":
        low = crossing(time, values, 0.2 * vdd, "rise", start, middle, last=True)
        high = crossing(time, values, 0.8 * vdd, "rise", middle, stop)
        slew = high - low
        settled = value_at(time, values, stop) >= 0.9 * vdd
    else:
        high = crossing(time, values, 0.8 * vdd, "fall", start, middle, last=True)
        low = crossing(time, values, 0.2 * vdd, "fall", middle, stop)
        slew = low - high
        settled = value_at(time, values, stop) <= 0.1 * vdd
    if not settled:
        raise MeasureError(f"the {direction} at {middle * 1e9:.3f} ns has not settled by {stop * 1e9:.3f} ns")
    return middle, slew


def integral(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(moments, time, values)
    return float(np.trapezoid(samples, moments)) if hasattr(np, "trapezoid") else float(np.trapz(samples, moments))


def supply_energy(time, current, vdd, start, stop, tail=0.1):
    """Energy drawn from the supply in the window, less the leakage of the state it ends in.

    ngspice gives a supply source's current flowing into its positive node, so a delivering supply reads
    negative. The leakage is the mean current over the last tenth of the window.
    """
    drawn = -vdd * integral(time, current, start, stop)
    settle = stop - tail * (stop - start)
    leakage = -vdd * integral(time, current, settle, stop) / (stop - settle)
    return drawn - leakage * (stop - start)


def finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a number")
    return float(value)
