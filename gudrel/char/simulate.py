import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from gudrel.char import spec

# The options of signoff's own arc decks but for trtol, which is 0.15 there. At 1 the grid runs a third
# faster, and one vector of gu_dcvsl_xor2 at slow moved by 0.09% in delay, 0.7% in slew and 1.1% in energy.
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1.2e-09"
# A trial is judged only against its own reference run, never against signoff, so it may take longer time
# steps and the trapezoidal rule. Both gave the same setups as gear with trtol=0.15 on one TG-EDCVSL group.
CONSTRAINT_OPTIONS = ".option noinit klu method=trap reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1.2e-09"
LEAKAGE_OPTIONS = ".option noinit klu method=gear reltol=1e-4 abstol=1e-15"
STEP_NS = 0.01
MAX_STEP_NS = 0.1
START_NS = 0.2

FATAL = re.compile(r"error|fatal|aborted|interrupted|timestep too small|no such|unable to|could not find|"
                   r"unknown subckt|singular matrix|stepping failed|warning: .*not converge|failed", re.IGNORECASE)


class SimulationError(Exception):
    pass


# NETLISTS
def ports(netlist, cell):
    """Port names of a cell's .subckt line, in order."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise SimulationError(f"{netlist} holds no .subckt {cell}")
    return match[1].split()


def node(name):
    return name.lower()


def inner_nodes(netlist, cell):
    """Nets of a cell's .subckt that are no port, in order of first use."""
    text = Path(netlist).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise SimulationError(f"{netlist} holds {len(starts)} definitions of {cell}, not one")
    ports = {name.lower() for name in lines[starts[0]].split()[2:]}
    found = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return found
        kind = fields[0][0].lower()
        if kind == "x":
            named = [index for index, field in enumerate(fields) if "=" in field]
            nets = fields[1:(named[0] if named else len(fields)) - 1]
        elif kind in "crl":
            nets = fields[1:3]
        elif kind == "m":
            nets = fields[1:5]
        else:
            raise SimulationError(f"{netlist}: no nets known for the element {fields[0]}")
        for net in nets:
            if net.lower() not in ports and net.lower() not in found:
                found.append(net.lower())
    raise SimulationError(f"{netlist}: .subckt {cell} has no .ends")


def deck(cell, corner, netlist, outputs, load, inverter=None, options=OPTIONS, copies=("",), initial=None):
    """A deck that holds the cell, a source on every input and a load on every output.

    With inverter = (netlist, cell), every output also drives that inverter, as a rail in a block does.
    Each entry of copies is the suffix of one more instance with its own sources and loads. initial maps
    node names of the deck to volts that every operating point holds them at before a transient.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise SimulationError(f"{models} is missing")
    names = ports(netlist, cell.name)
    expected = set(cell.ports()) | {"VDD", "VSS"}
    if set(names) != expected:
        raise SimulationError(f"{cell.name} has ports {' '.join(names)}, not {' '.join(sorted(expected))}")
    lines = [f"* {cell.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
             f".lib {models} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".include {Path(netlist).resolve()}"]
    if inverter:
        lines.append(f".include {Path(inverter[0]).resolve()}")
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    supplies = {"VDD": "vdd", "VSS": "vss"}
    for suffix in copies:
        nodes = [supplies.get(name, node(name) + suffix) for name in names]
        lines.append(f"xdut{suffix} {' '.join(nodes)} {cell.name}")
        lines += [f"v{node(pin)}{suffix} {node(pin)}{suffix} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        for output in outputs:
            rail = node(output) + suffix
            lines.append(f"cload_{rail} {rail} 0 {load:g}p")
            if inverter:
                inverter_ports = {"A": rail, "Y": f"inv_{rail}", "VDD": "vdd", "VSS": "vss"}
                order = ports(inverter[0], inverter[1])
                lines.append(f"xinv_{rail} {' '.join(inverter_ports[name] for name in order)} {inverter[1]}")
    if initial:
        lines += [f".ic v({name})={volts:.6g}" for name, volts in initial.items()]
    lines += [options, ".end", ""]
    return "\n".join(lines)


# SCHEDULE
@dataclass
class Edge:
    pin: str
    level: int
    start: float        # s
    ramp: float         # s, 0 to 100%
    window: tuple       # the step's (start, stop), s
    step: int

    @property
    def middle(self):
        return self.start + self.ramp / 2


def settle(load, scale=1.0):
    return scale * (spec.SETTLE_NS + spec.SETTLE_NS_PER_FF * load * 1e3) * 1e-9


def schedule(vector, slew, load, scale=1.0):
    """Edges of every step of a vector at one grid point, with each step's window, and the run's end."""
    moment, edges = START_NS * 1e-9, []
    for index, step in enumerate(vector.steps):
        measured = bool(step.arcs)
        if measured and len({arc.pin for arc in step.arcs} | set(step.levels)) != 1:
            raise SimulationError(f"{vector.name}: a measured step must move exactly its arc's pin")
        ramp = (slew if measured else spec.SETUP_SLEW) / spec.SLEW_SHARE * 1e-9
        # No step that only sets a vector up moves an output, so its time does not grow with the load. It is
        # as long as signoff leaves between the edges that set its arcs up, because the charge left in a stack
        # keeps moving for a nanosecond or more and sets the next delay.
        stop = moment + ramp + (settle(load, scale) if measured else spec.SETUP_SETTLE_NS * 1e-9)
        for pin, level in step.levels.items():
            edges.append(Edge(pin, level, moment, ramp, (moment, stop), index))
        moment = stop
    return edges, moment


def pwl(start, edges, pin, vdd):
    points, level = [(0.0, start)], start
    for edge in sorted((edge for edge in edges if edge.pin == pin), key=lambda edge: edge.start):
        if edge.level == level:
            raise SimulationError(f"{pin} is already at {level} at {edge.start * 1e9:.3f} ns")
        points += [(edge.start, level), (edge.start + edge.ramp, edge.level)]
        level = edge.level
    points.append((1.0, level))
    return "[ " + " ".join(f"{moment:.6e} {vdd * value:g}" for moment, value in points) + " ]"


def commands(inputs, start, edges, stop, vdd, loads, waves, saved, suffix="", max_step=MAX_STEP_NS):
    lines = sources(inputs, start, edges, vdd, suffix)
    lines += [f"alter cload_{node(output)}{suffix} = {load:g}p" for output, load in loads.items()]
    return lines + transient(stop, waves, saved, max_step)


def transient(stop, waves, saved, max_step=MAX_STEP_NS):
    """The run to just past stop, its waveforms written to waves, and its plot destroyed."""
    return [f"tran {STEP_NS:g}n {stop * 1e9 + 0.05:.6f}n 0 {max_step:g}n",
            f"wrdata {waves} {' '.join(saved)}",
            "destroy all"]


def sources(inputs, start, edges, vdd, suffix=""):
    return [f"alter @v{node(pin)}{suffix}[pwl] = {pwl(start[pin], edges, pin, vdd)}" for pin in inputs]


# SESSION
class Session:
    """One ngspice process in pipe mode, fed one grid point at a time.

    Every line that ngspice prints goes to the log. A point's lines are judged on their own, so an error
    is charged to the point that caused it.
    """

    def __init__(self, folder, deck_text, name="group", program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
        spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SimulationError(f"{spiceinit} is missing")
        (self.folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        try:
            self.process = subprocess.Popen([program, "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            errors="replace")
        except FileNotFoundError:
            raise SimulationError(f"{program} is not installed") from None
        self.count = 0
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def send(self, lines):
        """Run the lines and return what ngspice printed for them; any sign of an error raises."""
        marker = f"@@done {self.count}"
        self.count += 1
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice has ended") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line.rstrip())
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended before {marker}; see {self.log.name}")
        bad = [line for line in printed if FATAL.search(line)]
        if bad:
            raise SimulationError(f"ngspice: {bad[0].strip()[:160]}")
        return printed

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.process.stdout.close()
        self.log.write(rest)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SimulationError(f"ngspice exit code {code}")
