"""The characterization bench: one deck per arc, each point a separate `tran` from the DC point.

The switching pin is a PWL source carrying a captured driver waveform; side pins are flat PWL levels.
Each tran stops (`stop when`) once the output is 95 % through its swing and the input has finished.
tmax = min(input slew, expected output slew) / 10, the expected output slew being the one measured at the
point named in `est_from` (the previous slew of the same load, or the previous load), else given.
"""
from dataclasses import dataclass, field

from ubs import spice

SETTLE = 0.95        # the output fraction at which a tran may stop
TSTEP = 1e-12


@dataclass
class Point:
    name: str                 # vector-safe name, unique in the deck
    pin: str                  # the switching input
    in_edge: str              # 'rise' | 'fall'
    out_edge: str             # 'rise' | 'fall' (expected; a wrong guess makes the meas fail)
    side: dict                # other inputs -> 0 | 1
    pwl: list                 # [(t, v)] of the switching pin
    t20: float                # the pin's 20 % and 80 % times (from the waveform), for the pin charge
    t80: float
    t_end: float              # the input waveform's last point
    in_slew: float
    load: float               # farad
    tstop: float
    est_out_slew: float = None   # used when est_from is None
    est_from: str = None         # name of an earlier point whose measured output slew sizes tmax
    results: list = field(default_factory=lambda: ["d", "t", "s", "q", "qss", "qin", "qinall", "i0", "iss0",
                                                   "v0", "v1", "te"])


def header(cell, corner, subckt_path, inputs, output, supply=("VDD", "VSS")):
    """Deck head: models, the cell, supplies, one PWL source per input, the load."""
    rails = {supply[0].lower(): "vdd", supply[1].lower(): "vss"}
    nodes = [rails.get(p.lower(), p.lower()) for p in cell["ports"]]
    lines = [f"* ubs char bench {corner['name']}", spice.model_lines(corner).rstrip(),
             f'.include "{subckt_path}"',
             f"VDD vdd 0 {corner['voltage']}", "VSS vss 0 0"]
    lines += [f"V{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in inputs]
    lines += [f"XDUT {' '.join(nodes)} {cell['name']}", f"CLOAD {output.lower()} 0 1e-15"]
    return lines


def point_lines(pt: Point, vdd: float, output: str):
    out, pin, n = output.lower(), pt.pin.lower(), pt.name
    lines = []
    for s, lvl in sorted(pt.side.items()):
        lvl_v = vdd if lvl else 0.0
        lines.append(f"alter @v{s.lower()}[pwl] = [ 0 {lvl_v} 1 {lvl_v} ]")
    lines.append(f"alter @v{pin}[pwl] = [ " + " ".join(f"{t:.6e} {u:.6f}" for t, u in pt.pwl) + " ]")
    lines.append(f"alter cload {pt.load:.6e}")
    if pt.est_from:
        s_in, s_out = f"{pt.in_slew:.6e}", f"$est_{pt.est_from}"
        lines.append(f"let tm = ({s_in} + {s_out} - abs({s_in} - {s_out}))/20")   # min(in, out) / 10
    else:
        lines.append(f"let tm = {min(pt.in_slew, pt.est_out_slew) / 10:.6e}")
    lines.append("set tmv = $&tm")
    rel, cmp = (">", SETTLE * vdd) if pt.out_edge == "rise" else ("<", (1 - SETTLE) * vdd)
    lines.append(f"stop when v({out}) {rel} {cmp:.6f} when time > {pt.t_end:.6e}")
    lines.append(f"tran {TSTEP:.1e} {pt.tstop:.6e} 0 $tmv")
    lo, hi = 0.2 * vdd, 0.8 * vdd
    ie, oe = pt.in_edge, pt.out_edge
    first, last = (lo, hi) if oe == "rise" else (hi, lo)
    ifirst, ilast = (lo, hi) if ie == "rise" else (hi, lo)
    lines += [
        f"meas tran {n}_d trig v({pin}) val={vdd / 2:.6f} {ie}=1 targ v({out}) val={vdd / 2:.6f} {oe}=1",
        f"meas tran {n}_t trig v({out}) val={first:.6f} {oe}=1 targ v({out}) val={last:.6f} {oe}=1",
        f"meas tran {n}_s trig v({pin}) val={ifirst:.6f} {ie}=1 targ v({pin}) val={ilast:.6f} {ie}=1",
        f"meas tran {n}_q integ i(vdd)",
        f"meas tran {n}_qss integ i(vss)",
        f"meas tran {n}_qin integ i(v{pin}) from={pt.t20:.6e} to={pt.t80:.6e}",
        f"meas tran {n}_qinall integ i(v{pin})",
        f"meas tran {n}_i0 find i(vdd) at=0",
        f"meas tran {n}_iss0 find i(vss) at=0",
        f"let {n}_v0 = v({out})[0]",
        f"let {n}_v1 = v({out})[length(time)-1]",
        f"let {n}_te = time[length(time)-1]",
        f"set est_{n} = $&{n}_t",
        "print " + " ".join(f"{n}_{r}" for r in pt.results),
        "destroy all", "delete all"]
    return lines


def deck(head_lines, points, vdd, output, inputs):
    lines = list(head_lines) + [".control", "set numdgt=8", f"save v({output.lower()}) i(vdd) i(vss) "
                                + " ".join(f"v({p.lower()}) i(v{p.lower()})" for p in inputs)]
    for pt in points:
        lines += point_lines(pt, vdd, output)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expect(points):
    return [f"{pt.name}_{r}" for pt in points for r in pt.results]
