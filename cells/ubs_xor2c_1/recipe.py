"""Layout recipe of ubs_xor2c_1, the 6-transistor XOR/XNOR with complementary outputs: X = A^B, XN = !(A^B).

Two gate columns (A, B) are shared by the pass strips; past a diffusion break the restoring column has split
GatPoly (X over the PMOS MPR, XN over the NMOS MNR):

    column    0   1      2
    gate      A   B   |  X (PMOS) / XN (NMOS)
    PMOS    B | X | A ][ VDD | XN
    NMOS    B | XN| A ][ X   | VSS

Node A is contacted once at the top of the NMOS strip and once at the bottom of the PMOS strip; its strap
crosses the N-P gap, so X leaves the PMOS drains along the top of the PMOS strip and drops through the break,
and XN leaves the NMOS drains along the bottom of the NMOS strip (M1.e clear of the VSS rail it runs along).
XN crosses X in the restoring NMOS's own gate: a GatPoly pad under that device (raised to make room for it)
and one above it. In the gap run two gate tracks: gate A to node A's strap (upper), gate B to node B's strap
(lower). Metal1 only; pins X on the PMOS drains, XN on MPR's drain strap, A and B on their straps.

Width: 6 sites; 5 cannot hold it. Each strip holds three devices, and the restoring one shares no node with the
two passes, so each strip needs Act.b/2 at both edges, the pass strip (two contacted gates), Act.b, and a
contacted gate: 0.105 + 1.32 + 0.21 + 0.81 + 0.105 = 2.55 um > 2.40 um before any wiring; X's drop through the
break then widens it to M1.b + M1.a + M1.b between node A's strap and VDD's (2.72 um in all).
Device widths are read from the hand-written CDL; every coordinate below is derived from the kit's rule table.
"""
import re
from pathlib import Path

from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, contact, diff_contacts, finger, poly_contact, wire

NAME = "ubs_xor2c_1"
SITES = 6


def widths():
    """Device name -> W (um), from the CDL beside this recipe (the layout draws what the schematic says)."""
    text = Path(__file__).with_name(f"{NAME}.cdl").read_text()
    return {m.group(1).upper(): float(m.group(2))
            for m in re.finditer(r"^(M\w+)\s.*?\bw=([\d.]+)u", text, re.M | re.I)}


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    f = Frame(NAME, SITES)
    d, r = f.d, f.d.r
    a, cap, m1b, m1a = r["Cnt.a"], r["M1.c1"], r["M1.b"], r["M1.a"]
    L = r["Gat.a"]
    half = L / 2
    via_short = r["V1.a"] + 2 * r["V1.c"]       # Metal1 a Via1 lands on: via_short wide
    w = widths()

    def fits(gap, rule):   # gap >= rule, to the drawing grid
        return gap >= rule - d.grid / 2
    assert w["MPA"] == w["MPB"] and w["MNA"] == w["MNB"], "pass strips assume equal pass widths"

    # ---- horizontal plan
    contacted = L + 2 * r["Cnt.f"] + a                       # gate to gate over one contact
    end = r["Cnt.f"] + a + r["Cnt.c"]                        # gate edge to Activ end
    margin = r["Act.b"] / 2                                  # Activ to cell edge, for any abutment
    c0 = margin + end + half                                 # gate A
    c1 = c0 + contacted                                      # gate B

    def right_of(x):   # contact x0 in the diffusion just right of the gate at x
        return x + half + r["Cnt.f"]

    def left_of(x):    # contact x0 in the diffusion just left of the gate at x
        return x - half - r["Cnt.f"] - a

    x_b, x_m, x_a = left_of(c0), right_of(c0), right_of(c1)  # nodes B, X/XN, A
    drop_x0 = x_a + a + m1b                                  # X drops through the break, clear of A's strap
    x_r1 = drop_x0 + m1a + m1b                               # restoring column: VDD (PMOS), X (NMOS)
    c2 = x_r1 + a + r["Cnt.f"] + half                        # restoring gates
    x_r2 = right_of(c2)                                      # XN (PMOS), VSS (NMOS)
    pass_x0, pass_x1 = c0 - half - end, c1 + half + end
    rest_x0, rest_x1 = c2 - half - end, c2 + half + end
    assert fits(rest_x0 - pass_x1, r["Act.b"]), "diffusion break too narrow"
    assert fits(f.width - rest_x1, margin), "cell does not fit its sites"

    # ---- vertical plan
    tie_psd_top = f.p_tie.y1 + max(r["pSD.c1"], a / 2 + r["Cnt.g2"] - f.p_tie.h / 2)   # substrate tie's pSD
    n_bot = max(tie_psd_top + r["pSD.j"], f.p_tie.y1 + r["Act.b"])   # NMOS gates clear of the tie's pSD
    n_top = n_bot + w["MNA"]
    p_top = f.n_tie.y0 - r["pSD.d1"] - max(r["pSD.c"], r["pSD.i"])   # PMOS pSD stops short of the n-tie
    p_bot = p_top - w["MPA"]
    low = f.vss_top + r["M1.e"]                               # XN track, clear of the wide VSS rail it runs along
    r_bot = max(low + a + r["Cnt.e"], low + a + r["Cnt.d"] + r["Gat.d"])   # MNR above XN's gate pad
    assert fits(low - r["Cnt.d"] - f.p_tie.y1, r["Gat.d"])
    r_top = r_bot + w["MNR"]
    assert w["MPR"] == w["MPA"], "MPR shares the PMOS strip's height: its gate reaches X only at the pass width"
    well_y = d.snap((max(n_top, r_top) + p_bot) / 2)         # NWell and pSD edge, mid-gap
    assert fits(well_y - max(n_top, r_top), r["pSD.j"]) and fits(p_bot - well_y, r["pSD.i"]), "gap too short"

    # ---- diffusion
    n_strip = active(d, Box(pass_x0, n_bot, pass_x1, n_top))
    p_strip = active(d, Box(pass_x0, p_bot, pass_x1, p_top))
    mnr = active(d, Box(rest_x0, r_bot, rest_x1, r_top))
    mpr = active(d, Box(rest_x0, p_top - w["MPR"], rest_x1, p_top))
    f.pmos_wells(p_strip.union(mpr), psd_bottom=well_y, nwell_bottom=well_y)

    def n_contacts(x0, y0=n_bot, y1=n_top, align="bottom"):
        return diff_contacts(d, x0, y0 + r["Cnt.c"], y1 - r["Cnt.c"], align=align)

    def p_contacts(x0, align="bottom"):
        return diff_contacts(d, x0, p_bot + r["Cnt.c"], p_top - r["Cnt.c"], align=align)

    # ---- gates A and B across both strips
    finger(d, c0, [n_strip, p_strip])
    finger(d, c1, [n_strip, p_strip])

    # ---- node B: NMOS and PMOS sources at the left end, one strap
    kbn, kbp = n_contacts(x_b), p_contacts(x_b)
    wire(d, Box(x_b, kbn.y0 - cap, x_b + a, kbp.y1 + cap))

    # ---- node A: one contact at the top of the NMOS strip, one at the bottom of the PMOS strip
    kan = contact(d, x_a, n_top - r["Cnt.c"] - a)
    kap = contact(d, x_a, p_bot + r["Cnt.c"])
    probes["pass_contact"] = kap                              # MPB's only source contact
    a_strap = wire(d, Box(x_a, kan.y0 - cap, x_a + a, kap.y1 + cap))

    # ---- XN: NMOS pass drains; the track runs under node A's contact to the restoring column
    kxn = n_contacts(x_m)
    wire(d, Box(x_m, min(low, kxn.y0 - cap), x_m + a, kxn.y1 + cap))
    assert fits(a_strap.y0 - (low + a), m1b)

    # ---- X: PMOS pass drains (the X pin); the track runs over node A's contact to the drop
    kx = p_contacts(x_m, align="top")
    f.d.pin("X", Box(x_m, kx.y0 - cap, x_m + via_short, kx.y1 + cap))
    x_track = wire(d, Box(x_m, kx.y1 - a, drop_x0 + m1a, kx.y1))
    assert fits(x_track.y0 - a_strap.y1, m1b)
    probes["x_cut"] = Box(x_a, x_track.y0 - d.grid, x_a + a, x_track.y1 + d.grid)   # past the pass drains

    # ---- gate tracks in the gap: B (lower) from gate B to B's strap, A (upper) from gate A to A's strap
    y_b = max(n_top + r["Cnt.e"], kxn.y1 + cap + m1b + cap)
    y_a = y_b + max(a + 2 * r["Cnt.d"] + r["Gat.b"], a + cap + m1b)
    assert fits(p_bot - y_a - a, r["Cnt.e"]) and fits(kx.y0 - cap - (y_a + a + cap), m1b)
    gb, pad_b = poly_contact(d, x_a - m1b - a, y_b)          # clear of A's strap
    ga, pad_a = poly_contact(d, x_b + a + m1b, y_a)          # clear of B's strap
    assert fits(pad_b.x1, c1 + half) and fits(c0 - half, pad_a.x0)   # pads reach their gates
    assert fits(pad_b.x0 - pad_a.x1, r["Gat.b"]) or fits(pad_a.y0 - pad_b.y1, r["Gat.b"])
    for g in (ga, gb):
        wire(d, Box(g.x0, g.y0 - cap, g.x1, g.y1 + cap))
    wire(d, Box(x_b, y_b, gb.x1, y_b + a))
    wire(d, Box(ga.x0, y_a, x_a + a, y_a + a))

    # ---- restoring column: MPR (VDD | gate X | XN), MNR (X | gate XN | VSS)
    kvdd = p_contacts(x_r1, align="top")
    wire(d, Box(x_r1, kvdd.y0 - cap, x_r1 + a, f.height))
    kxr = n_contacts(x_r1, r_bot, r_top, align="top")         # MNR drain X
    kvss = n_contacts(x_r2, r_bot, r_top)                     # MNR source VSS
    wire(d, Box(x_r2, 0, x_r2 + a, kvss.y1 + cap))
    kxnr = p_contacts(x_r2)                                   # MPR drain XN

    # X: MPR's gate pad under the PMOS, left of the gate (its Metal1 clear of XN's strap)
    gx_x0 = x_r2 - m1b - cap - a
    gx, pad_x = poly_contact(d, gx_x0, min(p_bot - r["Cnt.e"], kvdd.y0 - cap - m1b) - a)
    assert pad_x.x1 > c2 - half
    finger(d, c2, [mpr])
    x_join = wire(d, Box(drop_x0, gx.y0, gx.x1 + cap, gx.y1))          # drop -> gate pad
    wire(d, Box(drop_x0, x_join.y0, drop_x0 + m1a, x_track.y1))         # the drop through the break
    wire(d, Box(x_r1, kxr.y0 - cap, x_r1 + a, x_join.y1))               # down to MNR's drain

    # XN: MNR's gate, contacted under the device (the XN track) and above it (the strap to MPR's drain)
    gxl, pad_l = poly_contact(d, gx_x0, low)
    wire(d, Box(x_m, low, gxl.x1 + cap, low + a))
    gxu, pad_u = poly_contact(d, pad_x.x1 + r["Gat.b"] + r["Cnt.d"], r_top + r["Cnt.e"])
    assert fits(pad_u.y0 - r_top, r["Gat.d"]) and fits(f.width - pad_u.x1, r["Gat.b"] / 2)
    gate = finger(d, c2, [mnr])
    d.box("GatPoly", Box(c2 - half, pad_u.y0, pad_u.cx, pad_u.y0 + L))   # run from the gate's top to the pad
    assert fits(pad_l.y1, gate.y0)
    f.d.pin("XN", Box(x_r2, gxu.y0 - cap, gxu.x1, kxnr.y1 + cap))

    # ---- input pins on the straps, widened to a Via1 landing
    f.d.pin("A", Box(x_a, a_strap.y0, x_a + via_short, x_join.y0 - m1b))
    f.d.pin("B", Box(x_b, kbn.y0 - cap, x_b + via_short, y_b + a))
    return f.d.cell
