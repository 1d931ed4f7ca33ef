"""Layout recipe of ubs_pttff_1: the pulse generator (ubs_pttff_pg) and the pulsed latch (ubs_pttff_pl) in one row.

A row of diffusion islands, each a run of gate columns over an NMOS and a PMOS strip (a|g|b: gate g between
diffusions a and b; - an uncontacted stack node):

    island   I1      I2      I3        NAND                DRV     I10     I11     CLKINV              XBINV   KEEPER             QINV
    gate     CK      C1      C2        CKDN    CK          PB      D       D1      DI    P/PB          X       PB/P  XB           X
    PMOS  VDD|C1  VDD|C2  VDD|CKDN  VDD|PB|VDD          VDD|P   VDD|D1  VDD|DI  VDD| - |X           VDD|XB  VDD| - |X          VDD|Q
    NMOS  VSS|C1  VSS|C2  VSS|CKDN  VSS| - |PB          VSS|P   VSS|D1  VSS|DI  VSS| - |X           VSS|XB  VSS| - |X          VSS|Q

Metal1 is vertical only: a strap over each contacted column (to its rail, or across the N-P gap where a net has both
drains), and a stub per gate pad. Every gate is contacted in the gap on a GatPoly pad right of it, one slot per pad
(a split gate, the clocked devices, has two: its NMOS part on the lower row, its PMOS part on the upper), so no two
pads and no pad and strap meet. Every signal net runs on one of four horizontal Metal2 tracks (over the NMOS, the
lower pad row, the upper pad row, over the PMOS) with a Via1 on each of its straps and pad stubs; a stub reaches its
track across the gap and over the uncontacted diffusion of its slot. Pins D, CK (pad stubs) and Q (strap) on Metal1.
Device widths and lengths are read from the hand-written CDL; every coordinate is derived from the kit's rule table.
"""
import re
from pathlib import Path

from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, contact, diff_contacts, wire

NAME = "ubs_pttff_1"

# islands: ("c", nmos node, pmos node) a diffusion column (None: an uncontacted stack node);
#          ("g", nmos device, pmos device) a gate column (the devices' gate nets come from the CDL)
ISLANDS = [
    [("c", "VSS", "VDD"), ("g", "MN1", "MP1"), ("c", "C1", "C1")],
    [("c", "VSS", "VDD"), ("g", "MN2", "MP2"), ("c", "C2", "C2")],
    [("c", "VSS", "VDD"), ("g", "MN3", "MP3"), ("c", "CKDN", "CKDN")],
    [("c", "VSS", "VDD"), ("g", "MN5", "MP5"), ("c", None, "PB"), ("g", "MN4", "MP4"), ("c", "PB", "VDD")],
    [("c", "VSS", "VDD"), ("g", "MN6", "MP6"), ("c", "P", "P")],
    [("c", "VSS", "VDD"), ("g", "MN10", "MP10"), ("c", "D1", "D1")],
    [("c", "VSS", "VDD"), ("g", "MN11", "MP11"), ("c", "DI", "DI")],
    [("c", "VSS", "VDD"), ("g", "MN12", "MP12"), ("c", None, None), ("g", "MN13", "MP13"), ("c", "X", "X")],
    [("c", "VSS", "VDD"), ("g", "MN14", "MP14"), ("c", "XB", "XB")],
    [("c", "VSS", "VDD"), ("g", "MN16", "MP16"), ("c", None, None), ("g", "MN15", "MP15"), ("c", "X", "X")],
    [("c", "VSS", "VDD"), ("g", "MN17", "MP17"), ("c", "Q", "Q")],
]
# the Metal2 track of each signal net (lo: over the NMOS, r1/r3: the pad rows, hi: over the PMOS)
TRACK = {"C1": "lo", "C2": "r1", "CKDN": "lo", "CK": "r3", "PB": "r1", "P": "lo", "D1": "hi", "DI": "r3",
         "X": "r3", "XB": "hi", "D": None, "Q": None}
PINS = ("D", "CK", "Q")


def devices(cdl=None):
    """Device name -> (drain, gate, source, W, L) from the CDL beside this recipe (every subckt; names are unique)."""
    text = Path(cdl or Path(__file__).with_name(f"{NAME}.cdl")).read_text()
    out = {}
    for m in re.finditer(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+.*?\bw=([\d.]+)u\s+l=([\d.]+)u", text, re.M):
        out[m.group(1).upper()] = (m.group(2), m.group(3), m.group(4), float(m.group(5)), float(m.group(6)))
    return out


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    dev = devices()
    # width in sites: laid out once at a provisional width, then framed at the smallest that holds it
    plan = _plan(dev, None)
    from ubs import kit
    sites = int(-(-(plan["x1"] - 1e-9) // kit.site_width()))
    return _plan(dev, sites, probes)["cell"]


def _plan(dev, sites, probes=None):
    probes = {} if probes is None else probes
    f = Frame(NAME, sites or 1)
    d, r = f.d, f.d.r
    a, cap = r["Cnt.a"], r["M1.c1"]
    cc, cd, ce, cf = r["Cnt.c"], r["Cnt.d"], r["Cnt.e"], r["Cnt.f"]
    gc, m1b = r["Gat.c"], r["M1.b"]
    via, v_c, v_c1 = r["V1.a"], r["V1.c"], r["V1.c1"]
    land = via + 2 * v_c                        # Metal1 width under a Via1
    m2_w = via + 2 * r["M2.c"]
    slot = land + m1b                           # one pad's share of a gate's pad zone
    pad = a + 2 * cd                            # GatPoly pad side

    # ---- vertical plan
    tie_psd_top = f.p_tie.y1 + max(r["pSD.c1"], a / 2 + r["Cnt.g2"] - f.p_tie.h / 2)
    n_bot = max(tie_psd_top + r["pSD.j"], f.p_tie.y1 + r["Act.b"])
    p_top = f.n_tie.y0 - r["pSD.d1"] - max(r["pSD.c"], r["pSD.i"])
    wn = {k: v[3] for k, v in dev.items() if k.startswith("MN")}
    wp = {k: v[3] for k, v in dev.items() if k.startswith("MP")}
    n_top_max = n_bot + max(wn.values())
    p_bot_min = p_top - max(wp.values())
    r1 = n_top_max + ce                         # lower pad row: contact y0
    r3 = p_bot_min - ce - a                     # upper pad row: contact y0
    assert r3 - cd - (r1 + a + cd) >= r["Gat.b"] - 1e-9, "pad rows too close"
    narrow_n = n_bot + min(wn.values())
    narrow_p = p_top - min(wp.values())
    track_y = {"lo": (n_bot + cc + narrow_n - cc) / 2, "r1": r1 + a / 2, "r3": r3 + a / 2,
               "hi": (narrow_p + cc + p_top - cc) / 2}
    well_y = d.snap((n_top_max + p_bot_min) / 2)

    vias = {}                                   # net -> [x centre]

    def via_at(net, xc):
        tr = TRACK.get(net)
        if not tr:
            return
        y = track_y[tr]
        d.box("Via1", Box(xc - via / 2, y - via / 2, xc + via / 2, y + via / 2))
        wire(d, Box(xc - land / 2, y - via / 2 - v_c1, xc + land / 2, y + via / 2 + v_c1))
        vias.setdefault(net, []).append(xc)

    x = r["Act.b"] / 2                          # Activ edge of the first island
    p_acts = []
    pins = {}
    for isl in ISLANDS:
        # columns: x0 of each contact column and centre of each gate
        cols, gates, cur = [], [], x + cc
        for i, item in enumerate(isl):
            if item[0] == "c":
                cols.append(cur)
                cur += a
            else:
                _, mn, mp = item
                L = dev[mn][4]
                assert dev[mp][4] == L, f"{mn}/{mp}: one gate length per column"
                g = cur + cf + L / 2
                split = dev[mn][1] != dev[mp][1]
                npads = 2 if split else 1
                gates.append((g, mn, mp, L, split))
                # pad zone right of the gate: slot j's stub centre first + j * slot, the first one clear of the strap
                # before the gate (its Via1 landing M1.b from the strap's), the next column clear of the last one
                first = cols[-1] + a / 2 + land + m1b
                assert first - a / 2 - cd <= g + L / 2, "pad does not reach its gate"
                last = first + (npads - 1) * slot
                gates[-1] = gates[-1] + (first,)
                cur = max(g + L / 2 + cf, last + land + m1b - a / 2)
        # Activ: one box per device (its own width), from contact column to contact column
        devs = [gt for gt in gates]
        for k, (g, mn, mp, L, split, _) in enumerate(devs):
            x0, x1 = cols[k] - cc, cols[k + 1] + a + cc
            active(d, Box(x0, n_bot, x1, n_bot + wn[mn]))
            p_acts.append(active(d, Box(x0, p_top - wp[mp], x1, p_top)))
        # contact columns: straps
        for k, item in enumerate([it for it in isl if it[0] == "c"]):
            _, nn, pn = item
            cx = cols[k]
            near = [devs[j] for j in (k - 1, k) if 0 <= j < len(devs)]
            n_hi = n_bot + min(wn[gt[1]] for gt in near) - cc
            p_lo = p_top - min(wp[gt[2]] for gt in near) + cc
            kn = diff_contacts(d, cx, n_bot + cc, n_hi) if nn else None
            kp = diff_contacts(d, cx, p_lo, p_top - cc, align="top") if pn else None
            xs0, xs1 = cx + a / 2 - land / 2, cx + a / 2 + land / 2
            if nn == "VSS":
                wire(d, Box(xs0, 0, xs1, kn.y1 + cap))
            if pn == "VDD":
                wire(d, Box(xs0, kp.y0 - cap, xs1, f.height))
            sig = {n for n in (nn, pn) if n and n not in ("VSS", "VDD")}
            for net in sig:
                y0 = kn.y0 - cap if nn == net else min(kp.y0 - cap, track_y["r1"] - via / 2 - v_c1)
                y1 = kp.y1 + cap if pn == net else max(kn.y1 + cap, track_y["r1"] + via / 2 + v_c1)
                if nn == net and not pn:
                    y1 = max(y1, track_y["r3"] + via / 2 + v_c1)
                if pn == net and not nn:
                    y0 = min(y0, track_y["lo"] - via / 2 - v_c1)
                s = wire(d, Box(xs0, y0, xs1, y1))
                if net in PINS:
                    pins[net] = s
                if net == "X" and "x_cut" not in probes:
                    probes["x_cut"] = Box(xs0 - d.grid, kn.y1 + cap + m1b, xs1 + d.grid, kn.y1 + cap + m1b + a)
                via_at(net, cx + a / 2)
        # gates: GatPoly and pads
        for k, (g, mn, mp, L, split, first) in enumerate(devs):
            half = L / 2
            n_act = (n_bot, n_bot + wn[mn])
            p_act = (p_top - wp[mp], p_top)
            nets = [(dev[mn][1], "n"), (dev[mp][1], "p")] if split else [(dev[mn][1], "both")]
            for j, (net, side) in enumerate(nets):
                xc = first + j * slot
                row = r1 if side == "n" or (side == "both" and TRACK.get(net) in ("lo", "r1", None)) else r3
                k_c = contact(d, xc - a / 2, row)
                d.box("GatPoly", Box(g - half, row - cd, xc + a / 2 + cd, row + a + cd))
                if side == "n":
                    d.box("GatPoly", Box(g - half, n_act[0] - gc, g + half, row + a + cd))
                elif side == "p":
                    d.box("GatPoly", Box(g - half, row - cd, g + half, p_act[1] + gc))
                else:
                    d.box("GatPoly", Box(g - half, n_act[0] - gc, g + half, p_act[1] + gc))
                tr = TRACK.get(net)
                y_t = track_y[tr] if tr else row + a / 2
                y0 = min(row - cap, y_t - via / 2 - v_c1)
                y1 = max(row + a + cap, y_t + via / 2 + v_c1)
                grow = max(0.0, r["M1.d"] / land - (y1 - y0))   # M1.d: a lone pad's Metal1 grows off the gap
                if row == r1:
                    y0 -= grow
                else:
                    y1 += grow
                if net in PINS:                      # a pin: a stub over the gap
                    y0, y1 = min(y0, r1 - cap), max(y1, r3 + a + cap)
                s = wire(d, Box(xc - land / 2, y0, xc + land / 2, y1))
                if net in PINS:
                    pins[net] = s
                if net == "XB":
                    probes["xb_contact"] = k_c          # the only contact of the keeper's XB gate
                via_at(net, xc)
        x = cols[-1] + a + cc + r["Act.b"]
    x1 = x - r["Act.b"] / 2
    # ---- Metal2 tracks: one wire per net from its first via to its last
    for net, xs in vias.items():
        if len(xs) < 2:
            continue
        y = track_y[TRACK[net]]
        d.box("Metal2", Box(min(xs) - via / 2 - r["M2.c1"], y - m2_w / 2, max(xs) + via / 2 + r["M2.c1"],
                            y + m2_w / 2))
    p_union = p_acts[0]
    for b in p_acts[1:]:
        p_union = p_union.union(b)
    if sites:
        f.pmos_wells(p_union, psd_bottom=well_y, nwell_bottom=well_y)
        for net, b in pins.items():
            d.pin(net, b)
    return {"cell": d.cell, "x1": x1}
