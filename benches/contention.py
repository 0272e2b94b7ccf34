import math
import sys

from benches.simulation import (NS, BenchError, check_supply, cut_feedback, delay, figure, growth,
                                point_from_environment, pwl, run_ngspice, worst)

LOADS = {"light": "1f", "wire": "5f", "fo4": "8f"}  # beside a kit sg13g2_inv_1
INVERTER_LOAD = "5f"
TRAN = "tran 5p {stop:.3f}n 0 10p"


class DynamicXor:
    """gu_dcvsl_xor2: the falling rail against the weak PMOS, the precharge PMOS against the weak NMOS."""

    cell = "gu_dcvsl_xor2"
    inputs = ("pre", "a", "a_n", "b", "b_n")
    held = {"ys": "Y", "yns": "Y_N"}
    figures = {"evaluate_pushout_pct": True, "precharge_pushout_pct": True,
               "evaluate_level_pct": True, "precharge_level_pct": False,
               "evaluate_wire_ps": True}  # True: the greatest is the worst

    # Four codes settled before PRE rises, then the four arriving after it
    codes = [((a, b), kind) for kind in ("early", "late") for a in (0, 1) for b in (0, 1)]
    cycle = 4 * NS
    early, pre_rise, late, a_spacer, b_spacer, pre_fall = (moment * NS for moment in (0.3, 1.0, 1.3, 2.5, 2.8, 3.2))
    stop = len(codes) * cycle + 1.2 * NS

    def stimulus(self):
        edges = {name: [] for name in ("pre", "a", "a_n", "b", "b_n")}
        for index, ((a, b), kind) in enumerate(self.codes):
            start = index * self.cycle
            arrive = start + (self.early if kind == "early" else self.late)
            edges["pre"] += [(start + self.pre_rise, 1), (start + self.pre_fall, 0)]
            edges["a" if a else "a_n"] += [(arrive, 1), (start + self.a_spacer, 0)]
            edges["b" if b else "b_n"] += [(arrive, 1), (start + self.b_spacer, 0)]
        return [pwl(name.upper(), name, edges[name]) for name in edges]

    def instances(self, load, capacitance):
        y, y_n = f"y_{load}", f"yn_{load}"
        lines = [f"X{load} pre a a_n b b_n {y} {y_n} vdd 0 {self.cell}"]
        for rail in (y, y_n):
            lines += [f"XINV{rail} {rail}_inv {rail} vdd 0 sg13g2_inv_1",
                      f"C{rail} {rail} 0 {capacitance}", f"C{rail}_inv {rail}_inv 0 {INVERTER_LOAD}"]
        return lines, [f"v({y})", f"v({y_n})"]

    def measure(self, waves, vdd):
        """Evaluate delay from PRE or the last data edge, precharge delay from PRE falling, both at 50%."""
        half, records = vdd / 2, []
        for index, ((a, b), kind) in enumerate(self.codes):
            start, end = index * self.cycle, (index + 1) * self.cycle
            pre_rise = waves.crossing("v(pre)", half, "rise", start + self.pre_rise - 0.1 * NS, start + self.late)
            pre_fall = waves.crossing("v(pre)", half, "fall", start + self.pre_fall - 0.1 * NS, start + self.cycle)
            if kind == "early":
                trigger = pre_rise
            else:
                trigger = max(waves.crossing(f"v({rail})", half, "rise", start + self.late - 0.1 * NS,
                                             start + self.a_spacer)
                              for rail in ("a" if a else "a_n", "b" if b else "b_n"))
            falls = "yn" if a ^ b else "y"
            for load in LOADS:
                rail = f"v({falls}_{load})"
                name = f"{a}{b} {kind} in cycle {index}, {'Y_N' if a ^ b else 'Y'} at the {load} load"
                record = {"case": name,
                          "evaluate": delay(waves, rail, half, "fall", trigger, start + self.a_spacer),
                          "precharge": delay(waves, rail, half, "rise", pre_fall, end + self.pre_rise),
                          "evaluate_level_pct": 100 * waves.at(rail, start + self.a_spacer) / vdd,
                          "precharge_level_pct": 100 * waves.at(rail, end + self.pre_rise) / vdd}
                if kind == "early" and load == "wire":
                    record["evaluate_wire_ps"] = math.nan if record["evaluate"] is None else record["evaluate"] / 1e-12
                records.append(record)
        return records

    @staticmethod
    def pushouts(full, twin):
        return {"evaluate_pushout_pct": growth(full["evaluate"], twin["evaluate"]),
                "precharge_pushout_pct": growth(full["precharge"], twin["precharge"])}


class TransmissionGateXor(DynamicXor):
    """gu_tgedcvsl_xor2: the same contests, with every code set up before PRE rises as its discipline needs."""

    cell = "gu_tgedcvsl_xor2"
    codes = [((a, b), "early") for a in (0, 1) for b in (0, 1)]
    stop = len(codes) * DynamicXor.cycle + 1.2 * NS


class Handshake:
    """A C-element cell: each stack against the keeper on qn, which the last input must overwrite. Each case
    gives every input's rise and fall moment within its span, and the inputs and moments that switch the output
    up and down."""

    cell = None
    inputs = ()
    output = "Q"
    held = {"Q": "qn"}
    figures = {"rise_pushout_pct": True, "fall_pushout_pct": True, "low_level_pct": True, "high_level_pct": False}
    cases = ()
    span = 4 * NS
    settle = 0.9 * NS

    @property
    def stop(self):
        return len(self.cases) * self.span + 0.5 * NS

    def stimulus(self):
        edges = {pin: [] for pin in self.inputs}
        for index, (_, moments, _, _) in enumerate(self.cases):
            start = index * self.span
            for pin, (rise, fall) in moments.items():
                edges[pin] += [(start + rise * NS, 1), (start + fall * NS, 0)]
        return [pwl(pin.upper(), pin, edges[pin]) for pin in edges]

    def instances(self, load, capacitance):
        q = f"q_{load}"
        return [f"X{load} {' '.join(self.inputs)} {q} vdd 0 {self.cell}", f"XINV{q} {q}_inv {q} vdd 0 sg13g2_inv_1",
                f"C{q} {q} 0 {capacitance}", f"C{q}_inv {q}_inv 0 {INVERTER_LOAD}"], [f"v({q})"]

    def measure(self, waves, vdd):
        """Delay from the last input to the output at 50%, and the output level a settling time after it."""
        half, records = vdd / 2, []
        for index, (label, _, rise, fall) in enumerate(self.cases):
            start = index * self.span
            for (pins, moment), edge in ((rise, "rise"), (fall, "fall")):
                trigger = max(waves.crossing(f"v({pin})", half, edge, start + (moment - 0.1) * NS,
                                             start + (moment + 0.2) * NS) for pin in pins)
                for load in LOADS:
                    q = f"v(q_{load})"
                    level = 100 * waves.at(q, trigger + self.settle) / vdd
                    records.append({"case": f"{label}, {self.output} {edge}, order {index}, at the {load} load",
                                    "edge": edge,
                                    edge: delay(waves, q, half, edge, trigger, trigger + self.settle),
                                    ("high_level_pct" if edge == "rise" else "low_level_pct"): level})
        return records

    @staticmethod
    def pushouts(full, twin):
        edge = full["edge"]
        return {f"{edge}_pushout_pct": growth(full[edge], twin[edge])}


class CElement(Handshake):
    """gu_c2_x1: first input up at 0.5 ns, last at 1.5 ns, first down at 2.5 ns, last at 3.5 ns."""

    cell = "gu_c2_x1"
    inputs = ("a", "b")
    cases = (("b last", {"a": (0.5, 2.5), "b": (1.5, 3.5)}, (("b",), 1.5), (("b",), 3.5)),
             ("a last", {"b": (0.5, 2.5), "a": (1.5, 3.5)}, (("a",), 1.5), (("a",), 3.5)),
             ("both last", {"a": (1.5, 3.5), "b": (1.5, 3.5)}, (("a", "b"), 1.5), (("a", "b"), 3.5)))


class AsymmetricCElement(Handshake):
    """gu_ac2p_x1: Q rises on the last of A and P, and falls on A alone, with P high or already low."""

    cell = "gu_ac2p_x1"
    inputs = ("a", "p")
    cases = (("p last", {"a": (0.5, 3.5), "p": (1.5, 2.5)}, (("p",), 1.5), (("a",), 3.5)),
             ("a last", {"p": (0.5, 3.5), "a": (1.5, 2.5)}, (("a",), 1.5), (("a",), 2.5)),
             ("both last", {"a": (1.5, 3.5), "p": (1.5, 3.5)}, (("a", "p"), 1.5), (("a",), 3.5)))


class Completion(Handshake):
    """gu_cd2_x1: DONE rises on the last pair to become valid and falls on the last pair back to spacer."""

    cell = "gu_cd2_x1"
    inputs = ("a", "a_n", "b", "b_n")
    output = "DONE"
    held = {"DONE": "qn"}
    cases = (("code 10, B last", {"a": (0.5, 2.5), "b_n": (1.5, 3.5)}, (("b_n",), 1.5), (("b_n",), 3.5)),
             ("code 01, A last", {"b": (0.5, 2.5), "a_n": (1.5, 3.5)}, (("a_n",), 1.5), (("a_n",), 3.5)),
             ("code 11, both last", {"a": (1.5, 3.5), "b": (1.5, 3.5)}, (("a", "b"), 1.5), (("a", "b"), 3.5)),
             ("code 00, both last", {"a_n": (1.5, 3.5), "b_n": (1.5, 3.5)}, (("a_n", "b_n"), 1.5),
              (("a_n", "b_n"), 3.5)))


PLANS = {plan.cell: plan for plan in (DynamicXor(), TransmissionGateXor(), CElement(), AsymmetricCElement(),
                                      Completion())}


def deck(plan, point, netlist, title):
    lines = [f"* {plan.cell} {title}", f'.include "{point.header}"', f'.include "{netlist}"',
             "VDD vdd 0 {vdd}", *plan.stimulus()]
    saved = ["v(vdd)", *(f"v({name})" for name in plan.inputs)]
    for load, capacitance in LOADS.items():
        more, probes = plan.instances(load, capacitance)
        lines += more
        saved += probes
    lines += [".control", "set wr_singlescale", "set wr_vecnames", TRAN.format(stop=plan.stop / NS),
              f"wrdata @WAVES@ {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(plan, full, twin):
    """Each measured case of the full cell, with its push-out over the same case of the twin."""
    reference = {record["case"]: record for record in twin}
    if len(reference) != len(twin) or set(reference) != {record["case"] for record in full}:
        raise BenchError("the full cell and its twin were not measured on the same cases")
    results = []
    for record in full:
        results.append(record | plan.pushouts(record, reference[record["case"]]))
    return results


def run(plan, point):
    """Simulate the cell and its twin with the feedback cut, from the same deck."""
    text = point.netlist.read_text()
    twin_netlist = point.folder / "twin.spice"
    twin_netlist.write_text(cut_feedback(text, plan.cell, plan.held))
    measured = {}
    for name, netlist in (("full", point.netlist), ("twin", twin_netlist)):
        waves = run_ngspice(point.folder, name, deck(plan, point, netlist, f"contention, {name}"))
        check_supply(waves, point.vdd)
        measured[name] = plan.measure(waves, point.vdd)
    return compare(plan, measured["full"], measured["twin"])


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0] not in PLANS:
            raise BenchError(f"name one cell of {', '.join(PLANS)}")
        plan, point = PLANS[arguments[0]], point_from_environment()
        results = run(plan, point)
        for key, greatest in plan.figures.items():
            record = worst([result for result in results if key in result], key, greatest)
            figure(key, record[key], f"{point.label}, {record['case']}")
    except BenchError as error:
        print(f"contention: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
