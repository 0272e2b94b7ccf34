import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def read_waves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} has no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    waves = {"time": time}
    for column, name in enumerate(names[1:], start=1):
        waves[name.lower()] = data[:, column]
    return waves


# POINT MEASUREMENTS

def _check_time(time, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} outside the run ({time[0]:.4g} to {time[-1]:.4g})")


def value_at(time, wave, at):
    _check_time(time, at)
    return float(np.interp(at, time, wave))


def crossing(time, wave, level, edge, after, before=None):
    """First time after `after` where wave crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    _check_time(time, after)
    if before is None:
        before = time[-1]
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if time[index - 1] > before:
            break
        low, high = wave[index - 1], wave[index]
        hit = (low < level <= high) if edge == "rise" else (low > level >= high)
        if hit:
            moment = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            if after <= moment <= before:
                return float(moment)
    raise MeasureError(f"no {edge} through {level:.4g} between {after:.4g} and {before:.4g}")


def window(time, wave, start, stop):
    """Samples of wave from start to stop, with both ends interpolated."""
    _check_time(time, start)
    _check_time(time, stop)
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g}")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, wave)
    return np.concatenate(([ends[0]], wave[inside], [ends[1]]))


def window_min(time, wave, start, stop):
    return float(window(time, wave, start, stop).min())


def window_max(time, wave, start, stop):
    return float(window(time, wave, start, stop).max())


def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop, trapezoidal between samples."""
    _check_time(time, start)
    _check_time(time, stop)
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g}")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = window(time, wave, start, stop)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)) / (stop - start))


def settle(time, wave, level, above, start, stop):
    """Time from start at which wave last enters its band (at or above level, or at or below it)."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = window(time, wave, start, stop)
    good = values >= level if above else values <= level
    if not good[-1]:
        raise MeasureError(f"not {'above' if above else 'below'} {level:.4g} by {stop:.4g}")
    outside = np.flatnonzero(~good)
    if not outside.size:
        return 0.0
    index = outside[-1]
    before, after = values[index], values[index + 1]
    moment = moments[index] + (level - before) / (after - before) * (moments[index + 1] - moments[index])
    return float(moment - start)


# SUMMARIES

def worst(records, key, greatest=True):
    """Record with the greatest (or least) value of key; every record must carry a number."""
    if not records:
        raise MeasureError(f"no records for {key}")
    for record in records:
        value = record.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise MeasureError(f"record {record.get('run', '?')} has no number for {key}")
    pick = max if greatest else min
    return pick(records, key=lambda record: record[key])


# SECOND MEASUREMENTS

def deck_measures(log, names, error=MeasureError):
    """Values printed by a deck's meas lines; each name must appear once, with a finite number."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise error(f"deck measurement {name} {'repeated' if found else 'missing'}")
        try:
            value = float(found[0])
        except ValueError:
            raise error(f"deck measurement {name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise error(f"deck measurement {name} reads {found[0]!r}")
        values[name] = value
    return values


def agree(what, figure, second, tolerance, error=MeasureError):
    relative, absolute = tolerance
    if not isinstance(figure, (int, float)):
        raise error(f"{what} has no value to set against deck meas {second:.6g}")
    if not abs(figure - second) <= max(absolute, relative * abs(second)):
        raise error(f"{what} {figure:.6g} disagrees with deck meas {second:.6g}")
    return {"figure": what, "runner": figure, "deck": second}


# RUN FOLDER

def write_spiceinit(folder, error=MeasureError):
    """The kit's .spiceinit in a run folder, with ngspice held to one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise error("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error("kit .spiceinit not found")
    (Path(folder) / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
