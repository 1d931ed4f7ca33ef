"""Layout recipe of ubs_fa_1, the 14-transistor full adder: H = A^B, HN = !(A^B) from ubs_xor2c_1's 6-transistor
block, S = H^CI and CO = H ? CI : A on pass devices. draw_core() draws the 14 devices into a Frame at an x offset;
ubs_fa_2 draws the same core and adds its buffers.

One diffusion chain carries twelve devices (the XOR passes, then the carry and sum gates), a break, then the
restoring column as in ubs_xor2c_1 (a|g|b: gate g between diffusions a and b; ][ a diffusion break):

    column   x0  c0  x1  c1  x2  c2  x3  c3  x4  c4  x5  c5  x6     c6
    gate         A       B       H       HN      H       CI          H (MPR) / HN (MNR)
    PMOS     B  |  | H  |  | A  |  | CO |  | CI |  | S  |  | H  ][ VDD |  | HN
    NMOS     B  |  | HN |  | A  |  | CO |  | CI |  | S  |  | HN ][ H   |  | VSS
    gate         A       B       HN      H       HN      CI

H leaves the PMOS drains along a Metal1 track over the PMOS strip, HN the NMOS drains along a track under the NMOS
strip (the other nodes' contacts keep clear of both); H drops through the break to the restoring column as in
ubs_xor2c_1. The H-gated PMOS (c2, c4, c6) join a GatPoly run above the PMOS strip, contacted once (the MPR gate's pad
under the PMOS, fed by the drop); the PMOS under it that do not join it (c3, c5) sit lower. The HN gates in the chain
(NMOS c2 and c4, PMOS c3) join a GatPoly bar in the N-P gap, contacted once under the NMOS c2 (raised for its pad).
Under the bar the NMOS c3 gate (H) has its pad; its Metal1 rises between the CO and CI contacts (the one column
pitch widened for it) to the H track. The CI gate's pad sits right of S's contacts and its Metal1 leaves left to
CI's strap through S's column; S goes round it (down its strap, right, down past the pad, back under it). A and B
cross in the gap on two tracks as in ubs_xor2c_1. Metal1 only; pins A, B, CI on their straps, CO on its strap, S on
its column above the CI pad.

Width: 11 sites (5.28 um); 10 (4.80 um) cannot hold it. Along the strips: Act.b/2 at both edges, the twelve-device
chain (six contacted gates over seven contact columns, 3.36 um, and 0.17 um more where H rises between the CO and CI
contacts: M1.b + M1.a + M1.b in place of a gate and its two Cnt.f), Act.b, and a contacted restoring gate (0.81 um):
0.105 + 3.53 + 0.21 + 0.81 + 0.105 = 4.76 um before wiring; S's way round the CI contact and H's drop (an M1.a and
an M1.b each) then widen the break to 0.40 um: 4.95 um > 4.80 um.
Device widths are read from the hand-written CDL; every coordinate below is derived from the kit's rule table.
"""
import re
from pathlib import Path
from types import SimpleNamespace

from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, contact, diff_contacts, finger, poly_contact, wire

NAME = "ubs_fa_1"
SITES = 11


def widths(cdl=None):
    """Device name -> W (um), from a CDL (by default the one beside this recipe)."""
    text = Path(cdl or Path(__file__).with_name(f"{NAME}.cdl")).read_text()
    return {m.group(1).upper(): float(m.group(2))
            for m in re.finditer(r"^(M\w+)\s.*?\bw=([\d.]+)u", text, re.M | re.I)}


def chain(cols, gates, r, a):
    """Activ of a strip of devices in a row: device i spans contact columns cols[i] and cols[i + 1] (x0 of each),
    Cnt.c beyond them, at its own height (gates[i] = (gate centre, y0, y1)). Where a device stands out of its
    neighbour's height it stops Gat.d short of that neighbour's gate, so no gate's end cap meets foreign Activ."""
    half, cc, gd = r["Gat.a"] / 2, r["Cnt.c"], r["Gat.d"]
    out = []
    for i, (g, y0, y1) in enumerate(gates):
        x0, x1 = cols[i] - cc, cols[i + 1] + a + cc
        if i > 0 and (y0 < gates[i - 1][1] or y1 > gates[i - 1][2]):
            x0 = max(x0, gates[i - 1][0] + half + gd)
        if i + 1 < len(gates) and (y0 < gates[i + 1][1] or y1 > gates[i + 1][2]):
            x1 = min(x1, gates[i + 1][0] - half - gd)
        out.append(Box(x0, y0, x1, y1))
    return out


def draw_core(f, x_off, w, probes):
    """The 14 devices and their wiring into Frame f, the chain's left Activ edge Act.b/2 right of x_off.
    Pins A, B, CI are drawn; S and CO are returned as Metal1 boxes (a pin, or a Via1 landing in ubs_fa_2).
    Returns a namespace: s, co (those boxes), act_x1 and poly_x1 (right edges of its last Activ and GatPoly), x1
    (the core's right edge: Act.b/2 past that Activ, Gat.b/2 past that GatPoly), p_active (union of the PMOS
    Activ), n_top (highest NMOS Activ), n_bot and p_top (where the NMOS sit and the PMOS hang)."""
    d, r = f.d, f.d.r
    a, cap, m1b, m1a = r["Cnt.a"], r["M1.c1"], r["M1.b"], r["M1.a"]
    L = r["Gat.a"]
    half = L / 2
    cc, cf, cd, ce = r["Cnt.c"], r["Cnt.f"], r["Cnt.d"], r["Cnt.e"]
    gb, gc, gd = r["Gat.b"], r["Gat.c"], r["Gat.d"]

    def fits(gap, rule):   # gap >= rule, to the drawing grid
        return gap >= rule - d.grid / 2
    assert w["MPA"] == w["MPB"] and w["MNA"] == w["MNB"], "the XOR passes assume equal widths"

    # ---- vertical plan
    tie_psd_top = f.p_tie.y1 + max(r["pSD.c1"], a / 2 + r["Cnt.g2"] - f.p_tie.h / 2)   # substrate tie's pSD
    n_bot = max(tie_psd_top + r["pSD.j"], f.p_tie.y1 + r["Act.b"])   # NMOS gates clear of the tie's pSD
    p_top = f.n_tie.y0 - r["pSD.d1"] - max(r["pSD.c"], r["pSD.i"])   # PMOS pSD stops short of the n-tie
    run = Box(0, f.n_tie.y0 - gd - L, 0, f.n_tie.y0 - gd)            # H's GatPoly run over the PMOS (y only)
    p_top_low = run.y0 - gb - gc                                     # PMOS under the run that do not join it
    low = f.vss_top + r["M1.e"]                  # HN track: clear of the wide VSS rail it runs along
    high = f.vdd_bottom - r["M1.e"] - a          # H track: clear of the VDD rail
    bump = f.vss_top + m1b                       # the bar's pad contact: a short bump under the HN track
    n_bot_pad = bump + a + ce                    # MNK raised over that pad
    assert fits(n_bot_pad - (bump + a + cd), gd)

    def ntop(n, y0=None):
        return (n_bot if y0 is None else y0) + w[n]

    # ---- horizontal plan
    end = cf + a + cc                                        # gate edge to Activ end
    margin = r["Act.b"] / 2                                  # Activ to cell edge, for any abutment

    def gate_after(x):   # gate centre right of the contact column at x
        return x + a + cf + half

    def right_of(g):     # contact column x0 right of the gate at g
        return g + half + cf

    c0 = x_off + margin + end + half
    x0 = c0 - half - cf - a                                  # B
    x1 = right_of(c0)                                        # H / HN (XOR drains)
    c1 = gate_after(x1)
    x2 = right_of(c1)                                        # A
    c2 = gate_after(x2)                                      # H (PMOS) / HN (NMOS)
    x3 = right_of(c2)                                        # CO
    rise = x3 + a + m1b                                      # H rises here from the NMOS c3 gate's pad
    c3 = rise + a / 2                                        # HN (PMOS) / H (NMOS)
    x4 = rise + a + m1b                                      # CI
    assert fits(c3 - half - (x3 + a), cf) and fits(x4 - (c3 + half), cf)
    c4 = gate_after(x4)                                      # H (PMOS) / HN (NMOS)
    x5 = right_of(c4)                                        # S
    c5 = gate_after(x5)                                      # CI
    x6 = right_of(c5)                                        # H / HN
    ci_x0 = c4 + half + gb + cd                              # CI gate's contact, its pad clear of the c4 gate
    assert fits(ci_x0 + a + cd - (c5 - half), 0), "CI pad reaches its gate"
    s_x0 = ci_x0 + a + cap + m1b                             # S's way round the CI contact
    drop_x0 = s_x0 + m1a + m1b                               # H's drop through the break
    x_r1 = drop_x0 + m1a + m1b                               # restoring column: VDD (PMOS), H (NMOS)
    c6 = gate_after(x_r1)
    x_r2 = right_of(c6)                                      # HN (PMOS), VSS (NMOS)
    assert fits((x_r1 - cc) - (x6 + a + cc), r["Act.b"]), "diffusion break too narrow"

    # ---- gap levels (bottom up)
    pb_x0 = max(c2 - a / 2, c1 + half + r["Act.c"] + ce)   # the bar's contact under MNK; MNB's source keeps Act.c
    pad_b = Box(pb_x0, bump, pb_x0 + a, bump + a)
    assert fits(c3 - half - (pad_b.x1 + ce), r["Act.c"]) and fits(c2 + half + cd - pad_b.x0, 0)
    y_h = ntop("MNC") + ce                                   # MNC's gate contact (H)
    bar_y0 = y_h + a + cd + gb                               # the HN bar over it
    bar = Box(c2 - half, bar_y0, c4 + half, bar_y0 + L)
    assert fits(bar.y0 - ntop("MNK", n_bot_pad), gd)

    # ---- Activ: twelve devices in the chain, then the restoring column
    pgates = [(c0, p_top - w["MPA"], p_top), (c1, p_top - w["MPB"], p_top), (c2, p_top - w["MPK"], p_top),
              (c3, p_top_low - w["MPC"], p_top_low), (c4, p_top - w["MPS"], p_top),
              (c5, p_top_low - w["MPH"], p_top_low)]
    ngates = [(c0, n_bot, ntop("MNA")), (c1, n_bot, ntop("MNB")), (c2, n_bot_pad, ntop("MNK", n_bot_pad)),
              (c3, n_bot, ntop("MNC")), (c4, n_bot, ntop("MNS")), (c5, n_bot, ntop("MNH"))]
    cols = [x0, x1, x2, x3, x4, x5, x6]
    p_rects = chain(cols, pgates, r, a)
    n_rects = chain(cols, ngates, r, a)
    # the NMOS beside MNK keep Cnt.e from its pad's contact; MNK keeps it from the B gate's and MNC gate's contacts
    n_rects[1] = Box(n_rects[1].x0, n_rects[1].y0, min(n_rects[1].x1, pad_b.x0 - ce), n_rects[1].y1)
    n_rects[3] = Box(max(n_rects[3].x0, pad_b.x1 + ce), n_rects[3].y0, n_rects[3].x1, n_rects[3].y1)
    gb_x0 = x2 - m1b - a                                     # the B gate's contact (ubs_xor2c_1's place)
    n_rects[2] = Box(max(n_rects[2].x0, gb_x0 + a + ce), n_rects[2].y0, min(n_rects[2].x1, rise - ce), n_rects[2].y1)
    assert fits(n_rects[1].x1 - n_rects[2].x0, 0) and fits(n_rects[2].x1 - n_rects[3].x0, 0), "strip broken"
    p_acts = [active(d, b) for b in p_rects]
    n_acts = [active(d, b) for b in n_rects]
    r_bot = max(low + a + ce, low + a + cd + gd)             # MNR over the HN track's pad, as in ubs_xor2c_1
    mnr = active(d, Box(c6 - half - end, r_bot, c6 + half + end, r_bot + w["MNR"]))
    mpr = active(d, Box(c6 - half - end, p_top - w["MPR"], c6 + half + end, p_top))
    p_union = mpr
    for b in p_acts:
        p_union = p_union.union(b)
    n_top = max([b.y1 for b in n_acts] + [mnr.y1])

    def ncon(i, x, align, lo=None, hi=None):   # contacts of column x inside the NMOS of devices i and i + 1
        y0 = max(n_rects[j].y0 for j in (i, i + 1) if 0 <= j < len(n_rects)) + cc
        y1 = min(n_rects[j].y1 for j in (i, i + 1) if 0 <= j < len(n_rects)) - cc
        return diff_contacts(d, x, max(y0, lo or y0), min(y1, hi or y1), align=align)

    def pcon(i, x, align, lo=None, hi=None):
        y0 = max(p_rects[j].y0 for j in (i, i + 1) if 0 <= j < len(p_rects)) + cc
        y1 = min(p_rects[j].y1 for j in (i, i + 1) if 0 <= j < len(p_rects)) - cc
        return diff_contacts(d, x, max(y0, lo or y0), min(y1, hi or y1), align=align)

    n_clear = low + a + m1b + cap        # lowest contact of a strap that must keep off the HN track
    p_clear = high - m1b - cap           # highest contact top of a strap under the H track

    # ---- the H and HN tracks and the XOR drains
    kx1p = pcon(0, x1, "top")
    kx1n = ncon(0, x1, "bottom")
    wire(d, Box(x1, kx1p.y0 - cap, x1 + a, high + a))
    wire(d, Box(x1, low, x1 + a, kx1n.y1 + cap))

    # ---- gates A and B, and their crossing tracks (ubs_xor2c_1's plan)
    finger(d, c0, [n_acts[0], p_acts[0]])
    finger(d, c1, [n_acts[1], p_acts[1]])
    kbn, kbp = ncon(-1, x0, "bottom"), pcon(-1, x0, "bottom")
    wire(d, Box(x0, kbn.y0 - cap, x0 + a, kbp.y1 + cap))
    kan = contact(d, x2, ntop("MNB") - cc - a)              # node A: one contact each side, as in ubs_xor2c_1
    kap = contact(d, x2, p_acts[1].y0 + cc)
    assert fits(kan.y0 - cap - (low + a), m1b) and fits(p_clear - kap.y1, 0)
    a_strap = wire(d, Box(x2, kan.y0 - cap, x2 + a, kap.y1 + cap))
    y_b = max(ntop("MNB") + ce, kx1n.y1 + cap + m1b + cap)
    y_a = y_b + max(a + 2 * cd + gb, a + cap + m1b)
    assert fits(p_acts[0].y0 - y_a - a, ce) and fits(kx1p.y0 - cap - (y_a + a + cap), m1b)
    kgb, pgb = poly_contact(d, gb_x0, y_b)                   # clear of A's strap
    kga, pga = poly_contact(d, x0 + a + m1b, y_a)            # clear of B's strap
    assert fits(pgb.x1, c1 + half) and fits(c0 - half, pga.x0)
    for g in (kga, kgb):
        wire(d, Box(g.x0, g.y0 - cap, g.x1, g.y1 + cap))
    wire(d, Box(x0, y_b, kgb.x1, y_b + a))
    wire(d, Box(kga.x0, y_a, x2 + a, y_a + a))

    # ---- the HN bar: NMOS c2 (from its pad under MNK), PMOS c3, NMOS c4
    kbar = contact(d, pad_b.x0, pad_b.y0)
    d.box("GatPoly", pad_b.grow(cd))
    wire(d, Box(kbar.x0 - cap, kbar.y0, kbar.x1 + cap, low + a))   # onto the HN track
    d.box("GatPoly", Box(c2 - half, pad_b.y0 - cd, c2 + half, bar.y1))
    d.box("GatPoly", bar)
    d.box("GatPoly", Box(c3 - half, bar.y0, c3 + half, p_top_low + gc))
    d.box("GatPoly", Box(c4 - half, n_bot - gc, c4 + half, bar.y1))
    assert fits(p_acts[2].y0 - gc - bar.y1, gb) and fits(p_acts[4].y0 - gc - bar.y1, gb)
    assert fits(p_acts[3].y0 - bar.y1, gd)

    # ---- H: the NMOS c3 gate's pad under the bar, its rise to the H track
    kh, pad_h = poly_contact(d, rise, y_h)
    d.box("GatPoly", Box(c3 - half, n_bot - gc, c3 + half, pad_h.y1))
    assert fits(bar.y0 - pad_h.y1, gb) and fits(pad_h.y0 - ntop("MNC"), gd)
    wire(d, Box(rise, kh.y0 - cap, rise + a, high + a))

    # ---- H's GatPoly run over the PMOS: c2, c4 and the restoring PMOS (c6) join it
    d.box("GatPoly", Box(c2 - half, run.y0, c6 + half, run.y1))
    for g, act in ((c2, p_acts[2]), (c4, p_acts[4])):
        d.box("GatPoly", Box(g - half, act.y0 - gc, g + half, run.y1))
    assert fits(run.y0 - (p_top_low + gc), gb) and fits(run.y0 - p_top, gd)

    # ---- CO and CI straps; the CI gate (c5) and its contact right of S's column
    kcon, kcop = ncon(2, x3, "top", lo=n_clear), pcon(2, x3, "bottom", hi=p_clear)
    co_strap = wire(d, Box(x3, kcon.y0 - cap, x3 + a, kcop.y1 + cap))
    kcin, kcip = ncon(3, x4, "top", lo=n_clear), pcon(3, x4, "bottom", hi=p_clear)
    ci_strap = wire(d, Box(x4, kcin.y0 - cap, x4 + a, kcip.y1 + cap))
    finger(d, c5, [n_acts[5], p_acts[5]])
    ksn = ncon(4, x5, "top", lo=n_clear)                      # S's contact, under the CI track
    y_ci = max(ntop("MNH") + ce, ksn.y1 + m1b)
    kci, pad_ci = poly_contact(d, ci_x0, y_ci)
    assert fits(p_acts[5].y0 - (y_ci + a), ce) and fits(pad_ci.y0 - ntop("MNS"), gd)
    ci_track = wire(d, Box(x4, y_ci, kci.x1 + cap, y_ci + a))

    # ---- S: down its strap, right over the CI contact, down past it, back under it to its NMOS contact
    ksp = pcon(4, x5, "bottom", hi=p_clear)
    s_top = Box(x5, y_ci + a + m1b, s_x0 + m1a, y_ci + 2 * a + m1b)
    wire(d, Box(x5, s_top.y0, x5 + a, ksp.y1 + cap))
    wire(d, s_top)
    wire(d, Box(s_x0, ksn.y0, s_x0 + m1a, s_top.y1))
    wire(d, Box(x5 - cap, ksn.y0, s_x0 + m1a, ksn.y1))

    # ---- x6: H (PMOS) up to the H track, HN (NMOS) down to the HN track
    k6p = pcon(5, x6, "top", lo=s_top.y1 + m1b + cap)
    k6n = ncon(5, x6, "bottom", hi=ksn.y0 - m1b - cap)
    wire(d, Box(x6, k6p.y0 - cap, x6 + a, high + a))
    wire(d, Box(x6, low, x6 + a, k6n.y1 + cap))

    # ---- restoring column, as ubs_xor2c_1's: MPR (VDD | gate H | HN), MNR (H | gate HN | VSS)
    def rcon(x, act, align):
        return diff_contacts(d, x, act.y0 + cc, act.y1 - cc, align=align)
    kvdd = rcon(x_r1, mpr, "top")
    wire(d, Box(x_r1, kvdd.y0 - cap, x_r1 + a, f.height))
    kxr = rcon(x_r1, mnr, "top")                              # MNR drain H
    kvss = rcon(x_r2, mnr, "bottom")                          # MNR source VSS
    wire(d, Box(x_r2, 0, x_r2 + a, kvss.y1 + cap))
    kxnr = rcon(x_r2, mpr, "bottom")                          # MPR drain HN
    gx_x0 = x_r2 - m1b - cap - a
    gx, pad_x = poly_contact(d, gx_x0, min(mpr.y0 - ce, kvdd.y0 - cap - m1b) - a)   # MPR gate: the H run's contact
    probes["h_contact"] = gx                                  # the only contact of MPK, MPS and MPR gates to H
    assert pad_x.x1 > c6 - half
    finger(d, c6, [mpr], above=run.y1 - (mpr.y1 + gc))
    x_join = wire(d, Box(drop_x0, gx.y0, gx.x1 + cap, gx.y1))             # drop -> gate pad
    wire(d, Box(drop_x0, x_join.y0, drop_x0 + m1a, high + a))              # the drop through the break
    wire(d, Box(x1, high, drop_x0 + m1a, high + a))                        # the H track
    wire(d, Box(x_r1, kxr.y0 - cap, x_r1 + a, x_join.y1))                  # down to MNR's drain
    assert fits(x_join.y0 - s_top.y1, m1b) or fits(drop_x0 - (s_x0 + m1a), m1b)
    # HN: MNR's gate, contacted under the device (the HN track) and above it (the strap to MPR's drain)
    gxl, pad_l = poly_contact(d, gx_x0, low)
    wire(d, Box(x1, low, gxl.x1 + cap, low + a))                           # the HN track
    gxu, pad_u = poly_contact(d, pad_x.x1 + gb + cd, mnr.y1 + ce)
    assert fits(pad_u.y0 - mnr.y1, gd)
    gate = finger(d, c6, [mnr])
    d.box("GatPoly", Box(c6 - half, pad_u.y0, pad_u.cx, pad_u.y0 + L))
    assert fits(pad_l.y1, gate.y0)
    wire(d, Box(x_r2, gxu.y0 - cap, gxu.x1, kxnr.y1 + cap))

    # ---- input pins on their straps, widened to a Via1 landing (V1.a + 2 V1.c)
    via_short = r["V1.a"] + 2 * r["V1.c"]
    f.d.pin("A", Box(x2, a_strap.y0, x2 + via_short, a_strap.y1))
    f.d.pin("B", Box(x0, kbn.y0 - cap, x0 + via_short, y_b + a))
    f.d.pin("CI", Box(x4, ci_track.y0, x4 + via_short, ci_strap.y1))
    cut = Box(x3 - cap, kcon.y1 + cap, x3 + a + cap, kcon.y1 + cap + m1b)   # CO's strap over its NMOS contact
    probes["carry_cut"] = cut
    co = Box(x3 + a - via_short, cut.y1, x3 + a, co_strap.y1)
    s = Box(x5, s_top.y0, x5 + via_short, ksp.y0 - cap)
    return SimpleNamespace(s=s, co=co, act_x1=mnr.x1, poly_x1=pad_u.x1, x1=max(mnr.x1 + margin, pad_u.x1 + gb / 2),
                           p_active=p_union, n_top=n_top, n_bot=n_bot, p_top=p_top)


def wells(f, core, p_active):
    """NWell and pSD over the PMOS, their lower edge as low as the NMOS allow (the lowered PMOS sit close)."""
    r = f.d.r
    y = f.d.snap(core.n_top + max(r["pSD.j"], r["NW.d"]))
    assert y <= p_active.y0 - max(r["pSD.i"], r["NW.c"]) + f.d.grid / 2, "N-P gap too short for the well edge"
    f.pmos_wells(p_active, psd_bottom=y, nwell_bottom=y)


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    f = Frame(NAME, SITES)
    core = draw_core(f, 0, widths(), probes)
    assert core.x1 <= f.width + f.d.grid / 2, "cell does not fit its sites"
    f.d.pin("S", core.s)
    f.d.pin("CO", core.co)
    wells(f, core, core.p_active)
    return f.d.cell
