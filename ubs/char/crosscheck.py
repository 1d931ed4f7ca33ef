"""An independent second bench: none of ubs.char.bench / characterize / driver is used.

Stimulus: a live sg13g2_inv_2 in the deck drives the pin (so the DUT's Miller kick-back acts on it), its
load tuned by secant steps until the slew measured at the pin is the target within 0.5 %. A tuning run stops once
the pin has made its edge; only a run whose pin slew (read there by ngspice) is within 0.5 % of the target goes on,
the same simulation resumed, to the end, and is kept when ours reads it within 0.5 % too. A corner's measurements
share what their tuning learnt (Tuning): the load each pin, edge and state took, and the driver's slew per load, the
first guess and first step of the next.
Held inputs are DC sources, or for a pass pin (one that reaches a source or drain) a live sg13g2_inv_2 holding
the level, as the Liberty says; outputs other than the timed one carry a stated load.
Measurement: a fixed tiny step (tmax 1 ps), the whole waveform written with `wrdata`, and delay, slew,
charges and energy computed here in Python by interpolation and trapezoid integration; the energy counts the
charge through the pass pins besides the rails'.
"""
from itertools import product
from pathlib import Path

import numpy as np

from ubs import kit, spice

TMAX = 1e-12
SLEW_TOL = 0.005
ITERATIONS = 6


class Tuning:
    """What one corner's tuned driver loads teach the next tuning (used by one thread, in order): the load each
    (pin, edge, state, output, load) took, and the pin slew per driver load (the last secant) per pin and edge."""

    def __init__(self):
        self.loads, self.slopes = {}, {}

    def guess(self, pin, in_edge, side, load):
        """The load of the nearest tuning done, latest first among: the same pin, edge and state at this load (another
        output), then at another load; the same pin and edge at this load, then at any; the same edge (another pin) at
        this load, then at any. None before any."""
        tag = _tag(side)
        for match in (lambda k: k[:3] == (pin, in_edge, tag) and k[4] == load, lambda k: k[:3] == (pin, in_edge, tag),
                      lambda k: k[:2] == (pin, in_edge) and k[4] == load, lambda k: k[:2] == (pin, in_edge),
                      lambda k: k[1] == in_edge and k[4] == load, lambda k: k[1] == in_edge):
            found = [c for k, c in self.loads.items() if match(k)]
            if found:
                return found[-1]
        return None

    def slope(self, pin, in_edge):
        """Pin slew per driver load (s/F) of the pin and edge's last secant, else the edge's; None before any."""
        return self.slopes.get((pin, in_edge), self.slopes.get(in_edge))

    def record(self, pin, in_edge, side, output, load, c_drv, tried):
        key = (pin, in_edge, _tag(side), output, load)
        self.loads.pop(key, None)                                   # the latest last
        self.loads[key] = c_drv
        if len(tried) > 1 and tried[-1][1] != tried[-2][1] and tried[-1][0] != tried[-2][0]:
            (c1, s1), (c2, s2) = tried[-2], tried[-1]
            self.slopes[(pin, in_edge)] = self.slopes[in_edge] = (s2 - s1) / (c2 - c1)


def _tag(side) -> str:
    return "_".join(f"{p}{b}" for p, b in side.items())


def _deck(cell_text, cell, ports, corner, pin, side, in_edge, ramp, c_drv, load, tstop, data_file, output,
          pass_pins=(), others=None, target=None):
    """The deck; with a target pin slew (s), a tuning run: it stops once the pin is past 90 % of its edge and goes on
    to the end only when its slew is within SLEW_TOL of the target, else writes the pin alone."""
    v = corner["voltage"]
    start, end = (v, 0.0) if in_edge == "rise" else (0.0, v)    # the driver inverts
    nodes = ["vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else p.lower() for p in ports]
    lines = [f"* ubs crosscheck {cell} {pin} {in_edge}",
             f'.lib "{kit.mos_models()}" {corner["mos_section"]}', f".temp {corner['temperature']}",
             ".options num_threads=1 noinit",
             f'.include "{kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice")}"', cell_text,
             f"VDD vdd 0 {v}", "VSS vss 0 0", f"VDRVSUP dsup 0 {v}",
             f"VRAMP ramp 0 pwl(0 {start} 20p {start} {20e-12 + ramp:.6e} {end})",
             "XDRV drv ramp dsup 0 sg13g2_inv_2", f"VPIN drv {pin.lower()} 0",
             f"CDRV drv 0 {c_drv:.6e}", f"CLOAD {output.lower()} 0 {load:.6e}"]
    held = []
    for p, lvl in side.items():
        if p in pass_pins:             # held by a live inverter, its input at the other level
            lines += [f"VHIN{p.lower()} hin{p.lower()} 0 {0.0 if lvl else v}",
                      f"XHOLD{p.lower()} hold{p.lower()} hin{p.lower()} dsup 0 sg13g2_inv_2",
                      f"VHOLD{p.lower()} hold{p.lower()} {p.lower()} 0"]
            held.append(f"i(vhold{p.lower()})")
        else:
            lines.append(f"V{p.lower()} {p.lower()} 0 {v if lvl else 0.0}")
    lines += [f"COTHER{o.lower()} {o.lower()} 0 {c:.6e}" for o, c in (others or {}).items()]
    lines += [f"XDUT {' '.join(nodes)} {cell}", ".control"]
    tran = f"tran {TMAX} {tstop:.6e} 0 {TMAX}"
    full = f"wrdata {data_file} v({pin.lower()}) v({output.lower()}) i(vdd) i(vss) i(vpin) {' '.join(held)}"
    if target is None:
        lines += [tran, full]
    else:
        p, rise = pin.lower(), in_edge == "rise"
        a, b = (0.2 * v, 0.8 * v) if rise else (0.8 * v, 0.2 * v)
        lines += [f"stop when v({p}) {'gt' if rise else 'lt'} {(0.9 if rise else 0.1) * v}", tran,
                  f"meas tran ta when v({p})={a} {'rise' if rise else 'fall'}=1",
                  f"meas tran tb when v({p})={b} {'rise' if rise else 'fall'}=1",
                  f"let err = abs((tb - ta) / {target:.6e} - 1)",
                  f"if err le {SLEW_TOL}", "delete all", "resume", full, "else", f"wrdata {data_file} v({p})", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cross(t, y, level, after=0.0):
    """First time y passes level (either way) at or after `after`."""
    s = np.sign(y - level)
    idx = np.nonzero((s[:-1] != s[1:]) & (t[1:] >= after))[0]
    if not len(idx):
        raise ValueError(f"waveform never crosses {level}")
    k = idx[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _slew(t, y, v, edge):
    lo, hi = 0.2 * v, 0.8 * v
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    ta = _cross(t, y, a)
    return _cross(t, y, b, ta) - ta


def measure(netlist_text, cell, ports, corner_name, pin, side, in_edge, slew_ns, load_pf, run_dir,
            output, c_drv=None, pass_pins=(), others_pf=None, tuning=None) -> dict:
    """One arc at one point, in Liberty units (ns, pF, pJ); also the out edge seen and the pin slew.
    With c_drv (pF) given, the driver load is not tuned (one run; the pin slew is returned as measured);
    tuning (a Tuning of this corner) gives the first guess and the first step, and learns from this tuning.
    pass_pins: held among them are held by a live inverter, and their charge counts in the energy;
    others_pf: {other output: load in pF}."""
    others = {o: c * 1e-12 for o, c in (others_pf or {}).items()}
    corner = kit.corner(corner_name)
    v = corner["voltage"]
    run_dir = Path(run_dir).resolve()
    target, load = slew_ns * 1e-9, load_pf * 1e-12
    ramp = target if pin in pass_pins else target / 0.6     # a pass pin's driver ramps in one slew, as the Liberty says
    tstop = 20e-12 + 1.5 * ramp + 2e-9 + 15e3 * load
    tried = []
    fixed = c_drv is not None
    start = tuning.guess(pin, in_edge, side, load_pf) if tuning else None
    c_drv = c_drv * 1e-12 if fixed else start * 1e-12 if start else 0.55e-12 * slew_ns   # about 0.55 pF/ns
    slope = tuning.slope(pin, in_edge) if tuning else None
    tag = _tag(side)
    for it in range(ITERATIONS):
        data = run_dir / f"xc_{output}_{pin}_{in_edge}_{tag}_{load_pf:.6g}_{it}.data"
        data.unlink(missing_ok=True)
        spice.run_deck(_deck(netlist_text, cell, ports, corner, pin, side, in_edge, ramp, c_drv, load, tstop,
                             data.name, output, pass_pins, others, None if fixed else target), run_dir, data.stem)
        if not data.is_file():
            raise ValueError(f"crosscheck: {data.with_suffix('.sp')} wrote no waveform (see its .out)")
        cols = np.loadtxt(data, ndmin=2)
        t, vin = cols[:, 0], cols[:, 1]
        pin_slew = _slew(t, vin, v, in_edge)
        tried.append((c_drv, pin_slew))
        whole = cols.shape[1] > 2                             # a tuning run that went on to the end
        if fixed or (whole and abs(pin_slew / target - 1) <= SLEW_TOL):
            break
        if len(tried) == 1 and slope:                         # along the driver's slew per load learnt before
            c_drv = max(c_drv + (target - pin_slew) / slope, 0.0)
        elif len(tried) == 1:
            c_drv = max(c_drv * target / pin_slew, 0.0)
        else:
            (c1, s1), (c2, s2) = tried[-2], tried[-1]
            c_drv = max(c2 + (target - s2) * (c2 - c1) / (s2 - s1), 0.0) if s2 != s1 else c2 * 1.5
    else:
        raise ValueError(f"crosscheck: pin slew {pin_slew:.4e} never reached {target:.4e} ({tried})")
    if tuning and not fixed:
        tuning.record(pin, in_edge, side, output, load_pf, c_drv * 1e12, tried)
    vout, ivdd, ivss, ipin = cols[:, 3], cols[:, 5], cols[:, 7], cols[:, 9]
    iheld = [cols[:, k] for k in range(11, cols.shape[1], 2)]
    out_edge = "rise" if vout[-1] > vout[0] else "fall"
    t_in = _cross(t, vin, v / 2)
    delay = _cross(t, vout, v / 2, t_in) - t_in
    i0 = lambda i: i - i[0]                                  # static part removed
    q_vdd = -np.trapezoid(i0(ivdd), t)
    q_vss = np.trapezoid(i0(ivss), t)
    q_load = load * abs(vout[-1] - vout[0])
    q_pins = sum(abs(np.trapezoid(i, t)) for i in iheld) + (abs(np.trapezoid(ipin, t)) if pin in pass_pins else 0.0)
    t20, t80 = sorted((_cross(t, vin, 0.2 * v), _cross(t, vin, 0.8 * v)))
    window = (t >= t20) & (t <= t80)
    q_pin = abs(np.trapezoid(ipin[window], t[window]))
    return {"out_edge": out_edge, "delay": delay * 1e9, "transition": _slew(t, vout, v, out_edge) * 1e9,
            "pin_slew": pin_slew * 1e9, "energy": v * (q_vdd + q_vss + q_pins - q_load) / 2 * 1e12,
            "pin_cap": q_pin / (0.6 * v) * 1e12, "driver_load_pf": c_drv * 1e12, "runs": len(tried)}


def leakage(netlist_text, cell, ports, corner_name, inputs, run_dir) -> dict:
    """{when: pW} over every input state: VDD * I(VDD) + power delivered by the inputs held high."""
    corner = kit.corner(corner_name)
    v = corner["voltage"]
    nodes = ["vdd" if p.upper() == "VDD" else "vss" if p.upper() == "VSS" else p.lower() for p in ports]
    out = {}
    lines = [f"* ubs crosscheck leakage {cell}", f'.lib "{kit.mos_models()}" {corner["mos_section"]}',
             f".temp {corner['temperature']}", ".options num_threads=1 noinit", netlist_text,
             f"VDD vdd 0 {v}", "VSS vss 0 0"]
    lines += [f"V{p.lower()} {p.lower()} 0 0" for p in inputs]
    lines += [f"XDUT {' '.join(nodes)} {cell}", ".control", "set numdgt=10"]
    states = list(product((0, 1), repeat=len(inputs)))
    for k, bits in enumerate(states):
        lines += [f"alter v{p.lower()} dc = {v * b}" for p, b in zip(inputs, bits)]
        lines += ["op", f"let pw{k} = -{v}*i(vdd)" + "".join(
            f" - {v}*i(v{p.lower()})" for p, b in zip(inputs, bits) if b), f"print pw{k}", "destroy all"]
    lines += [".endc", ".end"]
    got = spice.run_deck("\n".join(lines) + "\n", run_dir, "xc_leakage", [f"pw{k}" for k in range(len(states))])
    for k, bits in enumerate(states):
        out["&".join(p if b else "!" + p for p, b in zip(inputs, bits))] = got[f"pw{k}"] * 1e12
    return out
