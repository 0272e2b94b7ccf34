import bisect
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

RAMP = 50e-12
NS = 1e-9

# Lines of an ngspice log that void a run. A failed measure is left to the caller.
FATAL = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|no such vector|unable to open|could not find|too (few|many) parameters|"
                   r"unknown subckt|singular matrix|gmin stepping failed|source stepping failed", re.IGNORECASE)


class BenchError(Exception):
    pass


class NoCrossing(BenchError):
    pass


# SIGN-OFF ENVIRONMENT

@dataclass
class Point:
    folder: Path
    netlist: Path
    header: Path
    vdd: float
    label: str


def point_from_environment(environment=None):
    """The folder, netlist, model header and supply that signoff gives a command bench."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is no supply of this library")
    point = Point(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_NETLIST"]),
                  Path(environment["SIGNOFF_HEADER"]), vdd,
                  f"{environment.get('SIGNOFF_CORNER', '?')} at {vdd:g} V {environment.get('SIGNOFF_TEMP', '?')} C")
    for path in (point.netlist, point.header):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return point


# NETLIST

def logical_lines(text):
    """SPICE lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, cell):
    """(lines, index of .subckt, index of .ends, port names) of the one definition of this cell."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        if re.match(r"(?i)\s*\.ends\b", lines[stop]):
            return lines, start, stop, lines[start].split()[2:]
    raise BenchError(f"{cell} has no .ends")


@dataclass
class Device:
    line: int
    words: list

    @property
    def model(self):
        return self.words[5].lower()

    @property
    def gate(self):
        return self.words[2]

    @property
    def channel(self):
        return {self.words[1].lower(), self.words[3].lower()}


def transistors(lines, start, stop):
    found = []
    for index in range(start + 1, stop):
        words = lines[index].split()
        if words and words[0][0] in "XxMm" and len(words) >= 6 and re.fullmatch(r"(?i)sg13_lv_[np]mos", words[5]):
            found.append(Device(index, words))
    return found


def cut_feedback(text, cell, held):
    """The netlist with the feedback devices of cell switched off for good.

    held maps each feedback gate net to the node that its devices hold. Every device on such a gate must
    reach that node, and each gate drives at least one PMOS and one NMOS. The PMOS gates go to VDD and the
    NMOS gates to VSS, so every device and parasitic stays in place and only the feedback current is gone.
    """
    lines, start, stop, ports = subcircuit(text, cell)
    supplies = {port.upper(): port for port in ports if port.upper() in ("VDD", "VSS")}
    if set(supplies) != {"VDD", "VSS"}:
        raise BenchError(f"{cell} has no VDD and VSS ports")
    devices = transistors(lines, start, stop)
    for gate, node in held.items():
        chosen = [device for device in devices if device.gate.lower() == gate.lower()]
        kinds = sorted(device.model for device in chosen)
        if not chosen or set(kinds) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
            raise BenchError(f"{cell}: the gate net {gate} drives {kinds or 'nothing'}, not a PMOS and an NMOS")
        for device in chosen:
            if node.lower() not in device.channel:
                raise BenchError(f"{cell}: {device.words[0]} on gate {gate} does not reach {node}")
            device.words[2] = supplies["VDD" if device.model.endswith("pmos") else "VSS"]
            lines[device.line] = " ".join(device.words)
    return "\n".join(lines) + "\n"


# STIMULUS

def pwl(name, node, edges, start=0):
    """A ramp source from (time, level) edges, each level 0 or 1 of the supply. An edge may add its own
    ramp length as (time, level, ramp)."""
    points, level = [(0.0, start)], start
    for moment, target, *ramp in sorted(edges):
        if target == level:
            continue
        length = ramp[0] if ramp else RAMP
        if length <= 0:
            raise BenchError(f"the edge of {node} at {moment * 1e9:.3f} ns has no ramp")
        if moment <= points[-1][0]:
            raise BenchError(f"edges of {node} overlap at {moment * 1e9:.3f} ns")
        points += [(moment, level), (moment + length, target)]
        level = target
    text = " ".join(f"{moment * 1e9:.4f}n {'{vdd}' if value else '0'}" for moment, value in points)
    return f"V{name} {node} 0 PWL({text})"


# RUN

def run_ngspice(folder, name, deck):
    """Run one deck in batch mode and return its waveforms. Any sign of a failed run raises."""
    folder = Path(folder)
    deck_path, log_path, wave_path = (folder / f"{name}{suffix}" for suffix in (".sp", ".log", ".txt"))
    wave_path.unlink(missing_ok=True)
    deck_path.write_text(deck.replace("@WAVES@", wave_path.name))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    check_log(log, done.returncode, log_path)
    return read_waves(wave_path)


def check_log(log, code, where="log"):
    if code != 0:
        raise BenchError(f"ngspice exit code {code}; see {where}")
    fatal = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if fatal:
        raise BenchError(f"ngspice: {fatal[0][:160]}; see {where}")
    if "Doing analysis at TEMP" not in log:
        raise BenchError(f"ngspice ran no analysis; see {where}")


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path} does not start with a time column and named vectors")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {field}")
            column.append(value)
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time runs backwards")
    return Waves(time, dict(zip(names[1:], columns[1:])))


# WAVEFORMS

class Waves:
    def __init__(self, time, columns):
        self.time, self.columns = time, columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise BenchError(f"no waveform {name}") from None

    def _inside(self, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise BenchError(f"{moment * 1e9:.4f} ns is outside the run")

    def at(self, name, moment):
        self._inside(moment)
        wave, index = self[name], bisect.bisect_left(self.time, moment)
        if self.time[index] == moment or index == 0:
            return wave[index]
        before, after = self.time[index - 1], self.time[index]
        return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - before) / (after - before)

    def crossing(self, name, level, edge, after, before):
        """First time in (after, before) that the wave passes level, rising or falling."""
        if edge not in ("rise", "fall"):
            raise BenchError(f"edge {edge!r}")
        self._inside(after)
        self._inside(before)
        wave, time = self[name], self.time
        index = max(bisect.bisect_right(time, after), 1)
        while index < len(time) and time[index - 1] < before:
            low, high = wave[index - 1], wave[index]
            if (low < level <= high) if edge == "rise" else (low > level >= high):
                moment = time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low)
                if after <= moment <= before:
                    return moment
            index += 1
        raise NoCrossing(f"{name} does not {edge} through {level:.4g} V between "
                         f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")

    def extremes(self, name, start, stop):
        """(least, greatest) of the wave from start to stop, window ends interpolated."""
        if stop <= start:
            raise BenchError(f"empty window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        values = [self.at(name, start), self.at(name, stop)]
        low, high = bisect.bisect_right(self.time, start), bisect.bisect_left(self.time, stop)
        values += self[name][low:high]
        return min(values), max(values)


def delay(waves, name, level, edge, trigger, before):
    """Time from trigger to the crossing, or None where the wave never gets there."""
    try:
        return waves.crossing(name, level, edge, trigger, before) - trigger
    except NoCrossing:
        return None


def growth(value, reference):
    """Push-out in percent; nan where either delay is missing, which signoff reports as no value."""
    if value is None or reference is None:
        return math.nan
    return 100 * (value / reference - 1)


def check_supply(waves, vdd, node="v(vdd)"):
    """The deck's supply must be the corner's, or every share of VDD is wrong."""
    low, high = waves.extremes(node, waves.time[0], waves.time[-1])
    if abs(low - vdd) > 1e-6 * vdd or abs(high - vdd) > 1e-6 * vdd:
        raise BenchError(f"the supply ran from {low:.6g} to {high:.6g} V, not at {vdd} V")


def worst(records, key, greatest=True):
    """The record with the greatest (or least) value of key."""
    if not records:
        raise BenchError(f"nothing measured for {key}")
    for record in records:
        if not isinstance(record.get(key), (int, float)):
            raise BenchError(f"{key} is {record.get(key)!r} in {record}")
        if math.isnan(record[key]):
            return record
    return (max if greatest else min)(records, key=lambda record: record[key])


def figure(name, value, where):
    """A line that signoff reads, and a comment line that names where the figure came from."""
    print(f"{name} = {value:.6g}")
    print(f"# {name} from {where}")
