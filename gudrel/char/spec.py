from dataclasses import dataclass, field

# GRID
# Slews are 20 to 80% times and loads are in pF, as Liberty indexes them. The loads cover the kit's FO4 load
# (about 12 fF) and the slews cover what kit inverters give in a block.
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5)
LOADS = (0.001, 0.004, 0.012, 0.03, 0.06)
CONSTRAINT_SLEWS = (0.01, 0.08, 0.5)
SLEW_SHARE = 0.6                      # a straight ramp's 20 to 80% time over its whole length

# The slew of every edge that only sets a vector up, and the point where pin capacitance is read.
SETUP_SLEW = 0.05
CAPACITANCE_POINT = (2, 2)

# Each step of a vector lasts its ramp plus this much, so that the output settles before the next edge.
SETTLE_NS = 0.6
SETTLE_NS_PER_FF = 0.05
SETUP_SETTLE_NS = 2.0

# Each ngspice destroys its plots once measured, so a worker stays small; more than this fails the run.
MEMORY_LIMIT_MB = 100

# Constraint trials. Each rail drives an extracted kit inverter plus this load.
CONSTRAINT_LOAD = 0.001
CONSTRAINT_REFERENCE_NS = 2.0         # setup of the reference run, and the hold it keeps
GLITCH_MARGIN = 0.05                  # share of VDD above the reference's glitch
PUSHOUT_LIMIT = 0.10                  # growth of the falling rail's delay over the reference
CONSTRAINT_FLOOR_NS = -0.3            # least offset tried; a pin that passes there is given this value
SEEDED_SPAN_NS = 0.015                # bracket around the seed from the neighbouring points
RESOLUTION_NS = 0.01
CONSTRAINT_SETTLE_NS = 0.6
# A trial starts either 2 ns after its history's last edge or after this stall, as long as the retention
# rows' stall, over which floating nets drift by leakage.
HISTORY_STALL_NS = 100000.0


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        return f"gudrel_{self.name}_{volts}V_{self.temp:g}C"


CORNERS = {
    "typ": Corner("typ", "tt", 1.20, 25),
    "slow": Corner("slow", "ss", 1.08, 125),
}


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edge: str                         # the output's edge, rise or fall


@dataclass(frozen=True)
class Step:
    levels: dict                      # inputs that move at this step, to 0 or 1
    arcs: tuple = ()                  # arcs that this step shows; it then moves exactly their one pin


@dataclass(frozen=True)
class Vector:
    name: str
    start: dict                       # every input's level at time zero
    steps: tuple
    single: bool = False              # run at the capacitance point only, for pin charges

    def pins(self):
        return set(self.start)


@dataclass(frozen=True)
class Leakage:
    when: str
    start: dict
    steps: tuple = ()


@dataclass(frozen=True)
class Case:
    code: dict                        # every input's level once the pin has arrived, PRE low
    rail: str                         # the output that falls on this code
    stay: str                         # the output that must stay high
    history: Vector = None            # the previous token, up to the trial's first edge
    stall: float = 0.0                # ns that the history's last levels hold before the trial


@dataclass(frozen=True)
class Constraint:
    """Setup or hold of one data pin to PRE rising, over every code that holds the pin and every history.

    For a setup the pin rises the trial offset before PRE rises; for a hold it falls the offset after.
    Each case is simulated in its own instance of the same run, and a trial passes only if all pass.
    """
    kind: str
    pin: str
    cases: tuple


@dataclass
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    vectors: tuple
    leakage: tuple
    functions: dict = field(default_factory=dict)     # output -> Liberty function
    statetable: tuple = ()                            # rows of a statetable over the inputs, into IQ
    senses: dict = field(default_factory=dict)        # (pin, output) -> timing_sense
    constraints: tuple = ()

    def arcs(self):
        found = []
        for vector in self.vectors:
            for step in vector.steps:
                for arc in step.arcs:
                    if arc not in found:
                        found.append(arc)
        return found

    def ports(self):
        return list(self.inputs) + list(self.outputs)


def levels(names, high=()):
    return {name: int(name in high) for name in names}


# C-ELEMENTS AND COMPLETION
def c_element():
    inputs = ("A", "B")
    vectors = (
        Vector("b_last", levels(inputs), (
            Step({"A": 1}), Step({"B": 1}, (Arc("B", "Q", "rise"),)),
            Step({"A": 0}), Step({"B": 0}, (Arc("B", "Q", "fall"),)))),
        Vector("a_last", levels(inputs), (
            Step({"B": 1}), Step({"A": 1}, (Arc("A", "Q", "rise"),)),
            Step({"B": 0}), Step({"A": 0}, (Arc("A", "Q", "fall"),)))),
    )
    zero = levels(inputs)
    leakage = (
        Leakage("!A&!B&!Q", zero),
        Leakage("A&B&Q", zero, (Step({"A": 1}), Step({"B": 1}))),
        Leakage("!A&B&!Q", zero, (Step({"B": 1}),)),
        Leakage("!A&B&Q", zero, (Step({"A": 1}), Step({"B": 1}), Step({"A": 0}))),
        Leakage("A&!B&!Q", zero, (Step({"A": 1}),)),
        Leakage("A&!B&Q", zero, (Step({"A": 1}), Step({"B": 1}), Step({"B": 0}))),
    )
    rows = ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N")
    return Cell("gu_c2_x1", inputs, ("Q",), vectors, leakage, statetable=rows,
                senses={("A", "Q"): "positive_unate", ("B", "Q"): "positive_unate"})


def asymmetric_c_element():
    inputs = ("A", "P")
    vectors = (
        Vector("a_last", levels(inputs), (
            Step({"P": 1}), Step({"A": 1}, (Arc("A", "Q", "rise"),)),
            Step({"A": 0}, (Arc("A", "Q", "fall"),)))),
        Vector("p_last", levels(inputs), (
            Step({"A": 1}), Step({"P": 1}, (Arc("P", "Q", "rise"),)),
            Step({"P": 0}), Step({"A": 0}, (Arc("A", "Q", "fall"),)))),
    )
    zero = levels(inputs)
    leakage = (
        Leakage("!A&!P&!Q", zero),
        Leakage("!A&P&!Q", zero, (Step({"P": 1}),)),
        Leakage("A&P&Q", zero, (Step({"A": 1}), Step({"P": 1}))),
        Leakage("A&!P&!Q", zero, (Step({"A": 1}),)),
        Leakage("A&!P&Q", zero, (Step({"A": 1}), Step({"P": 1}), Step({"P": 0}))),
    )
    rows = ("L - : - : L", "H H : - : H", "H L : - : N")
    return Cell("gu_ac2p_x1", inputs, ("Q",), vectors, leakage, statetable=rows,
                senses={("A", "Q"): "positive_unate", ("P", "Q"): "positive_unate"})


def completion():
    inputs = ("A", "A_N", "B", "B_N")
    vectors = []
    # A fall has one side state, all other rails low, but the charge left in the PMOS stack depends on which
    # rail of the other bit was high before, so both histories are run and the slower is kept.
    for first, second in ((("A", "A_N"), ("B", "B_N")), (("B", "B_N"), ("A", "A_N"))):
        for pin in first:
            for side in second:
                vectors.append(Vector(f"{pin.lower()}_after_{side.lower()}", levels(inputs), (
                    Step({side: 1}), Step({pin: 1}, (Arc(pin, "DONE", "rise"),)),
                    Step({side: 0}), Step({pin: 0}, (Arc(pin, "DONE", "fall"),)))))
    zero = levels(inputs)
    leakage = (
        Leakage("!A&!A_N&!B&!B_N&!DONE", zero),
        Leakage("A&!A_N&!B&!B_N&!DONE", zero, (Step({"A": 1}),)),
        Leakage("A&!A_N&B&!B_N&DONE", zero, (Step({"A": 1}), Step({"B": 1}))),
        Leakage("!A&A_N&!B&B_N&DONE", zero, (Step({"A_N": 1}), Step({"B_N": 1}))),
        Leakage("!A&!A_N&B&!B_N&DONE", zero, (Step({"A": 1}), Step({"B": 1}), Step({"A": 0}))),
    )
    rows = ("H - H - : - : H", "H - - H : - : H", "- H H - : - : H", "- H - H : - : H",
            "L L L L : - : L",
            "L L H L : - : N", "L L L H : - : N", "H L L L : - : N", "L H L L : - : N")
    return Cell("gu_cd2_x1", inputs, ("DONE",), tuple(vectors), leakage, statetable=rows,
                senses={(pin, "DONE"): "positive_unate" for pin in inputs})


# DYNAMIC GATES
CODES = (("A", "B"), ("A", "B_N"), ("A_N", "B"), ("A_N", "B_N"))
DATA = ("A", "A_N", "B", "B_N")


def falling_rail(code):
    """The rail that an XOR2 code pulls down: Y on equal bits, Y_N on unequal ones."""
    equal = (code[0] == "A") == (code[1] == "B")
    return "Y" if equal else "Y_N"


def partner(pin):
    return pin[:-2] if pin.endswith("_N") else pin + "_N"


def flipped(code, pin):
    """The code with the bit of pin's pair inverted."""
    return tuple(partner(name) if name in (pin, partner(pin)) else name for name in code)


def token_history(inputs, kind, pin, code, previous, first):
    """A previous token up to the first edge of a trial of code.

    The previous code is evaluated, its pairs return to spacer with the pair of first leading, and PRE
    falls. Then the other pair takes its new code, and for a hold the pin's pair follows. In a TG-EDCVSL
    gate the A pair's return leaves f and fn floating at what they held, and the B pair's return with A
    still valid pulls both low, so the two orders leave different charge for the trial's first edge.
    """
    own = (pin, partner(pin))
    other = tuple(name for name in DATA if name not in own)
    second = other if first == own else own
    steps = [Step({"PRE": 1})]
    steps += [Step({name: 0 for name in pair if name in previous}) for pair in (first, second)]
    steps.append(Step({"PRE": 0}))
    arriving = (other, own) if kind == "hold" else (other,)
    steps += [Step({name: 1 for name in pair if name in code}) for pair in arriving]
    leader = "own" if first == own else "other"
    name = f"after_{'_'.join(previous).lower()}_{leader}_first"
    return Vector(name, levels(inputs, previous), tuple(steps))


def constraint_cases(inputs, kind, pin):
    """Every code that holds pin, each after a previous token of the same code and of the code with pin's
    bit inverted, returning with either pair first, and with or without a stall before the trial."""
    own = (pin, partner(pin))
    other = tuple(name for name in DATA if name not in own)
    cases = []
    for code in CODES:
        if pin not in code:
            continue
        rail = falling_rail(code)
        for previous in (code, flipped(code, pin)):
            for first in (own, other):
                history = token_history(inputs, kind, pin, code, previous, first)
                for stall in (0.0, HISTORY_STALL_NS):
                    cases.append(Case(levels(inputs, code), rail, partner(rail), history, stall))
    return tuple(cases)


def dynamic_xor2(name, data_arcs, hold):
    inputs = ("PRE",) + DATA
    vectors = []
    for code in CODES:
        rail = falling_rail(code)
        vectors.append(Vector("pre_" + "_".join(code).lower(), levels(inputs, code), (
            Step({"PRE": 1}, (Arc("PRE", rail, "fall"),)),
            Step({"PRE": 0}, (Arc("PRE", rail, "rise"),)))))
    # Every data pin moves both ways while the gate precharges: to and from spacer for Dy-DCVSL, and for
    # TG-EDCVSL, whose pairs are never both low, from one code to the next.
    if data_arcs:
        moves = [Step({pin: level}) for pin in DATA for level in (1, 0)]
        start = levels(inputs)
    else:
        start = levels(inputs, ("A", "B"))
        moves = [Step({"A": 0, "A_N": 1}), Step({"B": 0, "B_N": 1}), Step({"A": 1, "A_N": 0}),
                 Step({"B": 1, "B_N": 0})]
    vectors.append(Vector("pins", start, tuple(moves), single=True))
    if data_arcs:
        for code in CODES:
            rail = falling_rail(code)
            for pin, side in (code, code[::-1]):
                vectors.append(Vector(f"{pin.lower()}_after_{side.lower()}", levels(inputs, (side,)), (
                    Step({"PRE": 1}), Step({pin: 1}, (Arc(pin, rail, "fall"),)))))
    spacer = levels(inputs)
    leakage = (
        Leakage("!PRE&!A&!A_N&!B&!B_N", spacer),
        Leakage("!PRE&A&!A_N&B&!B_N", levels(inputs, ("A", "B"))),
        Leakage("PRE&A&!A_N&B&!B_N", levels(inputs, ("A", "B")), (Step({"PRE": 1}),)),
        Leakage("PRE&A&!A_N&!B&B_N", levels(inputs, ("A", "B_N")), (Step({"PRE": 1}),)),
    )
    constraints = []
    kinds = ("setup", "hold") if hold else ("setup",)
    for kind in kinds:
        for pin in DATA:
            constraints.append(Constraint(kind, pin, constraint_cases(inputs, kind, pin)))
    functions = {"Y": "!(PRE & ((A & B) | (A_N & B_N)))", "Y_N": "!(PRE & ((A & B_N) | (A_N & B)))"}
    senses = {(pin, output): "negative_unate" for pin in inputs for output in ("Y", "Y_N")}
    return Cell(name, inputs, ("Y", "Y_N"), tuple(vectors), leakage, functions=functions, senses=senses,
                constraints=tuple(constraints))


CELLS = {
    "gu_c2_x1": c_element,
    "gu_ac2p_x1": asymmetric_c_element,
    "gu_cd2_x1": completion,
    "gu_dcvsl_xor2": lambda: dynamic_xor2("gu_dcvsl_xor2", data_arcs=True, hold=False),
    "gu_tgedcvsl_xor2": lambda: dynamic_xor2("gu_tgedcvsl_xor2", data_arcs=False, hold=True),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation plan for {name}")
    return CELLS[name]()
