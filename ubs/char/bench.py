"""The characterization bench: one deck per arc, each point a separate `tran` from the DC point.

A pin whose input is a pure gate is a PWL source carrying a captured driver waveform (ubs.char.driver). A pin that
reaches a source or drain (a pass input: the load shows at it through the cell) is driven live: a kit inverter in
the deck (the smallest of LIVE_DRIVERS that can make the point's slew), its input an ideal ramp, a capacitor on
its output tuned per point until the slew at the pin is the index (ubs.char.characterize), and a 0 V source in
series measuring the current into the pin. Every candidate inverter is in the deck, each joined to the pin through
a resistor that is a short for the one in use and open for the others. Held side inputs are PWL levels, or for a
live pin the smallest driver holding the level. The drivers have their own supply.
The timed output carries the point's load; every other output the smallest index load.
Each tran stops (`stop when`) once the timed output is 95 % through its swing and the input has finished.
tmax = min(input slew, expected output slew) / 10, the expected output slew being the one measured at the
point named in `est_from` (the previous slew of the same load, or the previous load), else given.
"""
from dataclasses import dataclass

from ubs import spice
from ubs.char.driver import DRIVER_CELL, stdcell_spice

SETTLE = 0.95        # the output fraction at which a tran may stop
TSTEP = 1e-12
LIVE_DRIVERS = (DRIVER_CELL, "sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_inv_16")   # smallest first
LIVE_TMAX = 20e-12   # the largest time step of a point with a live (pass) pin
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

    @property
    def live(self):
        return self.pin in self.live_pins

    @property
    def results(self):
        return ["d", "t", "s", "q", "qss", "qin", "qinall", "i0", "iss0", "v0", "v1", "te"] + \
            [f"qp{k}" for k in range(len(self.live_pins))]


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
    lines += [f'.include "{subckt_path}"', f"VDD vdd 0 {corner['voltage']}", "VSS vss 0 0"]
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
    lines += [f"CLOAD{node(o)} {node(o)} 0 1e-15" for o in outputs]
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
    if pt.live:
        lines.append(f"alter cdrv{pin} {max(pt.c_drv, 1e-18):.6e}")
    for o in outputs:
        lines.append(f"alter cload{node(o)} {pt.load if node(o) == out else pt.other_load:.6e}")
    if pt.est_from:
        s_in, s_out = f"{pt.in_slew:.6e}", f"$est_{pt.est_from}"
        lines.append(f"let tm = ({s_in} + {s_out} - abs({s_in} - {s_out}))/20")   # min(in, out) / 10
    else:
        lines.append(f"let tm = {min(pt.in_slew, pt.est_out_slew) / 10:.6e}")
    if pt.live:        # a pass-driven output also moves inside a slow edge, at its restoring devices' pace
        lines.append(f"let tm = (tm + {LIVE_TMAX:.1e} - abs(tm - {LIVE_TMAX:.1e}))/2")
    lines.append("set tmv = $&tm")
    rel, cmp = (">", SETTLE * vdd) if pt.out_edge == "rise" else ("<", (1 - SETTLE) * vdd)
    lines.append(f"stop when v({out}) {rel} {cmp:.6f} when time > {pt.t_end:.6e}")
    lines.append(f"tran {TSTEP:.1e} {pt.tstop:.6e} 0 $tmv")
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ie, oe = pt.in_edge, pt.out_edge
    first, last = (lo, hi) if oe == "rise" else (hi, lo)
    ifirst, ilast = (lo, hi) if ie == "rise" else (hi, lo)
    meter = f"vi{pin}" if pt.live else f"v{pin}"
    lines += [
        f"meas tran {n}_d trig v({pin}) val={vdd / 2:.6f} {ie}=1 targ v({out}) val={vdd / 2:.6f} {oe}=1",
        f"meas tran {n}_t trig v({out}) val={first:.6f} {oe}=1 targ v({out}) val={last:.6f} {oe}=1",
        f"meas tran {n}_s trig v({pin}) val={ifirst:.6f} {ie}=1 targ v({pin}) val={ilast:.6f} {ie}=1",
        f"meas tran {n}_q integ i(vdd)",
        f"meas tran {n}_qss integ i(vss)"]
    if pt.live:                           # the pin's own 20 % and 80 % crossings, from the simulation
        lines += [f"meas tran {n}_ta when v({pin})={lo:.6f} {ie}=1",
                  f"meas tran {n}_tb when v({pin})={hi:.6f} {ie}=1",
                  f"meas tran {n}_qin integ i({meter}) from=$&{n}_{'ta' if ie == 'rise' else 'tb'}"
                  f" to=$&{n}_{'tb' if ie == 'rise' else 'ta'}"]
    else:
        lines.append(f"meas tran {n}_qin integ i({meter}) from={pt.t20:.6e} to={pt.t80:.6e}")
    lines += [f"meas tran {n}_qinall integ i({meter})"]
    lines += [f"meas tran {n}_qp{k} integ i(vi{node(p)})" for k, p in enumerate(pt.live_pins)]
    lines += [
        f"meas tran {n}_i0 find i(vdd) at=0",
        f"meas tran {n}_iss0 find i(vss) at=0",
        f"let {n}_v0 = v({out})[0]",
        f"let {n}_v1 = v({out})[length(time)-1]",
        f"let {n}_te = time[length(time)-1]",
        f"set est_{n} = $&{n}_t",
        "print " + " ".join(f"{n}_{r}" for r in pt.results),
        "destroy all", "delete all"]
    return lines


def deck(head_lines, points, vdd, outputs, inputs, live=()):
    meters = " ".join(f"v({node(p)}) i(vi{node(p)})" if p in live else f"v({node(p)}) i(v{node(p)})" for p in inputs)
    lines = list(head_lines) + [".control", "set numdgt=8",
                                f"save {' '.join(f'v({node(o)})' for o in outputs)} i(vdd) i(vss) {meters}"]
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
