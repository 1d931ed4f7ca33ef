"""Layout recipe of ubs_fa_2: ubs_fa_1's 14-transistor core (drawn by ubs_fa_1's draw_core) with a two-inverter
buffer on each output, SI -> SB -> S and CC -> CB -> CO, right of the core:

    core (ubs_fa_1)  ][ SB |SI| VDD |SB| S  ][ CB |CC| VDD |CB| CO      (PMOS; the NMOS alike with VSS)

In each buffer the first stage's output strap (SB, CB) crosses to the second stage's gate on a gap track under the
first stage's input pad (ubs_xor2c_1's gate track, the rail column between them leaves the gap free); S and CO pins
are the second stages' output straps.

Metal2: two wires, SI and CC, from the core to the buffers' input pads. Inside the core both nodes are walled in on
Metal1: H's track runs over the PMOS and HN's under the NMOS along the whole chain, every column of the chain between
them is a strap or H's rise, and the restoring column's VDD and VSS straps and H's and HN's wires close its right
end; so no Metal1 path leaves the core from SI or CC. SI's wire lands at the level of the buffers' input pads; CC's
runs M2.b above it and drops to its pad past the S buffer.

Width: 17 sites (8.16 um); 16 (7.68 um) cannot hold it: the core's Activ ends 4.85 um from the left edge, and each
buffer is two contacted gates on three contact columns (1.32 um of Activ) behind an Act.b break:
4.85 + 2 x (0.21 + 1.32) + 0.105 = 8.01 um > 7.68 um.
Device widths are read from the hand-written CDL beside this recipe; every coordinate below is derived from the
kit's rule table.
"""
from ubs import cells
from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, diff_contacts, finger, poly_contact, wire

NAME = "ubs_fa_2"
SITES = 17


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    fa1 = cells.load("ubs_fa_1").recipe()
    w = fa1.widths(cells.load(NAME).cdl)
    f = Frame(NAME, SITES)
    d, r = f.d, f.d.r
    a, cap, m1b = r["Cnt.a"], r["M1.c1"], r["M1.b"]
    L = r["Gat.a"]
    half = L / 2
    cc, cf, cd, ce = r["Cnt.c"], r["Cnt.f"], r["Cnt.d"], r["Cnt.e"]
    via = r["V1.a"]
    via_short, via_long = via + 2 * r["V1.c"], via + 2 * r["V1.c1"]   # Metal1 a Via1 lands on
    m2_w = via + 2 * r["M2.c"]                                         # a Metal2 wire over a Via1

    def fits(gap, rule):   # gap >= rule, to the drawing grid
        return gap >= rule - d.grid / 2

    assert fits(m2_w, r["Mn.a"])
    core = fa1.draw_core(f, 0, w, probes)

    # ---- each buffer: n | g1 | rail | g2 | out, the first stage's input pad over the n track
    y_n = core.n_bot + max(w["MNS2"], w["MNC2"]) + ce          # n track: the second stage's gate contact
    land_w = d.snap(max(via_long, r["M1.d"] / (a + 2 * cap)) + d.grid / 2)   # the input pad's Metal1 (M1.d)
    y_in0 = y_n + a + max(cap + m1b + cap, 2 * cd + r["Gat.b"])   # input contact over the n track's
    y_in = max(y_in0 + a / 2, core.s.y0 + via_long / 2)        # input pads' centre level: SI's wire lands there
    y_cc = y_in + m2_w + r["Mn.b"]                             # CC's wire, M2.b over SI's
    assert fits(core.s.y1 - (y_in + via_long / 2), 0) and fits(core.co.y0, 0)
    assert fits(y_cc - via_long / 2 - core.co.y0, 0) and fits(core.co.y1 - (y_cc + via_long / 2), 0)

    def buffer(x_n, p1, n1, p2, n2, out):
        """One buffer (devices p1, n1 then p2, n2) with its first stage's drain column at x_n and its output pin
        `out`; returns (the input's Via1, right Activ edge)."""
        g1 = x_n + a + cf + half
        x_r = g1 + half + cf
        g2 = x_r + a + cf + half
        x_o = g2 + half + cf
        cols = [x_n, x_r, x_o]
        p = fa1.chain(cols, [(g1, core.p_top - w[p1], core.p_top), (g2, core.p_top - w[p2], core.p_top)], r, a)
        n = fa1.chain(cols, [(g1, core.n_bot, core.n_bot + w[n1]), (g2, core.n_bot, core.n_bot + w[n2])], r, a)
        pa, na = [active(d, b) for b in p], [active(d, b) for b in n]
        finger(d, g1, [na[0], pa[0]])
        finger(d, g2, [na[1], pa[1]])

        def con(rects, x, align):
            return diff_contacts(d, x, max(b.y0 for b in rects) + cc, min(b.y1 for b in rects) - cc, align=align)
        kn, kp = con(n[:1], x_n, "bottom"), con(p[:1], x_n, "top")       # first stage's drains (mid)
        wire(d, Box(x_n, kn.y0 - cap, x_n + a, kp.y1 + cap))
        kv, ks = con(p, x_r, "top"), con(n, x_r, "bottom")               # the rails
        wire(d, Box(x_r, kv.y0 - cap, x_r + a, f.height))
        wire(d, Box(x_r, 0, x_r + a, ks.y1 + cap))
        kon, kop = con(n[1:], x_o, "bottom"), con(p[1:], x_o, "top")     # second stage's drains (out)
        wire(d, Box(x_o, kon.y0 - cap, x_o + a, kop.y1 + cap))
        f.d.pin(out, Box(x_o, kon.y0 - cap, x_o + via_short, kop.y1 + cap))
        # mid -> second stage's gate, on the n track (its contact left of the out strap, as ubs_xor2c_1's)
        k2, pad2 = poly_contact(d, x_o - m1b - a, y_n)
        wire(d, Box(k2.x0, k2.y0 - cap, k2.x1, k2.y1 + cap))
        wire(d, Box(x_n, y_n, k2.x1, y_n + a))
        assert fits(pad2.x1, g2 - half) and fits(pad2.x0 - (g1 + half), r["Gat.b"])
        assert fits(y_n - max(b.y1 for b in n), ce) and fits(min(b.y0 for b in p) - (y_n + a), ce)
        assert fits(y_n - (ks.y1 + cap), m1b)
        # the input: the first stage's gate contact right of the mid strap, its Metal1 a Via1 landing
        k1, pad1 = poly_contact(d, x_n + a + m1b, y_in - a / 2)
        land = wire(d, Box(k1.x0, k1.y0 - cap, k1.x0 + land_w, k1.y1 + cap))
        assert fits(pad1.x0, g1 - half) and fits(g2 - half - pad1.x1, r["Gat.b"])
        assert fits(pad1.y0 - pad2.y1, r["Gat.b"])
        assert fits(land.y0 - (k2.y1 + cap), m1b) and fits(kv.y0 - cap - land.y1, m1b)
        assert fits(min(b.y0 for b in pa[:1]) - k1.y1, ce)
        v = d.box("Via1", Box(land.cx - via / 2, y_in - via / 2, land.cx + via / 2, y_in + via / 2))
        return v, max(pa[1].x1, na[1].x1)

    # ---- the two buffers right of the core, each behind a diffusion break
    x_s = core.act_x1 + r["Act.b"] + cc
    v_s, end_s = buffer(x_s, "MPS1", "MNS1", "MPS2", "MNS2", "S")
    v_c, end_c = buffer(end_s + r["Act.b"] + cc, "MPC1", "MNC1", "MPC2", "MNC2", "CO")
    assert fits(x_s + a + cf - core.poly_x1, r["Gat.b"]), "buffer gate clear of the core's last pad"
    assert fits(f.width - end_c, r["Act.b"] / 2), "cell does not fit its sites"

    # ---- Metal2: SI straight at the pads' level, CC over it and down to its pad
    def landing(x0, x1, y):   # Via1 on a Metal1 landing of the core's node
        wire(d, Box(x0, y - via_long / 2, x1, y + via_long / 2))
        cx = (x0 + x1) / 2
        return d.box("Via1", Box(cx - via / 2, y - via / 2, cx + via / 2, y + via / 2))
    c2 = r["M2.c1"]
    v_si = landing(core.s.x0, core.s.x1, y_in)
    d.box("Metal2", Box(v_si.x0 - c2, v_si.y0 - r["M2.c"], v_s.x1 + c2, v_s.y1 + r["M2.c"]))
    v_cc = landing(core.co.x0, core.co.x1, y_cc)
    d.box("Metal2", Box(v_cc.x0 - c2, v_cc.y0 - r["M2.c"], v_c.x1 + r["M2.c"], v_cc.y1 + r["M2.c"]))
    d.box("Metal2", Box(v_c.x0 - r["M2.c"], v_c.y0 - c2, v_c.x1 + r["M2.c"], v_cc.y1 + r["M2.c"]))

    fa1.wells(f, core, Box(core.p_active.x0, core.p_active.y0, end_c, core.p_active.y1))
    return f.d.cell
