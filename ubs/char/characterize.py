"""Characterize one cell netlist at one corner: timing tables, timing sense, pin capacitance,
leakage and internal energy, all from ngspice on the kit's models.

Steps (every ngspice run one thread; the pins run side by side, ubs.jobs shares the cores among all runs):
  1. driver waveforms (ubs.char.driver) for the kit's slew index
  2. DC pass over every input state: the truth table (checked against the Liberty function) and leakage
  3. reference pass: every sensitizing side state of every arc, both edges, at the reference point
     (middle slew and load index): timing sense, worst state per output edge, pin capacitance
  4. table pass: one ngspice process per input pin, 7x7 points per output edge under the worst state

Definitions (units as the kit's Liberty: ns, pF, pW, pJ for internal energy):
  delay 50 %/50 %, transition 20-80 %; pin capacitance = charge into the pin between its own 20 % and 80 %
  crossings / (0.6 VDD) at the reference point, max over the pin's sensitizing states (range = min..max);
  leakage = VDD*I(VDD) plus the power delivered by the input sources held high (gate leakage counted);
  internal energy = VDD * (charge from VDD + charge into VSS - charge through the load) / 2 over the event,
  static currents removed. Averaging the rails cancels gate charge that enters one rail and leaves the other;
  on sg13g2_nand2_1 this reads within 3 % of the kit's fall_power, about 25 % above its rise_power mid-table.
"""
import concurrent.futures
import json
import re
import time
from itertools import product
from pathlib import Path

from ubs import files, kit, spice
from ubs.char import bench, driver, netlist

INDEX_CELL = "sg13g2_nand2_1"   # the kit cell whose 7x7 index we reuse
T_START = 20e-12                 # the input waveform starts here
TSTOP_MARGIN = 15e-9             # tran stop time past the input's end (the stop condition ends it earlier)
MAX_PIN_SLEW_ERROR = 0.02        # the pin's 20-80 % slew must be within this of the index


def kit_index(corner_name: str):
    """(index_1 slews in ns, index_2 loads in pF) of INDEX_CELL's cell_rise table in the kit Liberty."""
    text = kit.liberty(corner_name).read_text()
    start = text.index(f"cell ({INDEX_CELL})")
    block = text[start:text.index("cell_rise", start) + 400]
    i1 = re.search(r'index_1\s*\("([^"]+)"\)', block).group(1)
    i2 = re.search(r'index_2\s*\("([^"]+)"\)', block).group(1)
    return [float(x) for x in i1.split(",")], [float(x) for x in i2.split(",")]


def logic_value(function: str, state: dict) -> int:
    """Evaluate a Liberty function ('!', '&', '*', '|', '+', parentheses) for a {pin: 0|1} state."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(state[m.group(0)]), function)
    expr = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expr = expr.replace("|", " or ").replace("+", " or ")
    return int(bool(eval(expr, {"__builtins__": {}})))


def when_string(state: dict) -> str:
    return "&".join(p if v else "!" + p for p, v in state.items())


def state_tag(state: dict) -> str:
    return "".join(str(v) for v in state.values())


class Characterizer:
    def __init__(self, netlist_path, corner_name, run_dir, cell, output, inputs, function):
        self.netlist_path = Path(netlist_path).resolve()
        self.corner = kit.corner(corner_name)
        self.vdd = self.corner["voltage"]
        self.run_dir = Path(run_dir).resolve() / corner_name
        self.cell = netlist.load_cell(self.netlist_path, cell)
        self.output, self.inputs, self.function = output, list(inputs), function
        slews, loads = kit_index(corner_name)
        self.slews_ns, self.loads_pf = slews, loads
        self.slews = [s * 1e-9 for s in slews]
        self.loads = [c * 1e-12 for c in loads]
        self.ref = (len(slews) // 2, len(loads) // 2)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.subckt = self.run_dir / f"{cell}.ngspice"
        self.subckt.write_text(f"* from {self.netlist_path}\n" + self.cell["text"])

    # -- shared pieces -------------------------------------------------------------------------------------
    def head(self):
        return bench.header(self.cell, self.corner, self.subckt, self.inputs, self.output)

    def point(self, name, pin, in_edge, out_edge, side, i, j, est_from=None, est=None):
        pwl = driver.pwl_points(self.shapes[(i, in_edge)], in_edge, self.vdd, T_START)
        t20 = driver.crossing(pwl, 0.2 * self.vdd)
        t80 = driver.crossing(pwl, 0.8 * self.vdd)
        return bench.Point(name=name, pin=pin, in_edge=in_edge, out_edge=out_edge, side=side, pwl=pwl,
                           t20=min(t20, t80), t80=max(t20, t80), t_end=pwl[-1][0], in_slew=self.slews[i],
                           load=self.loads[j], tstop=pwl[-1][0] + TSTOP_MARGIN,
                           est_out_slew=est, est_from=est_from)

    def run_points(self, points, name):
        deck = bench.deck(self.head(), points, self.vdd, self.output, self.inputs)
        got = spice.run_deck(deck, self.run_dir, name, bench.expect(points))
        for pt in points:
            s = got[f"{pt.name}_s"]
            if abs(s / pt.in_slew - 1) > MAX_PIN_SLEW_ERROR:
                raise spice.SpiceError(f"deck {name}: pin slew {s:.4e} at {pt.name} is not the index {pt.in_slew:.4e}")
            self.max_pin_slew_error = max(self.max_pin_slew_error, abs(s / pt.in_slew - 1))
        return got

    def measures(self, got, pt):
        """One point's figures in Liberty units."""
        g = {r: got[f"{pt.name}_{r}"] for r in pt.results}
        vdd_charge = -g["q"] + g["i0"] * g["te"]          # delivered by VDD, static part removed
        vss_charge = g["qss"] - g["iss0"] * g["te"]        # taken by VSS, static part removed
        load_charge = pt.load * abs(g["v1"] - g["v0"])     # went through the load (one rail or the other)
        energy = self.vdd * (vdd_charge + vss_charge - load_charge) / 2
        return {"delay": g["d"] * 1e9, "transition": g["t"] * 1e9, "energy": energy * 1e12,
                "pin_cap": abs(g["qin"]) / (0.6 * self.vdd) * 1e12,
                "pin_cap_whole": abs(g["qinall"]) / self.vdd * 1e12, "pin_slew": g["s"] * 1e9,
                "v0": g["v0"], "v1": g["v1"]}

    # -- steps ----------------------------------------------------------------------------------------------
    def dc_pass(self):
        states = [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]
        lines = self.head() + [".control", "set numdgt=8"]
        names = []
        for k, st in enumerate(states):
            for p, v in st.items():
                lv = self.vdd if v else 0.0
                lines.append(f"alter @v{p.lower()}[pwl] = [ 0 {lv} 1 {lv} ]")
            lines.append("op")
            vec = [f"s{k}_out", f"s{k}_ivdd"] + [f"s{k}_i{p.lower()}" for p in self.inputs]
            lines.append(f"let s{k}_out = v({self.output.lower()})")
            lines.append(f"let s{k}_ivdd = i(vdd)")
            lines += [f"let s{k}_i{p.lower()} = i(v{p.lower()})" for p in self.inputs]
            lines += ["print " + " ".join(vec), "destroy all"]
            names += vec
        lines += [".endc", ".end"]
        got = spice.run_deck("\n".join(lines) + "\n", self.run_dir, "dc", names)
        truth, leakage = {}, []
        for k, st in enumerate(states):
            v = got[f"s{k}_out"]
            if 0.1 * self.vdd < v < 0.9 * self.vdd:
                raise spice.SpiceError(f"deck dc: output {v:.3f} V is not at a rail in state {st}")
            out = int(v > self.vdd / 2)
            if out != logic_value(self.function, st):
                raise ValueError(f"{self.netlist_path}: output {out} in state {st} contradicts {self.function}")
            truth[state_tag(st)] = out
            power = -self.vdd * got[f"s{k}_ivdd"]
            power += sum(-self.vdd * got[f"s{k}_i{p.lower()}"] for p in self.inputs if st[p])
            leakage.append({"when": when_string(st), "value": power * 1e12})
        self.truth = truth
        return leakage

    def sensitizing(self, pin):
        """[(side_state, in_edge, out_edge)] where toggling pin toggles the output (from the DC pass)."""
        others = [p for p in self.inputs if p != pin]
        found = []
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            lo = self.truth[state_tag({p: (0 if p == pin else side[p]) for p in self.inputs})]
            hi = self.truth[state_tag({p: (1 if p == pin else side[p]) for p in self.inputs})]
            if lo != hi:
                found.append((side, "rise", "rise" if hi > lo else "fall"))
                found.append((side, "fall", "rise" if lo > hi else "fall"))
        return found

    def reference_pass(self, pin):
        i, j = self.ref
        points, prev = [], {}
        for n, (side, ie, oe) in enumerate(self.sensitizing(pin)):
            name = f"r{n}"
            points.append(self.point(name, pin, ie, oe, side, i, j, est_from=prev.get(oe),
                                     est=None if oe in prev else 0.1 * self.slews[i]))
            prev[oe] = name
        got = self.run_points(points, f"ref_{pin}")
        return [dict(side=pt.side, in_edge=pt.in_edge, out_edge=pt.out_edge, **self.measures(got, pt))
                for pt in points]

    def table_pass(self, pin, choice):
        """choice: {out_edge: (side, in_edge)}; 7x7 tables per output edge."""
        points = {}
        for oe, (side, ie) in choice.items():
            for j in range(len(self.loads)):
                for i in range(len(self.slews)):
                    prev = f"{oe[0]}{i - 1}_{j}" if i else (f"{oe[0]}0_{j - 1}" if j else None)
                    points[(oe, i, j)] = self.point(f"{oe[0]}{i}_{j}", pin, ie, oe, side, i, j, est_from=prev,
                                                    est=None if prev else 0.5 * self.slews[i])
        got = self.run_points(list(points.values()), f"table_{pin}")
        tables = {}
        for (oe, i, j), pt in points.items():
            m = self.measures(got, pt)
            for key, what in ((f"cell_{oe}", "delay"), (f"{oe}_transition", "transition"),
                              (f"{oe}_power", "energy")):
                tables.setdefault(key, [[None] * len(self.loads) for _ in self.slews])[i][j] = m[what]
        return tables

    def parallel(self, fn, items):
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
            return dict(zip(items, pool.map(fn, items)))

    def run(self) -> dict:
        t0 = time.time()
        self.max_pin_slew_error = 0.0
        self.shapes = driver.capture(self.corner, self.slews, self.run_dir)
        leakage = self.dc_pass()
        refs = self.parallel(self.reference_pass, self.inputs)
        arcs, pins, choices = {}, {}, {}
        for pin in self.inputs:
            rows = refs[pin]
            senses = {(r["in_edge"], r["out_edge"]) for r in rows}
            for r in rows:   # the transient must agree with the DC pass on where the output goes
                if (r["v1"] > self.vdd / 2) != (r["out_edge"] == "rise"):
                    raise spice.SpiceError(f"ref_{pin}: output did not {r['out_edge']} in state {r['side']}")
            if senses <= {("rise", "fall"), ("fall", "rise")}:
                sense = "negative_unate"
            elif senses <= {("rise", "rise"), ("fall", "fall")}:
                sense = "positive_unate"
            else:
                sense = "non_unate"
            choice = {}
            for oe in ("rise", "fall"):
                worst = max((r for r in rows if r["out_edge"] == oe), key=lambda r: r["delay"])
                choice[oe] = (worst["side"], worst["in_edge"])
            choices[pin] = choice
            cap = {}
            for ie in ("rise", "fall"):
                vals = [r["pin_cap"] for r in rows if r["in_edge"] == ie]
                cap[ie] = (max(vals), min(vals))
            pins[pin] = {"rise_capacitance": cap["rise"][0], "fall_capacitance": cap["fall"][0],
                         "capacitance": (cap["rise"][0] + cap["fall"][0]) / 2,
                         "rise_capacitance_range": [cap["rise"][1], cap["rise"][0]],
                         "fall_capacitance_range": [cap["fall"][1], cap["fall"][0]]}
            arcs[pin] = {"timing_sense": sense, "reference": rows,
                         "table_state": {oe: {"side": s, "in_edge": ie} for oe, (s, ie) in choice.items()}}
        tables = self.parallel(lambda p: self.table_pass(p, choices[p]), self.inputs)
        for pin in self.inputs:
            arcs[pin].update(tables[pin])
        return {"cell": self.cell["name"], "corner": self.corner, "netlist": str(self.netlist_path),
                "renamed_nodes": self.cell["renamed"], "output": self.output, "inputs": self.inputs,
                "function": self.function, "index_1": self.slews_ns, "index_2": self.loads_pf,
                "reference_index": list(self.ref), "pins": pins, "arcs": arcs, "leakage": leakage,
                "cell_leakage_power": sum(x["value"] for x in leakage) / len(leakage),
                "max_pin_slew_error": self.max_pin_slew_error,
                "driver_loads_pf": {f"{e}_{i}": self.shapes[("load", i, e)] * 1e12
                                    for i in range(len(self.slews)) for e in driver.EDGES},
                "runtime_s": time.time() - t0}


def characterize(netlist_path, corner_name, run_dir, cell, output, inputs, function) -> dict:
    """Characterize `cell` in `netlist_path` at a kit corner; writes run_dir/<corner>/result.json too."""
    result = Characterizer(netlist_path, corner_name, run_dir, cell, output, inputs, function).run()
    files.write_text(Path(run_dir).resolve() / corner_name / "result.json", json.dumps(result, indent=1))
    return result
