"""Characterize one cell netlist at one corner: timing tables, timing sense, pin capacitance,
leakage and internal energy, all from ngspice on the kit's models.

Steps (every ngspice run one thread; the arcs run side by side, ubs.jobs shares the cores among all runs):
  1. driver waveforms (ubs.char.driver) for the kit's slew index
  2. DC pass over every input state: the truth table of every output (checked against its Liberty function) and
     leakage
  3. reference pass: every sensitizing side state of every (output, input) arc, both edges, at the reference
     point (middle slew and load index): timing sense per side state, worst state per output edge, pin capacitance
  4. table pass: one ngspice process per arc (after the tuning rounds of the live pins, every table's together),
     7x7 points per output edge. A unate arc (one sense in every side state) gets one table set under its worst
     state per output edge; a non-unate arc gets one set per side state (when-conditioned, each with its own
     sense) and a default non_unate set, the worst of them point by point.

Pure-gate pins are driven by captured driver waveforms. A pass pin (it reaches a source or drain: its driver
feeds the output through the cell) is driven live (ubs.char.bench): the driver's output capacitor is tuned per
point, in rounds of tuning runs that stop once the pin has made its edge, until the pin's slew is within
TUNE_SLEW_ERROR of the index; then the point runs once in full at that capacitor, and a table point's figures are
taken the rest of the way to the index along the table's own slope. At the reference slew (the reference and
claimed-load passes, the tables' reference row) the tuning ends within TUNE_REF_ERROR and the figures are taken as
run. Held pass pins are held by the same driver. The reference row depends on no other row (its points' steps are
sized along the row, its live points start from the reference pass and from its own anchors): `rows` limits the
tables to some slew rows (CI's sampled build: ubs.views.cellviews), the reference row coming out as in a whole table.

Definitions (units as the kit's Liberty: ns, pF, pW, pJ for internal energy):
  delay 50 %/50 %, transition 20-80 %. The timed output carries the index load, every other output the smallest.
  Pin capacitance = charge into the pin between its own 20 % and 80 % crossings / (0.6 VDD) at the reference
  slew, max over the pin's sensitizing states (range = min..max) and, for a pass pin, over every load the outputs
  are claimed for (the load shows at it through the pass devices: every sensitizing state at the largest claimed
  load, besides the tables' points; `by_load` keeps the tables' worst per index load).
  Max capacitance: a cell with pass pins claims its outputs only up to the largest index load whose output
  transitions at the reference slew stay within the inputs' max_transition (the largest index slew); other
  cells, the whole index.
  Leakage = VDD*I(VDD) plus the power delivered by the inputs held high (gate leakage counted).
  Internal energy = VDD * (charge from VDD + charge into VSS + charge through the pass pins - charge through the
  timed load) / 2 over the event, static currents removed. The event ends where a run may stop: the output at 95 %
  of its swing and the input finished (a time the step does not move); each charge is the trapezoidal integral of
  its current up to it over the simulator's own steps, so the load's share cancels as the simulator took it.
  Averaging the rails cancels gate charge that enters one rail and leaves the other; on sg13g2_nand2_1 this reads
  within 3 % of the kit's fall_power, about 25 % above its rise_power mid-table. An event's energy is carried by the
  first output (in the cell's order) it toggles.
"""
import concurrent.futures
import dataclasses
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
TUNE_SLEW_ERROR = 0.01           # a live pin's tuning ends this near the index slew (a table point's full run is
                                 # then taken to the index along its table's slope)
TUNE_REF_ERROR = 0.001           # and at the reference slew, whose figures are taken as run (no other row needed)
RUN_SLEW_ERROR = 0.02            # a full run's pin slew (captured, or live at its tuned capacitor) is this near it
LIVE_ROUNDS = 12                 # live driver: tuning rounds of the driver's capacitor (and size) at most
WINDOW_ROUNDS = 2                # a point whose steps were coarser than its edges runs again at most this often
LIVE_TAIL = 2.0                  # live driver: the pin has finished its edge this many index slews past the ramp
ANCHOR_LOADS = (0, 3, 6)         # live pin: the load columns tuned first; the others start from them
SLOPED = ("delay", "transition", "energy", "pin_cap", "pin_cap_whole")   # taken to the index slew along the table
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
SENSE = {("rise", "rise"): "positive_unate", ("fall", "fall"): "positive_unate",
         ("rise", "fall"): "negative_unate", ("fall", "rise"): "negative_unate"}


def figures_of(got, pt, vdd) -> dict:
    """One point's figures in Liberty units, from its deck's printed values."""
    g = {r: got[f"{pt.name}_{r}"] for r in pt.results}
    vdd_charge = -g["q"] + g["i0"] * g["te"]          # delivered by VDD, static part removed
    vss_charge = g["qss"] - g["iss0"] * g["te"]        # taken by VSS, static part removed
    pin_charge = sum(abs(g[f"qp{k}"]) for k in range(len(pt.live_pins)))   # through the pass pins
    load_charge = abs(g["ql"])                         # went through the load (one rail or the other)
    energy = vdd * (vdd_charge + vss_charge + pin_charge - load_charge) / 2
    return {"delay": g["d"] * 1e9, "transition": g["t"] * 1e9, "energy": energy * 1e12,
            "pin_cap": abs(g["qin"]) / (0.6 * vdd) * 1e12,
            "pin_cap_whole": abs(g["qinall"]) / vdd * 1e12, "pin_slew": g["s"] * 1e9,
            "v0": g["v0"], "v1": g["v1"]}


def reference_index(slews, loads) -> tuple:
    """(i, j): the reference point of a table, the middle of its slew and load indices."""
    return len(slews) // 2, len(loads) // 2


def kit_index(corner_name: str):
    """(index_1 slews in ns, index_2 loads in pF) of INDEX_CELL's cell_rise table in the kit Liberty."""
    text = kit.liberty(corner_name).read_text()
    start = text.index(f"cell ({INDEX_CELL})")
    block = text[start:text.index("cell_rise", start) + 400]
    i1 = re.search(r'index_1\s*\("([^"]+)"\)', block).group(1)
    i2 = re.search(r'index_2\s*\("([^"]+)"\)', block).group(1)
    return [float(x) for x in i1.split(",")], [float(x) for x in i2.split(",")]


def logic_value(function: str, state: dict) -> int:
    """Evaluate a Liberty function ('!', '&', '*', '|', '+', '^', parentheses) for a {pin: 0|1} state."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(state[m.group(0)]), function)
    expr = expr.replace("!", " 1 - ").replace("*", " & ").replace("+", " | ")
    return int(eval(expr, {"__builtins__": {}}))


def when_string(state: dict) -> str:
    return "&".join(p if v else "!" + p for p, v in state.items())


def state_tag(state: dict) -> str:
    return "".join(str(v) for v in state.values())


def sense_of(rows) -> str:
    """positive_unate, negative_unate or non_unate from (in_edge, out_edge) pairs seen."""
    senses = {SENSE[(r["in_edge"], r["out_edge"])] for r in rows}
    return senses.pop() if len(senses) == 1 else "non_unate"


class Characterizer:
    def __init__(self, netlist_path, corner_name, run_dir, cell, outputs: dict, inputs, pass_inputs=(), rows=None):
        self.netlist_path = Path(netlist_path).resolve()
        self.corner = kit.corner(corner_name)
        self.vdd = self.corner["voltage"]
        self.run_dir = Path(run_dir).resolve() / corner_name
        self.cell = netlist.load_cell(self.netlist_path, cell)
        self.outputs, self.inputs = dict(outputs), list(inputs)
        self.live = tuple(p for p in self.inputs if p in pass_inputs)
        slews, loads = kit_index(corner_name)
        self.slews_ns, self.loads_pf = slews, loads
        self.slews = [s * 1e-9 for s in slews]
        self.loads = [c * 1e-12 for c in loads]
        self.ref = reference_index(slews, loads)
        self.rows = list(range(len(slews))) if rows is None else sorted(rows)   # the slew rows tabulated
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.subckt = self.run_dir / f"{cell}.ngspice"
        self.subckt.write_text(f"* from {self.netlist_path}\n" + self.cell["text"])
        self.max_pin_slew_error = 0.0
        self.drivers_used = {}            # live driver -> points it drove
        self.tuned = {}                   # (deck, point name) -> the point as run in full (live: its tuned capacitor)

    # -- shared pieces -------------------------------------------------------------------------------------
    def head(self, drives=(0,)):
        return bench.header(self.cell, self.corner, self.subckt, self.inputs, self.outputs, self.live, drives=drives)

    def point(self, name, pin, in_edge, output, out_edge, side, i, j, est_from=None, est=None, est_slew=None):
        """A point at slew i and load j; est_from names the point its time step is sized from (at slew index
        est_slew, default i), else est is the expected output slew."""
        before = self.slews[i if est_slew is None else est_slew]
        common = dict(name=name, pin=pin, in_edge=in_edge, output=output, out_edge=out_edge, side=side,
                      in_slew=self.slews[i], load=self.loads[j], other_load=self.loads[0],
                      est_out_slew=est, est_from=est_from, live_pins=self.live, slew_ratio=self.slews[i] / before,
                      window_margin=bench.WINDOW_SLEW_SHIFT * abs(self.slews[i] - before))
        if pin in self.live:                 # the driver's input ramps the other way
            ramp = self.slews[i] * driver.LIVE_RAMP_PER_SLEW
            v_from = 0.0 if in_edge == "rise" else self.vdd
            pwl = [(0.0, self.vdd - v_from), (T_START, self.vdd - v_from), (T_START + ramp, v_from)]
            t_end = T_START + ramp + LIVE_TAIL * self.slews[i]
            return bench.Point(pwl=pwl, t_end=t_end, tstop=t_end + TSTOP_MARGIN, i50=T_START + ramp / 2,
                               c_drv=self.live_loads[("load", i, in_edge)], **common)
        pwl = driver.pwl_points(self.shapes[(i, in_edge)], in_edge, self.vdd, T_START)
        t20 = driver.crossing(pwl, 0.2 * self.vdd)
        t80 = driver.crossing(pwl, 0.8 * self.vdd)
        return bench.Point(pwl=pwl, t_end=pwl[-1][0], tstop=pwl[-1][0] + TSTOP_MARGIN,
                           t20=min(t20, t80), t80=max(t20, t80), i50=driver.crossing(pwl, 0.5 * self.vdd), **common)

    def _run(self, points, name):
        deck = bench.deck(self.head(bench.deck_drives(points)), points, self.vdd, self.outputs, self.inputs, self.live)
        return spice.run_deck(deck, self.run_dir, name, bench.expect(points))

    def run_points(self, points, name):
        """Run the points once in full, in one deck (a live point at the capacitor tune() found; the caller takes a
        table point's figures the rest of the way to the index slew: to_index_slew); a point whose steps were coarser
        than the edges it made runs again (bench.step_misses), at most WINDOW_ROUNDS times. Each pin's slew must be
        within RUN_SLEW_ERROR of the index. Returns {point_result: value}; each point
        as run is in self.tuned, and with its figures in <run_dir>/<name>.points.json (what ubs.char.accuracy reruns
        at a fixed step)."""
        found, todo, latest = {}, list(points), {pt.name: pt for pt in points}
        for rnd in range(WINDOW_ROUNDS + 1):
            got_now = self._run(todo, name if rnd == 0 else f"{name}_again{rnd}")
            found.update(got_now)
            again = []
            for pt in todo:
                retry = bench.step_misses(pt, {r: got_now[f"{pt.name}_{r}"] for r in ("t", "a05", "a95", "tm", "fo",
                                                                                      "wa", "wb")})
                if retry:
                    again.append(retry)
            if not again:
                break
            if rnd == WINDOW_ROUNDS:
                raise spice.SpiceError(f"deck {name}: {again[0].name}'s steps were coarser than its edges "
                                       f"{WINDOW_ROUNDS + 1} times (last: window {again[0].out_window}, expected "
                                       f"output slew {again[0].est_out_slew})")
            todo = again
            latest.update({pt.name: pt for pt in again})
        points = [latest[pt.name] for pt in points]
        got = {}
        for pt in points:
            self.tuned[(name, pt.name)] = pt
            res = {r: found[f"{pt.name}_{r}"] for r in pt.results}
            error = abs(res["s"] / pt.in_slew - 1)
            if error > RUN_SLEW_ERROR:
                raise spice.SpiceError(f"deck {name}: pin slew {res['s']:.4e} at {pt.name} is not the index "
                                       f"{pt.in_slew:.4e}")
            self.max_pin_slew_error = max(self.max_pin_slew_error, error)
            if pt.live:
                used = bench.LIVE_DRIVERS[pt.drive]
                self.drivers_used[used] = self.drivers_used.get(used, 0) + 1
            got.update({f"{pt.name}_{r}": v for r, v in res.items()})
        files.write_text(self.run_dir / f"{name}.points.json", json.dumps({
            "vdd": self.vdd, "outputs": list(self.outputs), "inputs": self.inputs, "live": list(self.live),
            "points": [{"point": dataclasses.asdict(pt), "figures": figures_of(got, pt, self.vdd)} for pt in points]}))
        return got

    def tune(self, points, name) -> dict:
        """{point name: the point at its tuned capacitor (and driver)} for live points: rounds of tuning runs (each
        stops once the pin has made its edge) move the driver's capacitor toward the index slew (secant) until the
        pin's slew is within TUNE_SLEW_ERROR of it (TUNE_REF_ERROR at the reference slew), at most LIVE_ROUNDS
        rounds."""
        done, todo, tried = {}, list(points), {}
        for rnd in range(LIVE_ROUNDS):
            runs = [bench.Point(**{**pt.__dict__, "pin_only": True}) for pt in todo]
            found = self._run(runs, f"{name}_tune{rnd}")
            retry = []
            for pt in todo:
                res = {r: found[f"{pt.name}_{r}"] for r in ("s", "qinall")}
                tried.setdefault(pt.name, []).append((pt.c_drv, res))
                gate = TUNE_REF_ERROR if pt.in_slew == self.slews[self.ref[0]] else TUNE_SLEW_ERROR
                if abs(res["s"] / pt.in_slew - 1) <= gate:
                    done[pt.name] = pt
                else:
                    retry.append(self._retuned(pt, tried[pt.name]))
            todo = retry
            if not todo:
                return done
        pt = todo[0]
        raise spice.SpiceError(f"deck {name}: pin slew at {pt.name} not within its tuning gate of the index "
                               f"{pt.in_slew:.4e} after {LIVE_ROUNDS} rounds: {tried[pt.name]}")

    def _retuned(self, pt, runs):
        """The point again with the driver capacitor moved toward the index slew (secant; first step: along the
        driver's own slew-per-load at this slew, or for a larger driver the slew taken proportional to its whole
        load, its pin part estimated from the pin's charge). A driver that cannot make the slew with no capacitor
        at all gives way to the next larger one (its runs start over)."""
        target, drive = pt.in_slew, pt.drive
        c, last = runs[-1]
        slope = self.live_loads.get(("slope", self.slews.index(target), pt.in_edge)) if drive == 0 else None
        if len(runs) == 1 and slope:        # the driver's own slew-per-load (the pin's load adds to its capacitor)
            c_new = c + (target - last["s"]) / slope
        elif len(runs) == 1:
            pin_c = abs(last["qinall"]) / self.vdd
            c_new = (c + pin_c) * target / last["s"] - pin_c
        else:
            c1, s1 = runs[-2][0], runs[-2][1]["s"]
            s2 = last["s"]
            c_new = c + (target - s2) * (c - c1) / (s2 - s1) if s2 != s1 else c * target / s2
        if c_new < 0:                       # none at all is this driver's limit; past it, the next driver
            c_new = 0.0
            if c == 0.0:
                drive += 1
                if drive == len(bench.LIVE_DRIVERS):
                    raise spice.SpiceError(f"{pt.name}: no driver of {bench.LIVE_DRIVERS} makes slew {target:.4e} at "
                                           f"pin {pt.pin} (tried {[(c, r['s']) for c, r in runs]})")
                runs.clear()
                c_new = self.live_loads[("load", self.slews.index(pt.in_slew), pt.in_edge)]
        return bench.Point(**{**pt.__dict__, "c_drv": c_new, "drive": drive})

    def measures(self, got, pt):
        return figures_of(got, pt, self.vdd)

    # -- steps ----------------------------------------------------------------------------------------------
    def capture_drivers(self, indices):
        """Captured waveforms for gate pins at the given slew indices; for live pins the driver's load alone at
        each (the first guess of its capacitor). Keys as driver.capture's, with the index into self.slews."""
        def at(got):
            return {(k[0], indices[k[1]], k[2]) if k[0] in ("load", "stretch", "slope") else (indices[k[0]], k[1]): v
                    for k, v in got.items()}
        slews = [self.slews[i] for i in indices]
        self.shapes, self.live_loads = {}, {}
        if len(self.live) < len(self.inputs):
            self.shapes = at(driver.capture(self.corner, slews, self.run_dir))
        if self.live:
            self.live_loads = at(driver.capture(self.corner, slews, self.run_dir, driver.LIVE_RAMP_PER_SLEW, "_live"))

    def set_levels(self, state):
        """Deck lines holding every input at its level in `state` (a live pin through its driver)."""
        lines = []
        for p, v in state.items():
            if p in self.live:
                lines.append(bench._flat(f"vr{p.lower()}", 0.0 if v else self.vdd))
            else:
                lines.append(bench._flat(f"v{p.lower()}", self.vdd if v else 0.0))
        return lines

    def dc_pass(self):
        states = [dict(zip(self.inputs, bits)) for bits in product((0, 1), repeat=len(self.inputs))]
        lines = self.head() + [".control", "set numdgt=8"]
        names = []
        for k, st in enumerate(states):
            lines += self.set_levels(st) + ["op"]
            vec = [f"s{k}_o{m}" for m in range(len(self.outputs))] + [f"s{k}_ivdd"] + \
                [f"s{k}_i{p.lower()}" for p in self.inputs]
            lines += [f"let s{k}_o{m} = v({o.lower()})" for m, o in enumerate(self.outputs)]
            lines.append(f"let s{k}_ivdd = i(vdd)")
            lines += [f"let s{k}_i{p.lower()} = {'-' if p in self.live else ''}i({'vi' if p in self.live else 'v'}"
                      f"{p.lower()})" for p in self.inputs]
            lines += ["print " + " ".join(vec), "destroy all"]
            names += vec
        lines += [".endc", ".end"]
        got = spice.run_deck("\n".join(lines) + "\n", self.run_dir, "dc", names)
        truth, leakage = {}, []
        for k, st in enumerate(states):
            row = {}
            for m, (o, function) in enumerate(self.outputs.items()):
                v = got[f"s{k}_o{m}"]
                if 0.1 * self.vdd < v < 0.9 * self.vdd:
                    raise spice.SpiceError(f"deck dc: output {o} {v:.3f} V is not at a rail in state {st}")
                row[o] = int(v > self.vdd / 2)
                if row[o] != logic_value(function, st):
                    raise ValueError(f"{self.netlist_path}: output {o} = {row[o]} in state {st} contradicts {function}")
            truth[state_tag(st)] = row
            power = -self.vdd * got[f"s{k}_ivdd"]
            power += sum(-self.vdd * got[f"s{k}_i{p.lower()}"] for p in self.inputs if st[p])
            leakage.append({"when": when_string(st), "value": power * 1e12})
        self.truth = truth
        return leakage

    def sensitizing(self, output, pin):
        """[(side_state, in_edge, out_edge)] where toggling pin toggles the output (from the DC pass)."""
        others = [p for p in self.inputs if p != pin]
        found = []
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            lo = self.truth[state_tag({p: (0 if p == pin else side[p]) for p in self.inputs})][output]
            hi = self.truth[state_tag({p: (1 if p == pin else side[p]) for p in self.inputs})][output]
            if lo != hi:
                found.append((side, "rise", "rise" if hi > lo else "fall"))
                found.append((side, "fall", "rise" if lo > hi else "fall"))
        return found

    def conditions(self, output, rows) -> dict:
        """{when: reference rows} of a non-unate arc: its rows grouped by the side pins that appear in the output's
        function (a pin the output does not depend on is no part of the condition)."""
        support = set(re.findall(r"[A-Za-z_]\w*", self.outputs[output]))
        groups = {}
        for r in rows:
            cond = when_string({p: v for p, v in r["side"].items() if p in support})
            groups.setdefault(cond, []).append(r)
        return groups

    def carrier(self, pin, side) -> str:
        """The output that carries the energy of pin's events under `side`: the first (cell order) they toggle."""
        lo = self.truth[state_tag({p: (0 if p == pin else side[p]) for p in self.inputs})]
        hi = self.truth[state_tag({p: (1 if p == pin else side[p]) for p in self.inputs})]
        return next(o for o in self.outputs if lo[o] != hi[o])

    def reference_pass(self, pin, j=None, deck="ref"):
        """Every sensitizing state of every output of `pin`, both edges, at the reference point (or at the reference
        slew and load index j)."""
        i, j = self.ref[0], self.ref[1] if j is None else j
        points, prev, meta = [], {}, []
        for output in self.outputs:
            for side, ie, oe in self.sensitizing(output, pin):
                name = f"r{len(points)}"
                key = (output, oe)
                points.append(self.point(name, pin, ie, output, oe, side, i, j, est_from=prev.get(key),
                                         est=None if key in prev else 0.1 * self.slews[i]))
                prev[key] = name
                meta.append(output)
        name = f"{deck}_{pin}"
        if pin in self.live:
            tuned = self.tune(points, name)
            points = [tuned[pt.name] for pt in points]
        got = self.run_points(points, name)
        return [dict(output=o, side=pt.side, in_edge=pt.in_edge, out_edge=pt.out_edge, **self.measures(got, pt))
                for o, pt in zip(meta, points)]

    def claimed_load_pass(self, pin, max_cap):
        """A pass pin at the largest load the outputs are claimed for, every sensitizing state: the output's load
        shows at the pin through the pass devices, most at that load and not only in the states the tables use."""
        return self.reference_pass(pin, self.loads_pf.index(max_cap), "claimed")

    def table_points(self, pin, output, plans, at=None) -> dict:
        """{(k, i, j): point} of plan k at slew i and load j, for (i, j) in `at` (default every one of self.rows);
        each point's step is sized from the output slew of the point before it (ubs.char.bench): above the reference
        slew the next smaller slew at its load (its column), else the next smaller load at its slew (its row), so
        the reference row needs no other."""
        every = [(i, j) for i in self.rows for j in range(len(self.loads))]
        points = {}
        for k, (key, oe, side, ie) in enumerate(plans):
            for i, j in at or every:
                before = (i - 1, j) if i > self.ref[0] else (i, j - 1) if j else None
                prev = f"p{k}_{before[0]}_{before[1]}" if before else None
                points[(k, i, j)] = self.point(f"p{k}_{i}_{j}", pin, ie, output, oe, side, i, j, est_from=prev,
                                               est=None if prev else 0.5 * self.slews[i],
                                               est_slew=before[0] if before else i)
        return points

    def tune_tables(self, jobs, arcs):
        """Every live table's points tuned, all tables together, phase by phase (the ANCHOR_LOADS columns row by
        row outward from the reference slew, then the other columns; each point starting where live_start puts it):
        one deck a round for every table, each point as tuned in self.tuned under its table's deck name."""
        every = [(i, j) for i in self.rows for j in range(len(self.loads))]
        away = sorted({abs(i - self.ref[0]) for i, _ in every})
        phases = [[(i, j) for i, j in every if j in ANCHOR_LOADS and abs(i - self.ref[0]) == d] for d in away]
        phases.append([(i, j) for i, j in every if j not in ANCHOR_LOADS])
        for phase, at in enumerate(p for p in phases if p):
            batch = {}
            for t, (output, pin) in enumerate(jobs):
                name = f"table_{pin}_{output}"
                for (k, i, j), pt in self.table_points(pin, output, arcs[output][pin]["plans"], at).items():
                    pt = self.live_start(pt, name, k, i, j, phase)
                    batch[f"t{t}_{pt.name}"] = (name, pt)      # a name of its own in the shared deck
            done = self.tune([dataclasses.replace(pt, name=key) for key, (_, pt) in batch.items()], f"tune_{phase}")
            for key, (name, pt) in batch.items():
                self.tuned[(name, pt.name)] = dataclasses.replace(done[key], name=pt.name)

    def table_pass(self, pin, output, plans):
        """plans: [(key, out_edge, side, in_edge)]; 7x7 tables per plan, {key: {table: rows, 'pin_cap_by_load'}}.
        Every point runs once in full, in one deck, in load columns (table_points); a live pin's points at the
        capacitor and driver tune_tables found, their figures then taken the rest of the way to the index slew
        along the table's own slope."""
        name = f"table_{pin}_{output}"
        points = self.table_points(pin, output, plans)
        if pin in self.live:
            points = {kij: dataclasses.replace(pt, c_drv=self.tuned[(name, pt.name)].c_drv,
                                               drive=self.tuned[(name, pt.name)].drive) for kij, pt in points.items()}
        order = sorted(points)                      # plan, slew, load: a point's column predecessor runs first
        got = {}
        for drive in sorted({pt.drive for pt in points.values()}, reverse=True):
            batch = []                              # a deck per driver: each carries only the inverters it drives
            for kij in (kij for kij in order if points[kij].drive == drive):
                pt = points[kij]
                prev = pt.est_from
                if prev and points[tuple(int(x) for x in prev[1:].split("_"))].drive != drive:
                    pt = dataclasses.replace(pt, est_from=None,
                                             est_out_slew=got.get(f"{prev}_t", pt.est_out_slew or 0.5 * pt.in_slew))
                batch.append(pt)
            got.update(self.run_points(batch, name if drive == max(p.drive for p in points.values())
                                       else f"{name}_{bench.LIVE_DRIVERS[drive]}"))
            points.update({tuple(int(x) for x in pt.name[1:].split("_")): pt for pt in batch})
        figures = {kij: self.measures(got, points[kij]) for kij in order}
        if pin in self.live:
            figures = self.to_index_slew(figures)
        sets = {}
        for (k, i, j), m in figures.items():
            key, oe, ie = plans[k][0], plans[k][1], plans[k][3]
            t = sets.setdefault(key, {"pin_cap_by_load": {e: [0.0] * len(self.loads) for e in ("rise", "fall")}})
            for kind in (f"cell_{oe}", f"{oe}_transition", f"{oe}_power"):
                t.setdefault(kind, [[None] * len(self.loads) for _ in self.slews])
            for kind, what in ((f"cell_{oe}", "delay"), (f"{oe}_transition", "transition"), (f"{oe}_power", "energy")):
                t[kind][i][j] = m[what]
            if i == self.ref[0]:
                t["pin_cap_by_load"][ie][j] = max(t["pin_cap_by_load"][ie][j], m["pin_cap"])
        return sets

    def live_start(self, pt, name, k, i, j, phase):
        """A live table point's first capacitor. On an anchor column: at the reference slew (phase 0) the driver's
        own load less what the pin added at the reference point (the driver's own load minus the capacitor tuned
        there, same output, state and edge); at another slew the capacitor tuned one row nearer the reference slew
        in the same column, in the same proportion to the driver's own load there (the pin's share grows with the
        slew). Elsewhere (the last phase) its anchors' tuned capacitors, interpolated in load, on the smaller of
        their drivers."""
        if j in ANCHOR_LOADS:
            edge = pt.in_edge
            if phase == 0:
                ref = next((r for (deck, _), r in self.tuned.items() if deck == f"ref_{pt.pin}" and
                            (r.output, r.side, r.in_edge, r.drive) == (pt.output, pt.side, pt.in_edge, 0)), None)
                if not ref:
                    return pt
                pin_c = self.live_loads[("load", self.ref[0], edge)] - ref.c_drv
                return bench.Point(**{**pt.__dict__, "c_drv": max(pt.c_drv - pin_c, 0.0)})
            near = i + (1 if i < self.ref[0] else -1)
            ref = self.tuned[(name, f"p{k}_{near}_{j}")]
            if ref.drive:                   # a larger driver: its capacitor scaled with the slew
                return bench.Point(**{**pt.__dict__, "drive": ref.drive, "c_drv": ref.c_drv * pt.in_slew / ref.in_slew})
            share = ref.c_drv / self.live_loads[("load", near, edge)]
            return bench.Point(**{**pt.__dict__, "c_drv": share * self.live_loads[("load", i, edge)]})
        lo = max(a for a in ANCHOR_LOADS if a < j)
        hi = min(a for a in ANCHOR_LOADS if a > j)
        a, b = self.tuned[(name, f"p{k}_{i}_{lo}")], self.tuned[(name, f"p{k}_{i}_{hi}")]
        if a.drive != b.drive:
            low = min((a, b), key=lambda p: p.drive)
            return bench.Point(**{**pt.__dict__, "c_drv": low.c_drv, "drive": low.drive})
        w = (self.loads[j] - self.loads[lo]) / (self.loads[hi] - self.loads[lo])
        return bench.Point(**{**pt.__dict__, "c_drv": a.c_drv + w * (b.c_drv - a.c_drv), "drive": a.drive})

    def to_index_slew(self, figures) -> dict:
        """{(k, i, j): figures} of a live table with each figure moved from its run's pin slew (within
        TUNE_SLEW_ERROR of the index, or so) to the index, along the chord of the neighbouring slews at the same
        load (one-sided at the table's ends); the reference row's are taken as run (within TUNE_REF_ERROR)."""
        out = {}
        rows = self.rows
        for (k, i, j), m in figures.items():
            off = self.slews_ns[i] - m["pin_slew"]
            if i == self.ref[0] or abs(off) <= 1e-9 * self.slews_ns[i]:
                out[(k, i, j)] = m
                continue
            n = rows.index(i)
            lo, hi = figures[(k, rows[max(n - 1, 0)], j)], figures[(k, rows[min(n + 1, len(rows) - 1)], j)]
            ds = hi["pin_slew"] - lo["pin_slew"]
            moved = {f: m[f] + (hi[f] - lo[f]) / ds * off for f in SLOPED}
            out[(k, i, j)] = {**m, **moved, "pin_slew": self.slews_ns[i]}
        return out

    def max_capacitance(self, tables) -> float:
        """The largest load (pF) the outputs are claimed for. A cell with pass pins (its outputs are not restored):
        the largest index load at which every output transition at the reference slew stays within the inputs'
        max_transition (the index's largest slew: no output may make a slew no input accepts); any other cell:
        the whole index."""
        if not self.live:
            return self.loads_pf[-1]
        limit, i = self.slews_ns[-1], self.ref[0]
        ok = [all(t[f"{e}_transition"][i][j] <= limit for sets in tables.values() for t in sets.values()
                  for e in ("rise", "fall")) for j in range(len(self.loads))]
        if not ok[0]:
            raise spice.SpiceError(f"{self.cell['name']}: output transition over {limit} ns even at the smallest load")
        return self.loads_pf[ok.index(False) - 1 if False in ok else -1]

    def pin_capacitance(self, pin, rows, table_sets, max_cap, claimed_rows=()) -> dict:
        """Pin capacitance per input edge: the max over the reference rows (every sensitizing state) and, for a
        pass pin, over the table points at the reference slew of every load up to max_cap and every sensitizing
        state at max_cap (claimed_rows); the range is min..max. by_load: the worst of either edge per index load
        among the tables' states."""
        by_load = {e: [max([0.0] + [t["pin_cap_by_load"][e][j] for t in table_sets]) for j in range(len(self.loads))]
                   for e in ("rise", "fall")}
        cap = {}
        for ie in ("rise", "fall"):
            vals = [r["pin_cap"] for r in rows if r["in_edge"] == ie]
            if pin in self.live:           # over the claimed loads (the reference one may lie beyond them)
                claimed = [c for c, load in zip(by_load[ie], self.loads_pf) if load <= max_cap]
                vals = claimed + (vals if self.loads_pf[self.ref[1]] <= max_cap else []) + \
                    [r["pin_cap"] for r in claimed_rows if r["in_edge"] == ie]
            cap[ie] = (max(vals), min(vals))
        return {"rise_capacitance": cap["rise"][0], "fall_capacitance": cap["fall"][0],
                "capacitance": (cap["rise"][0] + cap["fall"][0]) / 2,
                "rise_capacitance_range": [cap["rise"][1], cap["rise"][0]],
                "fall_capacitance_range": [cap["fall"][1], cap["fall"][0]],
                "pass": pin in self.live, "by_load": [max(r, f) for r, f in zip(by_load["rise"], by_load["fall"])]}

    def finish_arc(self, output, pin, arc, sets):
        """Put the table sets into the arc: a unate arc takes its one set; a non-unate arc its when sets and a
        default, their worst point by point. Each set says whether it carries its events' energy."""
        for t in sets.values():
            t.pop("pin_cap_by_load")
        plans = arc.pop("plans")
        if arc["timing_sense"] != "non_unate":
            arc.update(sets[None])
            arc["energy"] = all(self.carrier(pin, s["side"]) == output for s in arc["table_state"].values())
            return
        arc["when"] = {}
        groups = self.conditions(output, arc["reference"])
        for key, t in sets.items():
            side = next(r["side"] for r in groups[key])
            arc["when"][key] = {"side": side, "timing_sense": sense_of(groups[key]),
                                "table_state": {oe: {"side": sd, "in_edge": ie} for k, oe, sd, ie in plans if k == key},
                                "energy": self.carrier(pin, side) == output, **t}
        for kind in TABLES:
            arc[kind] = [[None if i not in self.rows else max(w[kind][i][j] for w in arc["when"].values())
                          for j in range(len(self.loads))] for i in range(len(self.slews))]
        arc["energy"] = any(w["energy"] for w in arc["when"].values())

    def parallel(self, fn, items):
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(items))) as pool:
            return dict(zip(items, pool.map(fn, items)))

    def classify(self, refs):
        """{output: {pin: arc}} from the reference pass: sense, reference rows, which table sets to make."""
        arcs = {}
        for pin, all_rows in refs.items():
            for r in all_rows:   # the transient must agree with the DC pass on where the output goes
                if (r["v1"] > self.vdd / 2) != (r["out_edge"] == "rise"):
                    raise spice.SpiceError(f"ref_{pin}: {r['output']} did not {r['out_edge']} in state {r['side']}")
            for output in self.outputs:
                rows = [r for r in all_rows if r["output"] == output]
                if not rows:
                    continue
                arc = {"timing_sense": sense_of(rows), "reference": rows}
                if arc["timing_sense"] == "non_unate":      # one set per state of the side pins the output
                    plans = []                               # depends on, under the worst of the rest per edge
                    for cond, mine in self.conditions(output, rows).items():
                        for oe in ("rise", "fall"):
                            worst = max((r for r in mine if r["out_edge"] == oe), key=lambda r: r["delay"])
                            plans.append((cond, oe, worst["side"], worst["in_edge"]))
                else:                                        # the worst state per output edge
                    plans = []
                    for oe in ("rise", "fall"):
                        worst = max((r for r in rows if r["out_edge"] == oe), key=lambda r: r["delay"])
                        plans.append((None, oe, worst["side"], worst["in_edge"]))
                    arc["table_state"] = {oe: {"side": s, "in_edge": ie} for _, oe, s, ie in plans}
                arc["plans"] = plans
                arcs.setdefault(output, {})[pin] = arc
        return arcs

    def run(self) -> dict:
        t0 = time.time()
        self.max_pin_slew_error = 0.0
        self.capture_drivers(list(range(len(self.slews))))
        leakage = self.dc_pass()
        refs = self.parallel(self.reference_pass, self.inputs)
        arcs = self.classify(refs)
        jobs = [(o, p) for o in arcs for p in arcs[o]]
        if self.live:
            self.tune_tables([(o, p) for o, p in jobs if p in self.live], arcs)
        tables = self.parallel(lambda op: self.table_pass(op[1], op[0], arcs[op[0]][op[1]]["plans"]), jobs)
        max_cap = self.max_capacitance(tables)
        at_claimed = self.parallel(lambda pin: self.claimed_load_pass(pin, max_cap), self.live)
        pins = {pin: self.pin_capacitance(pin, refs[pin], [t for (o, p), sets in tables.items() if p == pin
                                                           for t in sets.values()], max_cap, at_claimed.get(pin, ()))
                for pin in self.inputs}
        for (o, p), sets in tables.items():
            self.finish_arc(o, p, arcs[o][p], sets)
        return {"cell": self.cell["name"], "corner": self.corner, "netlist": str(self.netlist_path),
                "renamed_nodes": self.cell["renamed"], "outputs": self.outputs, "inputs": self.inputs,
                "pass_inputs": list(self.live), "driver": driver.DRIVER_CELL, "live_drivers_used": self.drivers_used,
                "index_1": self.slews_ns, "index_2": self.loads_pf,
                "reference_index": list(self.ref), "rows": self.rows, "pins": pins, "arcs": arcs, "leakage": leakage,
                "max_capacitance": max_cap,
                "cell_leakage_power": sum(x["value"] for x in leakage) / len(leakage),
                "max_pin_slew_error": self.max_pin_slew_error,
                "driver_loads_pf": {f"{kind}{e}_{i}": loads[("load", i, e)] * 1e12
                                    for kind, loads in (("", self.shapes), ("live_", self.live_loads)) if loads
                                    for i in range(len(self.slews)) for e in driver.EDGES},
                "runtime_s": time.time() - t0}


def characterize(netlist_path, corner_name, run_dir, cell, outputs, inputs, pass_inputs=(), rows=None) -> dict:
    """Characterize `cell` in `netlist_path` at a kit corner; writes run_dir/<corner>/result.json too. rows: the
    slew rows of the tables to make (None: all; the others are None)."""
    result = Characterizer(netlist_path, corner_name, run_dir, cell, outputs, inputs, pass_inputs, rows).run()
    files.write_text(Path(run_dir).resolve() / corner_name / "result.json", json.dumps(result, indent=1))
    return result
