"""Driver-shaped input waveforms: the kit's sg13g2_inv_2, its input an ideal ramp of 0-100 % time slew/0.6,
driving a capacitor tuned (secant steps on the load) until its output's 20-80 % slew is the index slew.

The captured output (crossing times at fixed fractions of the swing) is stretched in time by the small
remaining error so its 20-80 % slew equals the index exactly; the cell's pin is driven by it as a PWL source.
On the kit's sg13g2_nand2_1 this bench reads within about 1.5 % of the kit's Liberty mid-table
(a linear ramp, or a slow ramp into a light load, reads 5-10 % fast).
"""
from ubs import kit, spice

DRIVER_CELL = "sg13g2_inv_2"
FRACTIONS = (0.002, 0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5,
             0.6, 0.7, 0.8, 0.85, 0.9, 0.94, 0.97, 0.99, 0.998)
START_LOADS = (3e-15, 100e-15)   # the first two loads tried per slew
REFINE_ROUNDS = 2
EDGES = ("rise", "fall")         # the pin's edge (the driver's output)
RAMP_PER_SLEW = 1 / 0.6          # the driver's input: an ideal ramp whose 20-80 % time is the slew
LIVE_RAMP_PER_SLEW = 1.0         # a live driver's input ramps in one slew (0-100 %): steep enough that
                                 # the driver reaches the smallest index slew with a pass pin's load on it


def stdcell_spice():
    return kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice")


def _deck(corner, cases):
    """cases: {tag: (edge, ramp_s, load_F)}; prints the crossing times w<tag>_<k> of each fraction."""
    v = corner["voltage"]
    lines = [f"* ubs driver capture {DRIVER_CELL} {corner['name']}", spice.model_lines(corner).rstrip(),
             f'.include "{stdcell_spice()}"',
             f"VDD vdd 0 {v}", "VSS vss 0 0", "VIN in 0 pwl(0 0 1 0)",
             f"XDRV y in vdd vss {DRIVER_CELL}", "CDRV y 0 1e-15",
             ".control", "set numdgt=8", "save v(y)"]
    t0 = 50e-12
    for tag, (edge, ramp, load) in cases.items():
        v_from, v_to = (v, 0.0) if edge == "rise" else (0.0, v)
        tmax = max(ramp / 60, 0.05e-12)
        tstop = t0 + ramp + 200e-12 + 30 * ramp + 20e3 * load   # generous: RC tail of the load
        lines += [f"alter cdrv {max(load, 1e-18):.6e}",
                  f"alter @vin[pwl] = [ 0 {v_from} {t0:.6e} {v_from} {t0 + ramp:.6e} {v_to} ]",
                  f"stop when v(y) {'>' if edge == 'rise' else '<'} "
                  f"{(0.999 if edge == 'rise' else 0.001) * v:.6f}",
                  f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}"]
        for k, f in enumerate(FRACTIONS):
            level = f * v if edge == "rise" else (1 - f) * v
            lines.append(f"meas tran w{tag}_{k} when v(y)={level:.6f} {edge}=1")
        lines += ["print " + " ".join(f"w{tag}_{k}" for k in range(len(FRACTIONS))), "destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(corner, cases, run_dir, name):
    expect = [f"w{tag}_{k}" for tag in cases for k in range(len(FRACTIONS))]
    got = spice.run_deck(_deck(corner, cases), run_dir, name, expect)
    k20, k80 = FRACTIONS.index(0.2), FRACTIONS.index(0.8)
    out = {}
    for tag in cases:
        times = [got[f"w{tag}_{k}"] for k in range(len(FRACTIONS))]
        out[tag] = (times, times[k80] - times[k20])
    return out


def capture(corner: dict, slews, run_dir, ramp_per_slew=RAMP_PER_SLEW, label="") -> dict:
    """{(slew_index, edge): [(time_s, fraction_of_swing), ...]} whose 20-80 % slew == slews[slew_index];
    also {('load', slew_index, edge): load_F} with the driver load found and {('slope', slew_index, edge)} the
    slew's change with that load there (s/F). The driver's input ramps in
    ramp_per_slew x the slew (0-100 %)."""
    keys = [(i, e) for i in range(len(slews)) for e in EDGES]
    tried = {k: [] for k in keys}      # (load, measured slew)
    cases = {f"{i}{e[0]}{n}": (e, slews[i] * ramp_per_slew, c)
             for i, e in keys for n, c in enumerate(START_LOADS)}
    got = _run(corner, cases, run_dir, f"driver{label}_{corner['name']}_start")
    for tag, (edge, _, load) in cases.items():
        tried[(int(tag[0]), edge)].append((load, got[tag][1]))
    for rnd in range(REFINE_ROUNDS):
        cases = {}
        for i, e in keys:
            target = slews[i]
            (c1, m1), (c2, m2) = sorted(tried[(i, e)], key=lambda cm: abs(cm[1] - target))[:2]
            slope = (m2 - m1) / (c2 - c1) if c2 != c1 else 1e3
            cases[f"{i}{e[0]}"] = (e, target * ramp_per_slew, max(0.0, c1 + (target - m1) / slope))
        got = _run(corner, cases, run_dir, f"driver{label}_{corner['name']}_r{rnd}")
        for tag, (edge, _, load) in cases.items():
            tried[(int(tag[0]), edge)].append((load, got[tag][1]))
    out = {}
    for i, e in keys:
        times, measured = got[f"{i}{e[0]}"]
        scale = slews[i] / measured
        t50 = times[FRACTIONS.index(0.5)]
        pts = [((t - t50) * scale, f) for t, f in zip(times, FRACTIONS)]
        first = pts[0][0] - 0.5 * (pts[1][0] - pts[0][0])      # flat rails just beyond the captured ends
        last = pts[-1][0] + 0.5 * (pts[-1][0] - pts[-2][0])
        pts = [(first, 0.0)] + pts + [(last, 1.0)]
        out[(i, e)] = [(t - first, f) for t, f in pts]
        out[("load", i, e)] = cases[f"{i}{e[0]}"][2]
        out[("stretch", i, e)] = scale
        (c1, m1), (c2, m2) = sorted(tried[(i, e)], key=lambda cm: abs(cm[1] - slews[i]))[:2]
        out[("slope", i, e)] = (m2 - m1) / (c2 - c1) if c2 != c1 else None   # d(slew)/d(load) there, s/F
    return out


def pwl_points(shape, edge, vdd, t_start):
    """PWL (time, volt) pairs of a captured shape, shifted to begin at t_start, with a flat start at t=0."""
    pts = [(0.0, 0.0 if edge == "rise" else vdd)]
    for t, f in shape:
        pts.append((t_start + t, f * vdd if edge == "rise" else (1 - f) * vdd))
    return pts


def crossing(pwl, level):
    """The first time a PWL passes through `level` (linear between points)."""
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if v0 != v1 and (v0 - level) * (v1 - level) <= 0:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError(f"waveform never crosses {level}")
