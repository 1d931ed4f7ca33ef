"""The characterization bench: one deck per arc, each point a separate `tran` from the DC point.

A pin whose input is a pure gate is a PWL source carrying a captured driver waveform (ubs.char.driver). A pin that
reaches a source or drain (a pass input: the load shows at it through the cell) is driven live: a kit inverter in
the deck (the smallest of LIVE_DRIVERS that can make the point's slew), its input an ideal ramp, a capacitor on
its output tuned per point until the slew at the pin is the index (ubs.char.characterize; the tuning runs stop once
the pin has made its edge), and a 0 V source in series measuring the current into the pin. Every candidate inverter
is in the deck, each joined to the pin through a resistor that is a short for the one in use and open for the
others. Held side inputs are PWL levels, or for a live pin the smallest driver holding the level with no capacitor
(each point sets every driver's capacitor: none is left over from the point before it). The drivers have their own
supply. The timed output carries the point's load; every other output the smallest index load; each load through a
0 V meter. Each tran stops (`stop when`) once the timed output is 95 % through its swing and the input has finished.

Time step. Each edge is resolved with steps of at most a tenth of its slew (STEP_PER_EDGE; a fifteenth with a live
pin, whose own edge is simulated, not a captured waveform), and never over TMAX_CAP (LIVE_TMAX for a live pin: a
pass-driven output moves inside a slow edge at its restoring devices' pace). The output's slew is expected from the
point named in `est_from` (the point before it in its load column: the same load at the next smaller slew, whose
output edge is no slower; in the first row the next smaller load), else given. The faster of the two edges is
resolved inside a window by a step guide: a voltage source on its own node whose flat PWL has corners GUIDE_SPACING
fine steps apart (each corner is a breakpoint: ngspice restarts its step at a tenth of the corner spacing there and
doubles it at most up to the next corner); the largest step (tmax) elsewhere is the slower edge's. A fast input's
window runs from its start until WINDOW_SLEWS input slews past its end. A fast output's window is where the point
before it put its output edge (from its 5 % to its 95 % crossing, after the input's 50 % crossing), moved to this
input, stretched with the slew as far as an output that follows its input would go, and widened by two of its
transitions and the delay a slower input can add (window_margin); after the run the edge it made is checked to lie
inside, with a fine step no coarser than its own transition allows, and a point that misses runs again with the
window it made; a point run without a window whose largest step was coarser than its output's edge asks runs again
with that edge expected (step_misses). A point with no point before it takes the finer step throughout. A reference
run (Point.tmax_fixed) takes one fixed largest step throughout.
"""
from dataclasses import dataclass

from ubs import spice
from ubs.char.driver import DRIVER_CELL, stdcell_spice

SETTLE = 0.95        # the output fraction at which a tran may stop
TSTEP = 1e-12
LIVE_DRIVERS = (DRIVER_CELL, "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16")   # smallest first
STEP_PER_EDGE = 10   # the largest step is this fraction of the edge it resolves
STEP_PER_LIVE_EDGE = 15   # and with a live pin (its own edge is simulated, not a captured waveform)
TMAX_CAP = 25e-12    # the largest step of a captured point: a slow input into a large load read its delay 0.6-0.9 %
                     # off a 1 ps step at a tenth of its edge, and its energy 0.6 % off at 50 ps (ubs_mbedec_1, typ)
LIVE_TMAX = 20e-12   # the largest time step of a point with a live (pass) pin
WINDOW_SLEWS = 3     # the input window of the step guide ends this many input slews past the input's end
GUIDE_SPACING = 2.5  # guide corners this many fine steps apart (the largest step between corners is 0.4 of it)
STEP_SLACK = 1.05    # a run's steps may be this much over what the edges it made ask before it runs again
AGAIN_FINER = 0.9    # and then runs with its edge taken this much faster (its first run's transition was off)
WINDOW_GAIN = 0.9    # an output window is used where its fine step is under this fraction of the input's
WINDOW_SLEW_SHIFT = 0.15  # a fast output's window widens by this fraction of the slew added since est_from's
                          # point: a gate switching away from mid-swing moves its edge by up to a third of it
READ_EARLY = 1e-5    # an event's end is read this fraction of its time before it: the time is passed on rounded
                     # to 6 digits, and must not lie past the run's last point
R_ON, R_OFF = 1e-3, 1e12     # ohm: the resistor joining a candidate driver to the pin, in use and not


@dataclass
class Point:
    name: str                 # vector-safe name, unique in the deck
    pin: str                  # the switching input
    in_edge: str              # 'rise' | 'fall' of the pin
    output: str               # the timed output
    out_edge: str             # 'rise' | 'fall' (expected; a wrong guess makes the meas fail)
    side: dict                # other inputs -> 0 | 1
    pwl: list                 # [(t, v)] of the switching pin (captured), or of its driver's input (live)
    t_end: float              # the input waveform's end: the pin has finished its edge by then
    in_slew: float
    load: float               # farad, on the timed output
    other_load: float         # farad, on every other output
    tstop: float
    t20: float = None         # captured: the pin's 20 % and 80 % times (from the waveform), for the pin charge
    t80: float = None
    c_drv: float = None       # live: the driver's output capacitor (farad)
    drive: int = 0            # live: which of LIVE_DRIVERS drives the pin
    est_out_slew: float = None   # used when est_from is None
    est_from: str = None         # name of an earlier point whose measured output slew sizes tmax
    live_pins: tuple = ()        # every live-driven input of the deck (their charges are measured)
    pin_only: bool = False       # a tuning run: it stops once the pin has made its edge, and measures that edge
    tmax_fixed: float = None     # a reference run: this largest step throughout, no guide
    i50: float = None            # the input's 50 % time: captured, exact; live, the driver's input's (the pin lags)
    window_margin: float = 0.0   # the output window's widening for the delay a slower input than est_from's adds
    slew_ratio: float = 1.0      # this input's slew over est_from's
    out_window: tuple = None     # (start, end, fine step) of a fast output's window, given (a point run again)

    @property
    def live(self):
        return self.pin in self.live_pins

    @property
    def results(self):
        if self.pin_only:
            return ["s", "qinall"]
        return ["d", "t", "s", "q", "qss", "qin", "qinall", "ql", "i0", "iss0", "v0", "v1", "te", "a05", "a95", "tm",
                "fo", "wa", "wb"] + [f"qp{k}" for k in range(len(self.live_pins))]

    @property
    def steps(self) -> tuple:
        """(edge fraction of the largest step, largest step): STEP_PER_EDGE and TMAX_CAP, or for a live pin
        STEP_PER_LIVE_EDGE and LIVE_TMAX."""
        return (STEP_PER_LIVE_EDGE, LIVE_TMAX) if self.live else (STEP_PER_EDGE, TMAX_CAP)

    def guide(self) -> list:
        """Corner times of the step guide over the input window (module docstring)."""
        spacing = GUIDE_SPACING * self.in_slew / self.steps[0]
        start, end = self.pwl[1][0], self.t_end + WINDOW_SLEWS * self.in_slew
        return [start + k * spacing for k in range(int((end - start) / spacing) + 1)]


def node(pin):
    return pin.lower()


def header(cell, corner, subckt_path, inputs, outputs, live=(), supply=("VDD", "VSS"), drives=(0,)):
    """Deck head: models, the cell, supplies, one source (or live drivers) per input, one load per output.
    A live pin gets the candidates of LIVE_DRIVERS numbered in `drives` (the deck's points need no others:
    each driver in the deck costs its devices at every time step), the first joined to the pin."""
    rails = {supply[0].lower(): "vdd", supply[1].lower(): "vss"}
    nodes = [rails.get(p.lower(), p.lower()) for p in cell["ports"]]
    lines = [f"* ubs char bench {corner['name']}", spice.model_lines(corner).rstrip()]
    if live:
        lines.append(f'.include "{stdcell_spice()}"')
    lines += [f'.include "{subckt_path}"', f"VDD vdd 0 {corner['voltage']}", "VSS vss 0 0",
              "VGUIDE guide 0 pwl(0 0 1 0)", "RGUIDE guide 0 1e9"]
    if live:
        lines.append(f"VDRV vdrv 0 {corner['voltage']}")
    for p in inputs:
        n = node(p)
        if p in live:
            lines += [f"VR{n} r{n} 0 pwl(0 0 1 0)", f"CDRV{n} d{n} 0 1e-15", f"VI{n} d{n} {n} 0"]
            for k in sorted(drives):
                lines += [f"XDRV{k}{n} o{k}{n} r{n} vdrv 0 {LIVE_DRIVERS[k]}",
                          f"RDRV{k}{n} o{k}{n} d{n} {R_ON if k == min(drives) else R_OFF}"]
        else:
            lines.append(f"V{n} {n} 0 pwl(0 0 1 0)")
    lines.append(f"XDUT {' '.join(nodes)} {cell['name']}")
    for o in outputs:                     # each load through a 0 V meter: its charge is integrated as the supplies' are
        lines += [f"CLOAD{node(o)} l{node(o)} 0 1e-15", f"VLD{node(o)} {node(o)} l{node(o)} 0"]
    return lines


def _flat(source, level):
    return f"alter @{source}[pwl] = [ 0 {level} 1 {level} ]"


def point_lines(pt: Point, vdd: float, outputs, drives=(0,)):
    out, pin, n = node(pt.output), node(pt.pin), pt.name
    lines = []
    for p in pt.live_pins:                # the switching pin by its point's driver, held pins by the smallest
        use = pt.drive if p == pt.pin else min(drives)
        lines += [f"alter rdrv{k}{node(p)} {R_ON if k == use else R_OFF}" for k in sorted(drives)]
    for s, lvl in sorted(pt.side.items()):
        if s in pt.live_pins:             # the driver inverts: its input holds the other level
            lines.append(_flat(f"vr{node(s)}", 0.0 if lvl else vdd))
        else:
            lines.append(_flat(f"v{node(s)}", vdd if lvl else 0.0))
    source = f"vr{pin}" if pt.live else f"v{pin}"
    lines.append(f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6e} {u:.6f}" for t, u in pt.pwl) + " ]")
    for p in pt.live_pins:                # the switching pin's capacitor; a held pin's driver holds it alone
        lines.append(f"alter cdrv{node(p)} {max(pt.c_drv, 1e-18) if p == pt.pin else 1e-18:.6e}")
    for o in outputs:
        lines.append(f"alter cload{node(o)} {pt.load if node(o) == out else pt.other_load:.6e}")
    lines += step_lines(pt)
    if pt.pin_only:                       # until the pin is past its 80 % (rising) or 20 % (falling) level
        rel, cmp = (">", 0.8 * vdd) if pt.in_edge == "rise" else ("<", 0.2 * vdd)
        lines.append(f"stop when v({pin}) {rel} {cmp:.6f}")
    else:
        rel, cmp = (">", SETTLE * vdd) if pt.out_edge == "rise" else ("<", (1 - SETTLE) * vdd)
        lines.append(f"stop when v({out}) {rel} {cmp:.6f} when time > {pt.t_end:.6e}")
    lines.append(f"tran {TSTEP:.1e} {pt.tstop:.6e} 0 $tmv")
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ie, oe = pt.in_edge, pt.out_edge
    first, last = (lo, hi) if oe == "rise" else (hi, lo)
    ifirst, ilast = (lo, hi) if ie == "rise" else (hi, lo)
    meter = f"vi{pin}" if pt.live else f"v{pin}"
    s_meas = f"meas tran {n}_s trig v({pin}) val={ifirst:.6f} {ie}=1 targ v({pin}) val={ilast:.6f} {ie}=1"
    if pt.pin_only:
        return lines + [s_meas] + _charge(f"{n}_qinall", f"i({meter})") + \
            ["print " + " ".join(f"{n}_{r}" for r in pt.results), "destroy all", "delete all"]
    o05, o95 = (0.05 * vdd, 0.95 * vdd) if oe == "rise" else (0.95 * vdd, 0.05 * vdd)
    lines += [
        f"meas tran {n}_d trig v({pin}) val={vdd / 2:.6f} {ie}=1 targ v({out}) val={vdd / 2:.6f} {oe}=1",
        f"meas tran {n}_t trig v({out}) val={first:.6f} {oe}=1 targ v({out}) val={last:.6f} {oe}=1",
        s_meas,
        f"meas tran {n}_a05 when v({out})={o05:.6f} {oe}=1",
        f"meas tran {n}_a95 when v({out})={o95:.6f} {oe}=1",
        # the event ends where the run may stop: the output at 95 % of its swing and the input finished (a time
        # the step does not move, unlike the run's last point), read READ_EARLY before it
        f"let {n}_te = ({n}_a95 + {pt.t_end:.6e} + abs({n}_a95 - {pt.t_end:.6e}))/2 * (1 - {READ_EARLY:.0e})"]
    te = f"$&{n}_te"
    lines += _charge(f"{n}_q", "i(vdd)", te) + _charge(f"{n}_qss", "i(vss)", te) + \
        _charge(f"{n}_ql", f"i(vld{out})", te)
    if pt.live:                           # the pin's own 20 % and 80 % crossings, from the simulation
        lines += [f"meas tran {n}_ta when v({pin})={lo:.6f} {ie}=1",
                  f"meas tran {n}_tb when v({pin})={hi:.6f} {ie}=1"]
        t20, t80 = (f"$&{n}_ta", f"$&{n}_tb") if ie == "rise" else (f"$&{n}_tb", f"$&{n}_ta")
    else:
        t20, t80 = f"{pt.t20:.6e}", f"{pt.t80:.6e}"
    lines += [f"let qc = integ(i({meter}))", f"meas tran qc20 find qc at={t20}", f"meas tran qc80 find qc at={t80}",
              f"let {n}_qin = qc80 - qc20", f"meas tran {n}_qinall find qc at={te}"]
    for k, p in enumerate(pt.live_pins):
        lines += _charge(f"{n}_qp{k}", f"i(vi{node(p)})", te)
    lines += [
        f"meas tran {n}_i0 find i(vdd) at=0",
        f"meas tran {n}_iss0 find i(vss) at=0",
        f"meas tran {n}_i50 when v({pin})={vdd / 2:.6f} {ie}=1",
        f"let {n}_v0 = v({out})[0]",
        f"meas tran {n}_v1 find v({out}) at={te}",
        f"let {n}_tm = $tmv", f"let {n}_fo = $wfo", f"let {n}_wa = $wwa", f"let {n}_wb = $wwb",
        f"set est_{n} = $&{n}_t",              # what a later point's step and window are sized from
        f"let ww = {n}_i50 - {pt.i50:.6e}", f"set lag_{n} = $&ww",
        f"let ww = {n}_a05 - {n}_i50", f"set lo_{n} = $&ww",
        f"let ww = {n}_a95 - {n}_i50", f"set hi_{n} = $&ww",
        "print " + " ".join(f"{n}_{r}" for r in pt.results),
        "destroy all", "delete all"]
    return lines


def _charge(name, current, until=None) -> list:
    """Control lines letting `name` be the charge of `current` from the start until `until` (default the run's
    end): its trapezoidal integral over the simulator's own time points (the rule the simulator integrated with;
    `meas ... integ` reads a higher-order curve through coarse steps and misses it by a few per cent of an internal
    energy), read at `until` between two points."""
    if until is None:
        return [f"let qc = integ({current})", f"let {name} = qc[length(qc)-1]"]
    return [f"let qc = integ({current})", f"meas tran {name} find qc at={until}"]


def _min(a, b) -> str:
    return f"(({a}) + ({b}) - abs(({a}) - ({b})))/2"


def _guide(start, end, step) -> list:
    """Control lines setting the step guide's corners GUIDE_SPACING x step apart over [start, end] (expressions)."""
    return [f"let wh = {GUIDE_SPACING} * ({step})", f"let wa0 = ({start})",
            "let wa0 = (wa0 + 1e-13 + abs(wa0 - 1e-13))/2",                  # not before the run's start
            f"let wn = floor((({end}) - wa0)/wh) + 1", "let wn = (wn + 1 + abs(wn - 1))/2",
            "let wi = vector(2*wn)", "let wt = wa0 + floor(wi/2)*wh", "set wl = ( $&wt )",
            "alter @vguide[pwl] = [ 0 0 $wl ]"]


def step_lines(pt: Point) -> list:
    """Control lines that set the point's largest step ($tmv) and its step guide (module docstring); the fine step
    and window of a fast output are kept in $wfo, $wwa, $wwb (0 when none) for step_misses."""
    flat = "alter @vguide[pwl] = [ 0 0 1 0 ]"
    none = ["set wfo = 0", "set wwa = 0", "set wwb = 0"]
    if pt.tmax_fixed:
        return [f"let tm = {pt.tmax_fixed:.6e}", "set tmv = $&tm", flat] + none
    per, cap = pt.steps
    fi = min(pt.in_slew / per, cap)
    if pt.pin_only:                       # the pin's own edge is all a tuning run resolves, as finely as the full
        return [f"let tm = {pt.in_slew / per:.6e}", "set tmv = $&tm", flat]    # run's, and not capped
    if pt.out_window:                     # run again with the window it made
        wa, wb, fo = pt.out_window
        return [f"let tm = {fi:.6e}", "set tmv = $&tm"] + _guide(f"{wa:.6e}", f"{wb:.6e}", f"{fo:.6e}") + \
            [f"set wfo = {fo:.6e}", f"set wwa = {wa:.6e}", f"set wwb = {wb:.6e}"]
    est = f"$est_{pt.est_from}" if pt.est_from else f"{pt.est_out_slew:.6e}"
    lines = [f"let fo = {est}/{per}", f"let fo = {_min('fo', f'{cap:.1e}')}"]
    fast_input = [flat] if fi >= cap else _guide(f"{pt.pwl[1][0]:.6e}",
                                                 f"{pt.t_end + WINDOW_SLEWS * pt.in_slew:.6e}", f"{fi:.6e}")
    if not pt.est_from:                   # no window to go by: the finer step throughout
        return lines + [f"let tm = {_min('fo', f'{fi:.6e}')}", "set tmv = $&tm", flat] + none
    p, r = pt.est_from, pt.slew_ratio
    at = f"{pt.i50:.6e} + $lag_{p}"       # this input's 50 % crossing, the pin lagging as the point before it
    widen = f"(2 * $est_{p} + {pt.window_margin:.6e})"
    lo = _min(f"$lo_{p}", f"{r:.6g} * $lo_{p}")          # its edge where the point before it had it, or stretched
    hi = f"-{_min(f'-$hi_{p}', f'-{r:.6g} * $hi_{p}')}"   # with the slew (an output that follows its input)
    return lines + [f"if fo < {WINDOW_GAIN * fi:.6e}", f"let tm = {fi:.6e}"] + \
        _guide(f"{at} + {lo} - {widen}", f"{at} + {hi} + {widen}", "fo") + \
        ["set wfo = $&fo", "set wwa = $&wa0", "let wb0 = wa0 + (wn - 1)*wh", "set wwb = $&wb0",
         "else", "let tm = fo"] + fast_input + none + ["end", "set tmv = $&tm"]


def step_misses(pt: Point, res: dict):
    """The point to run again when its run's steps were coarser than the edges it made, else None. With a fast
    output's window: when the window missed the edge (its 5 % crossing less a transition before the start, its 95 %
    crossing plus one past the end) or its fine step was over STEP_SLACK of the edge's share of its transition: again
    with the window it made (Point.out_window). Without one: when its largest step was over STEP_SLACK of the edge's
    share (or of the cap): again with that output slew expected."""
    per, cap = pt.steps
    t = res["t"]
    if not res["fo"]:
        if res["tm"] <= STEP_SLACK * min(t / per, cap):
            return None
        return Point(**{**pt.__dict__, "est_from": None, "est_out_slew": AGAIN_FINER * t, "out_window": None})
    lo, hi = min(res["a05"], res["a95"]), max(res["a05"], res["a95"])
    if res["wa"] <= lo - t and hi + t <= res["wb"] and res["fo"] <= STEP_SLACK * t / per:
        return None
    window = (lo - 2 * t, hi + 2 * t, min(AGAIN_FINER * t / per, cap))
    return Point(**{**pt.__dict__, "est_from": None, "out_window": window})


def deck(head_lines, points, vdd, outputs, inputs, live=()):
    meters = " ".join(f"v({node(p)}) i(vi{node(p)})" if p in live else f"v({node(p)}) i(v{node(p)})" for p in inputs)
    loads = " ".join(f"v({node(o)}) i(vld{node(o)})" for o in outputs)
    lines = list(head_lines) + [".control", "set numdgt=8", f"save {loads} i(vdd) i(vss) {meters}"]
    drives = deck_drives(points)
    for pt in points:
        lines += point_lines(pt, vdd, outputs, drives)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_drives(points) -> tuple:
    """The LIVE_DRIVERS (by number) a deck of these points needs: the smallest, which holds side pins, and each
    point's own."""
    return tuple(sorted({0} | {pt.drive for pt in points if pt.live}))


def expect(points):
    return [f"{pt.name}_{r}" for pt in points for r in pt.results]
