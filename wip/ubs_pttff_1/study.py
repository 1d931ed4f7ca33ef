"""Schematic-level study of ubs_pttff_1 in ngspice, on the hand-written CDL beside this file.

    PDK=ihp-sg13g2 python3 wip/ubs_pttff_1/study.py [--run DIR] [--corners typ,slow,fast] [TEST ...]

TEST is any of shift, level, pulse, minpulse, timing, energy, kit (default: all). Each deck is written and run in
DIR/<corner>/ (default build/pttff_study) through ubs.spice (the kit's .spiceinit beside it, the kit's MOS library at
the corner's section, one thread); waveforms come back with wrdata and are read here. The figures go to
DIR/study.json; with --save-decks the decks that made them are copied beside this file (decks/<corner>/<test>/).

Bench (every test): the ideal sources are inverted by kit sg13g2_inv_2 drivers, one per pin and per copy of the
cell, so every CK and D pin sees a real gate's edge and every copy the same; Q drives a kit sg13g2_inv_1. The cell
draws from its own supply (vddc), so the energy is the cell's alone. Times are taken at the pins, 50 % of VDD.
"""
import argparse
import concurrent.futures
import json
import random
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from ubs import kit, spice               # noqa: E402
from ubs.char import netlist             # noqa: E402

CELL = "ubs_pttff_1"
CDL = HERE / f"{CELL}.cdl"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
RAMP = 30e-12            # ideal source 0-100 % ramp (the inv_2 driver shapes the pin edge)
TMAX = 1e-12             # max time step of the timing decks
PERIOD = 2e-9            # CK period (every test)
SEED = 1                 # the shift register's D sequence
BITS = 64
STAGES = 8
COPIES = 10              # points per timing deck (copies of the cell, each with its own D timing)
GLITCH = 0.1             # Q, once within this fraction of VDD of its rail, must stay there (setup, hold, level test)


def cell_text(cdl=None):
    return netlist.load_hierarchy(cdl or CDL, CELL)["text"]


def header(corner, cdl=None, extra=""):
    c = kit.corner(corner)
    v = c["voltage"]
    return [f"* {CELL} study, {corner}", spice.model_lines(c).rstrip(),
            f'.include "{kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice")}"',
            cell_text(cdl).rstrip(), extra.rstrip(),
            f"VDD vdd 0 {v}", f"VDDC vddc 0 {v}", "VSS vss 0 0"], v


def pwl(name, node, v, edges, start):
    """An ideal source at node: level `start` (0/1), toggling at each time in edges (ramp RAMP)."""
    pts, level = [(0.0, start)], start
    for t in edges:
        pts += [(t, level), (t + RAMP, 1 - level)]
        level = 1 - level
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {lv * v:.4f}" for t, lv in pts) + ")"


def unit(k, v, ck_edges, d_edges, d_start, cell=CELL, ports="q d ck"):
    """Copy k of the cell: CK and D driven by inv_2 from ideal sources (inverted), Q into inv_1."""
    q, d, ck = (f"{p}{k}" for p in ports.split())
    return [pwl(f"VCK{k}", f"cki{k}", v, ck_edges, 1), f"XCKD{k} {ck} cki{k} vdd vss sg13g2_inv_2",
            pwl(f"VD{k}", f"di{k}", v, d_edges, 1 - d_start), f"XDD{k} {d} di{k} vdd vss sg13g2_inv_2",
            f"XU{k} {q} {d} {ck} vddc vss {cell}", f"XLD{k} qb{k} {q} vdd vss sg13g2_inv_1"]


def run(lines, run_dir, name, vecs, tstop, tmax=TMAX, more=()):
    """Run a deck, return {vector: array} with 'time' (wrdata, one time scale)."""
    deck = lines + [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
                    f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e}", *more,
                    f"wrdata {name}.data {' '.join(vecs)}", ".endc", ".end"]
    spice.run_deck("\n".join(deck) + "\n", run_dir, name)
    data = np.loadtxt(Path(run_dir) / f"{name}.data", skiprows=1)
    names = (Path(run_dir) / f"{name}.data").read_text().split("\n", 1)[0].split()
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def crossings(t, y, level):
    """[(time, +1 rising / -1 falling)] where y crosses level, linearly interpolated."""
    s = np.sign(y - level)
    idx = np.nonzero(s[1:] * s[:-1] < 0)[0]
    out = []
    for i in idx:
        f = (level - y[i]) / (y[i + 1] - y[i])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if y[i + 1] > y[i] else -1))
    return out


def at(t, y, when):
    return float(np.interp(when, t, y))


# ---------------------------------------------------------------- (d) CK->Q, setup and hold, by k-section
T1, T2 = 1.0e-9, 1.0e-9 + PERIOD      # the first CK rise writes !v, the second the value under test


def timing_deck(corner, kind, value, offsets, run_dir, name):
    """COPIES copies; copy k's D edge `offsets[k]` before (setup) or after (hold) the second CK rise (source time).
    setup: D = !v until T2 - off, then v. hold: D = !v, v from T2 - PERIOD/2, back to !v at T2 + off.
    Returns per copy {'ckq', 'ok', 'd_at_pin'} (pin times relative to the CK pin's 50 % crossing)."""
    lines, v = header(corner)
    ck_edges = [T1, T1 + PERIOD / 2, T2, T2 + PERIOD / 2]
    for k, off in enumerate(offsets):
        if kind == "setup":
            d_edges = [T2 - off]
        elif kind == "hold":
            d_edges = [T2 - PERIOD / 2, T2 + off]
        else:                                          # nominal: D long settled
            d_edges = [T2 - PERIOD / 2]
        lines += unit(k, v, ck_edges, d_edges, 1 - value)
    tstop = T2 + PERIOD * 0.75
    vecs = [f"v({p}{k})" for k in range(len(offsets)) for p in ("ck", "d", "q")]
    w = run(lines, run_dir, name, vecs, tstop)
    t, out = w["time"], []
    for k in range(len(offsets)):
        tck = [x for x, s in crossings(t, w[f"v(ck{k})"], v / 2) if s > 0 and x > T2 - 0.2e-9][0]
        dx = [x for x, _ in crossings(t, w[f"v(d{k})"], v / 2)]
        qx = crossings(t, w[f"v(q{k})"], v / 2)
        qend = w[f"v(q{k})"][-1]
        right = (qend > 0.9 * v) if value else (qend < 0.1 * v)
        after = [x for x, s in qx if x > tck]
        last = after[-1] if after else None
        q = w[f"v(q{k})"]
        rail = v if value else 0.0
        near = np.nonzero((t > (last or t[-1])) & (np.abs(q - rail) < GLITCH * v))[0]
        glitch = float(np.abs(q[near[0]:] - rail).max()) / v if len(near) else 1.0
        d_pin = (dx[-1] - tck) if dx else None
        out.append({"ckq": (last - tck) if last else None, "right": bool(right), "d_at_pin": d_pin,
                    "q_crossings_after": len(after), "glitch": glitch})
    return out


def ksection(corner, kind, value, nominal, run_dir, lo=-0.6e-9, hi=0.6e-9, rounds=4):
    """Smallest offset (setup: D before CK; hold: D after CK) at which the capture is right and CK->Q is within
    110 % of nominal, by k-section (COPIES points per round) between lo (fails) and hi (passes)."""
    def passes(r):
        return (r["right"] and r["ckq"] is not None and r["ckq"] <= 1.1 * nominal and r["q_crossings_after"] == 1
                and r["glitch"] <= GLITCH)
    best = None
    for rnd in range(rounds):
        offs = list(np.linspace(lo, hi, COPIES))
        res = timing_deck(corner, kind, value, offs, run_dir, f"{kind}_{'rise' if value else 'fall'}_{rnd}")
        ok = [passes(r) for r in res]
        if not ok[-1] or ok[0]:
            raise RuntimeError(f"{corner} {kind} v={value}: bracket [{lo}, {hi}] does not hold the edge: {ok}")
        i = max(j for j in range(COPIES) if not ok[j])          # last failing point; the next one passes
        if not all(ok[i + 1:]):
            print(f"warning: {corner} {kind} v={value}: not monotone in round {rnd}: {ok}")
        lo, hi, best = offs[i], offs[i + 1], res[i + 1]
    # the figure at the cell's pins: setup = CK pin - D pin (D before CK), hold = D pin - CK pin
    pin = -best["d_at_pin"] if kind == "setup" else best["d_at_pin"]
    return {"source_offset_ps": hi * 1e12, "pin_ps": pin * 1e12, "ckq_at_limit_ps": best["ckq"] * 1e12,
            "resolution_ps": (hi - lo) * 1e12}


def hold_only(corner, run_dir, out):
    """Re-find hold (both values) into an existing timing result, with the nominal CK->Q it holds."""
    for value, edge in ((1, "rise"), (0, "fall")):
        out[f"hold_{edge}"] = ksection(corner, "hold", value, out[f"ckq_{edge}_ps"] * 1e-12, run_dir, rounds=3)
    out["hold_max_ps"] = max(out["hold_rise"]["pin_ps"], out["hold_fall"]["pin_ps"])
    out["hold_margin_ps"] = out["ckq_min_ps"] - out["hold_max_ps"]
    return out


def timing(corner, run_dir):
    out = {}
    for value, edge in ((1, "rise"), (0, "fall")):
        nom = timing_deck(corner, "nominal", value, [0.0], run_dir, f"nominal_{edge}")[0]
        assert nom["right"], f"{corner}: nominal capture of {value} failed"
        out[f"ckq_{edge}_ps"] = nom["ckq"] * 1e12
        out[f"setup_{edge}"] = ksection(corner, "setup", value, nom["ckq"], run_dir)
        out[f"hold_{edge}"] = ksection(corner, "hold", value, nom["ckq"], run_dir)
    out["ckq_min_ps"] = min(out["ckq_rise_ps"], out["ckq_fall_ps"])
    out["hold_max_ps"] = max(out["hold_rise"]["pin_ps"], out["hold_fall"]["pin_ps"])
    out["setup_max_ps"] = max(out["setup_rise"]["pin_ps"], out["setup_fall"]["pin_ps"])
    out["hold_margin_ps"] = out["ckq_min_ps"] - out["hold_max_ps"]    # target: >= 20
    return out


# ---------------------------------------------------------------- (a) shift register
def shift(corner, run_dir):
    """STAGES cells Q -> D back to back on one clock (each stage its own inv_2 CK driver from one source), D0 a
    fixed pseudo-random sequence of BITS bits changing mid-cycle; every stage sampled before each CK rise."""
    rng = random.Random(SEED)
    bits = [rng.randint(0, 1) for _ in range(BITS)]
    lines, v = header(corner)
    t0 = 1.0e-9
    n_edges = BITS + STAGES
    ck_edges = [t0 + i * PERIOD / 2 for i in range(2 * n_edges)]
    d_edges, level = [], bits[0]
    for i in range(1, BITS):                           # D0 holds bit i from mid-cycle before edge i
        if bits[i] != level:
            d_edges.append(t0 + (i - 0.5) * PERIOD)
            level = bits[i]
    lines += [pwl("VD0", "di0", v, d_edges, 1 - bits[0]), "XDD0 d0 di0 vdd vss sg13g2_inv_2"]
    for s in range(STAGES):
        lines += [pwl(f"VCK{s}", f"cki{s}", v, ck_edges, 1), f"XCKD{s} ck{s} cki{s} vdd vss sg13g2_inv_2",
                  f"XU{s} d{s + 1} d{s} ck{s} vddc vss {CELL}"]
    lines += [f"XLD qb d{STAGES} vdd vss sg13g2_inv_1"]
    tstop = t0 + n_edges * PERIOD
    w = run(lines, run_dir, "shift", [f"v(d{s + 1})" for s in range(STAGES)], tstop, tmax=5e-12)
    t, misses, checked = w["time"], [], 0
    for n in range(n_edges):                           # sampled just before edge n + 1: stage s holds bit n - s
        when = t0 + (n + 0.9) * PERIOD
        for s in range(STAGES):
            if 0 <= n - s < BITS:
                y = at(t, w[f"v(d{s + 1})"], when)
                want = bits[n - s]
                checked += 1
                if (want and y < 0.9 * v) or (not want and y > 0.1 * v):
                    misses.append((n, s, want, round(y, 3)))
    return {"bits": "".join(map(str, bits)), "samples": checked, "misses": misses[:10], "n_misses": len(misses),
            "passes": not misses}


# ---------------------------------------------------------------- (b) level-latch test
def level(corner, run_dir, hold_ps, cdl=None):
    """CK rises at T2 and stays high 3 ns; D moves away from the captured value `hold + 30 ps` after CK (source time;
    the pin figure is reported), each direction. Q, once within 10 % of VDD of its rail after the CK edge, must stay
    there to the end (CK falls at T2 + 3 ns, the run ends 1 ns later)."""
    lines, v = header(corner, cdl)
    high = 3e-9
    ck_edges = [T1, T1 + PERIOD / 2, T2, T2 + high]
    for k, value in enumerate((1, 0)):
        lines += unit(k, v, ck_edges, [T2 - PERIOD / 2, T2 + (hold_ps + 30) * 1e-12], 1 - value)
    tstop = T2 + high + 1e-9
    w = run(lines, run_dir, "level", [f"v({p}{k})" for k in range(2) for p in ("ck", "d", "q")], tstop, tmax=2e-12)
    t, out = w["time"], {}
    for k, value in enumerate((1, 0)):
        tck = [x for x, s in crossings(t, w[f"v(ck{k})"], v / 2) if s > 0 and x > T2 - 0.2e-9][0]
        dmove = [x for x, _ in crossings(t, w[f"v(d{k})"], v / 2)][-1]
        q = w[f"v(q{k})"]
        rail = v if value else 0.0
        settled = np.nonzero((t > tck) & (np.abs(q - rail) < GLITCH * v))[0]   # Q first within 10 % of its rail
        win = np.arange(len(t)) >= (settled[0] if len(settled) else len(t) - 1)
        dev = float(np.abs(q[win] - rail).max())
        out["rise" if value else "fall"] = {"d_moves_after_ck_ps": (dmove - tck) * 1e12,
                                            "worst_q_deviation_frac": dev / v, "passes": dev < 0.1 * v}
    out["passes"] = all(x["passes"] for x in out.values())
    return out


# ---------------------------------------------------------------- (c) pulse width, and the smallest that writes
def pulse(corner, run_dir):
    """Width of P (high) and PB (low) at the latch, 50 % to 50 %, for one CK rise, and CK->P (rise)."""
    lines, v = header(corner)
    lines += unit(0, v, [T1, T1 + PERIOD / 2, T2, T2 + PERIOD / 2], [T2 - PERIOD / 2], 0)
    w = run(lines, run_dir, "pulse", ["v(ck0)", "v(xu0.p)", "v(xu0.pb)"], T2 + PERIOD / 2)
    t = w["time"]
    tck = [x for x, s in crossings(t, w["v(ck0)"], v / 2) if s > 0 and x > T2 - 0.2e-9][0]
    p = [x for x, _ in crossings(t, w["v(xu0.p)"], v / 2) if x > tck]
    pb = [x for x, _ in crossings(t, w["v(xu0.pb)"], v / 2) if x > tck]
    pk = float(w["v(xu0.p)"][(t > tck) & (t < tck + 1e-9)].max())
    return {"p_width_ps": (p[1] - p[0]) * 1e12, "pb_width_ps": (pb[1] - pb[0]) * 1e12,
            "ck_to_p_ps": (p[0] - tck) * 1e12, "p_peak_frac": pk / v}


CUT_PG = """* the generator with its chain cut before the last inverter: C2 is a port (driven by an ideal source)
.subckt ubs_pttff_pg_cut CK C2 P PB VDD VSS
{body}
.ends
.subckt ubs_pttff_cut Q D CK C2 VDD VSS
XG CK C2 P PB VDD VSS ubs_pttff_pg_cut
XL D P PB Q VDD VSS ubs_pttff_pl
.ends
"""


def cut_cell():
    pg = netlist.load_cell(CDL, "ubs_pttff_pg")["text"].splitlines()[1:-1]
    body = [l for l in pg if l.split()[0].upper() not in ("XMN1", "XMP1", "XMN2", "XMP2")]  # C2 a port
    return CUT_PG.format(body="\n".join(body))


def minpulse(corner, run_dir, delays_ps):
    """The latch behind a generator whose last chain inverter is fed by an ideal C2 falling `delay` after the CK
    pin's source edge (a first, long pulse writes !v): per delay and value, P's width and whether v was written
    (Q right 1 ns later)."""
    lines, v = header(corner, extra=cut_cell())
    ck_edges = [T1, T1 + PERIOD / 2, T2, T2 + PERIOD / 2]
    res = []
    k = 0
    for dly in delays_ps:
        for value in (1, 0):
            c2_edges = [T1 + 200e-12, T1 + PERIOD / 2 + 40e-12, T2 + dly * 1e-12, T2 + PERIOD / 2 + 40e-12]
            lines += [pwl(f"VCK{k}", f"cki{k}", v, ck_edges, 1), f"XCKD{k} ck{k} cki{k} vdd vss sg13g2_inv_2",
                      pwl(f"VD{k}", f"di{k}", v, [T2 - PERIOD / 2], value), f"XDD{k} d{k} di{k} vdd vss sg13g2_inv_2",
                      pwl(f"VC2{k}", f"c2{k}", v, c2_edges, 0),
                      f"XU{k} q{k} d{k} ck{k} c2{k} vddc vss ubs_pttff_cut", f"XLD{k} qb{k} q{k} vdd vss sg13g2_inv_1"]
            res.append((dly, value))
            k += 1
    tstop = T2 + PERIOD / 2 - 0.05e-9
    w = run(lines, run_dir, "minpulse", [f"v(xu{i}.p)" for i in range(k)] + [f"v(q{i})" for i in range(k)], tstop)
    t, out = w["time"], []
    for i, (dly, value) in enumerate(res):
        p = [x for x, _ in crossings(t, w[f"v(xu{i}.p)"], v / 2) if x > T2 - 0.1e-9]
        width = (p[1] - p[0]) * 1e12 if len(p) >= 2 else 0.0
        qend = w[f"v(q{i})"][-1]
        wrote = (qend > 0.9 * v) if value else (qend < 0.1 * v)
        out.append({"delay_ps": dly, "value": value, "p_width_ps": width, "wrote": bool(wrote)})
    return out


def smallest_write(corner, run_dir):
    """Smallest P width that writes both values, by k-section over the C2 delay."""
    lo, hi = 0.0, 200.0
    rows = []
    for rnd in range(3):
        delays = list(np.linspace(lo, hi, 8))
        res = minpulse(corner, Path(run_dir) / f"round{rnd}", delays)
        rows += res
        both = {d: all(r["wrote"] for r in res if r["delay_ps"] == d) for d in delays}
        if not both[delays[-1]]:
            raise RuntimeError(f"{corner}: even a {hi} ps delay does not write: {res}")
        if both[delays[0]]:
            hi, lo = delays[0], delays[0]
            break
        i = max(j for j, d in enumerate(delays) if not both[d])
        lo, hi = delays[i], delays[i + 1]
    ok = [r for r in rows if r["delay_ps"] == hi]
    fail = [r for r in rows if r["delay_ps"] == lo]
    return {"min_write_width_ps": min(r["p_width_ps"] for r in ok),
            "last_failing_width_ps": max((r["p_width_ps"] for r in fail), default=0.0),
            "c2_delay_ps": hi, "rows": rows}


# ---------------------------------------------------------------- (e) clock energy with D still
def energy(corner, run_dir, cell=CELL, extra=""):
    """Energy per CK cycle drawn from the cell's own supply over 10 cycles after 2 settling cycles, D held at 0 and
    at 1 (and Q settled to it); the CK pin's input charge comes from the driver's supply and is not counted."""
    out = {}
    for value in (0, 1):
        lines, v = header(corner, extra=extra)
        n = 12
        ck_edges = [1e-9 + i * PERIOD / 2 for i in range(2 * n)]
        lines += unit(0, v, ck_edges, [], value, cell=cell)
        t_a, t_b = 1e-9 + 2 * PERIOD - 0.25 * PERIOD, 1e-9 + n * PERIOD - 0.25 * PERIOD
        w = run(lines, Path(run_dir), f"energy_{value}", ["i(vddc)"], t_b + 0.1e-9, tmax=2e-12)
        t, i = w["time"], -w["i(vddc)"]
        m = (t >= t_a) & (t <= t_b)
        e = float(np.trapezoid(i[m], t[m])) * v
        out[f"d{value}_fJ"] = e / (n - 2) * 1e15
    out["mean_fJ"] = (out["d0_fJ"] + out["d1_fJ"]) / 2
    return out


# ---------------------------------------------------------------- kit flip-flops on the same bench
KIT_FF = {"sg13g2_dfrbpq_1": "Q CLK D RESET_B VDD VSS", "sg13g2_dfrbp_1": "Q Q_N CLK D RESET_B VDD VSS"}


def kit_wrapper(name):
    """A wrapper with our port order (Q D CK VDD VSS), RESET_B tied high."""
    q_n = " qn_unused" if "Q_N" in KIT_FF[name] else ""
    return (f".subckt w_{name} Q D CK VDD VSS\nXK Q{q_n} CK D VDD VDD VSS {name}\n.ends\n")


def kit_ff(corner, run_dir):
    out = {}
    for name in KIT_FF:
        lines, v = header(corner, extra=kit_wrapper(name))
        ck_edges = [T1, T1 + PERIOD / 2, T2, T2 + PERIOD / 2]
        lines += unit(0, v, ck_edges, [T2 - PERIOD / 2], 0, cell=f"w_{name}")
        lines += unit(1, v, ck_edges, [T2 - PERIOD / 2], 1, cell=f"w_{name}")
        w = run(lines, Path(run_dir) / name, "ckq", [f"v({p}{k})" for k in range(2) for p in ("ck", "q")], T2 + 1e-9)
        t, f = w["time"], {}
        for k, edge in ((0, "rise"), (1, "fall")):
            tck = [x for x, s in crossings(t, w[f"v(ck{k})"], v / 2) if s > 0 and x > T2 - 0.2e-9][0]
            f[f"ckq_{edge}_ps"] = ([x for x, _ in crossings(t, w[f"v(q{k})"], v / 2) if x > tck][0] - tck) * 1e12
        f["energy"] = energy(corner, Path(run_dir) / name, cell=f"w_{name}", extra=kit_wrapper(name))
        out[name] = f
    return out


def shorted(corner, run_dir, hold_ps):
    """The planted fault of issue 8: the delay chain bypassed (CKDN tied high, so PB = !CK and the pulse is the
    clock: a level latch). The level-latch test must fail on this copy."""
    text = CDL.read_text()
    text = "\n".join(l for l in text.splitlines() if l.split()[:1] not in (["MN1"], ["MP1"], ["MN2"], ["MP2"],
                                                                         ["MN3"], ["MP3"]))
    text = text.replace(".SUBCKT ubs_pttff_pg CK P PB VDD VSS", ".SUBCKT ubs_pttff_pg CK P PB VDD VSS\nRSHORT CKDN VDD 1")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    bad = Path(run_dir) / "ubs_pttff_1_chain_shorted.cdl"
    bad.write_text(text)
    res = level(corner, run_dir, hold_ps, cdl=bad)
    return {"level_test_passes": res["passes"], "caught": not res["passes"], "detail": res}


TESTS = ("pulse", "minpulse", "timing", "shift", "level", "energy", "kit", "shorted")   # and "hold": hold alone


def study(corner, tests, root):
    run_dir = Path(root) / corner
    res = {}
    saved = Path(root) / "study.json"            # figures of an earlier run (the hold a level test starts from)
    earlier = json.loads(saved.read_text()).get(corner, {}) if saved.exists() else {}
    if "pulse" in tests:
        res["pulse"] = pulse(corner, run_dir / "pulse")
    if "minpulse" in tests:
        res["minpulse"] = smallest_write(corner, run_dir / "minpulse")
    if "timing" in tests:
        res["timing"] = timing(corner, run_dir / "timing")
    if "hold" in tests:
        old = json.loads((Path(root) / "study.json").read_text())[corner]["timing"]
        res["timing"] = hold_only(corner, run_dir / "hold", old)
    if "shift" in tests:
        res["shift"] = shift(corner, run_dir / "shift")
    if "level" in tests:
        hold = res.get("timing", earlier.get("timing", {}))["hold_max_ps"]
        res["level"] = level(corner, run_dir / "level", hold)
    if "shorted" in tests:
        hold = res.get("timing", earlier.get("timing", {}))["hold_max_ps"]
        res["shorted"] = shorted(corner, run_dir / "shorted", hold)
    if "energy" in tests:
        res["energy"] = energy(corner, run_dir / "energy")
    if "kit" in tests:
        res["kit"] = kit_ff(corner, run_dir / "kit")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("tests", nargs="*", default=list(TESTS))
    ap.add_argument("--run", default="build/pttff_study")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--cdl", help="a variant of the CDL to study instead of the one beside this file")
    ap.add_argument("--save-decks", action="store_true", help="copy the decks into decks/ beside this file")
    a = ap.parse_args(argv)
    corners = [CORNERS[c] for c in a.corners.split(",")]
    if a.cdl:
        global CDL
        CDL = Path(a.cdl).resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futs = {c: pool.submit(study, c, a.tests, a.run) for c in corners}
        results = {c: f.result() for c, f in futs.items()}
    out = Path(a.run) / "study.json"
    old = json.loads(out.read_text()) if out.exists() else {}
    for c, r in results.items():
        old.setdefault(c, {}).update(r)
    out.write_text(json.dumps(old, indent=1))
    print(json.dumps(results, indent=1, default=str)[:20000])
    if a.save_decks:
        dst = HERE / "decks"
        for sp in Path(a.run).rglob("*.sp"):
            rel = sp.relative_to(a.run)
            (dst / rel.parent).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(sp, dst / rel)


if __name__ == "__main__":
    main()
