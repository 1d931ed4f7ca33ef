"""Layout recipe of ubs_mberec_1, the glitch-free MBE recoder: two 6T XOR/XNOR blocks (ubs_xor2c_1's topology),
three two-stage skewed buffers and the two-inverter NEG path; 28 transistors, an ng=2 device drawn as two fingers.

The two blocks' pass devices share one strip around the middle strap Y2I; the left half (block B, ZP, NEG) is the
mirror image of the right half (block A, X2P, X1), both drawn by one routine outwards from the middle strap
(a|g|b: gate g between diffusions a and b; ][ a diffusion break; .. diffusion without a gate):

           pass strip             restoring        first stage     second stage            tail
    right P  Y2I|Y2IM1|xa|Y2I|Y2IM1  VDD|xa|xna    ][ VDD|xna|x2b ][ VDD|x2b|X2P|x2b|VDD |xa|x1b ][ VDD|x1b|X1|x1b|VDD
    right N  Y2I|Y2IM1|xna|Y2I|Y2IM1 xa|xna|VSS    .. VSS|xna|x2b ][ VSS|x2b|X2P|x2b|VSS |xa|x1b ][ VSS|x1b|X1|x1b|VSS
    left P   Y2I|Y2I1|xb|Y2I|Y2I1    VDD|xb|xnb    ][ VDD|xnb|zb  ][ VDD|zb|ZP|zb|VDD    |na|NEG|na|VDD|Y2I1|na
    left N   Y2I|Y2I1|xnb|Y2I|Y2I1   xb|xnb|VSS    .. VSS|xnb|zb  ][ VSS|zb|ZP ][        VSS|na|NEG|na|VSS|Y2I1|na
    (x's drop runs in the break between the pass strip and the restoring column)

Restoring columns are split as in ubs_xor2c_1: PMOS gate x, NMOS gate xn. x leaves the pass drains along the top of
the PMOS strip and drops through the break, contacting a GatPoly run above the PMOS (the right half's run goes on
over the X2P stage to X1's first stage) and meeting the restoring NMOS drain on the lower gap track; xn leaves along
the bottom of the NMOS strip to a contact on a GatPoly run below the NMOS (the restoring NMOS gate and the first
stage's), and the restoring PMOS drain reaches xn through the NMOS gate's pad in the gap. First-stage outputs reach
their second stage on the lower gap track; second-stage fingers join on a GatPoly run below the NMOS (ZP's single
NMOS finger: above the PMOS). The pass strip's gap holds ubs_xor2c_1's two crossing tracks on each side (lower: the
outer input to its inner gate; upper: Y2I's outer gates through the middle strap). One Metal2 wire (two Via1) carries
Y2I1 from the left outer strap to the NEG first stage's gate. NWell and pSD keep the kit cells' edge height and dip
locally under the X2P fingers (held low under xa's run). Narrow devices (under a contact's Activ) keep Gat.d from
their neighbours' Activ.

Width: 29 sites (13.92 um): 18 gate columns and 8 diffusion breaks in one row leave 0.02 um of it; 28 sites cannot hold
the plan. Device widths are read from the hand-written CDL; every coordinate below is derived from the kit's rules.
"""
import re
from math import hypot
from pathlib import Path

from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, contact, diff_contacts, poly_contact, wire

NAME = "ubs_mberec_1"
SITES = 29


def fingers():
    """Device name -> (W of one finger (um), fingers), from the CDL beside this recipe (w is the total over ng)."""
    text = Path(__file__).with_name(f"{NAME}.cdl").read_text()
    return {m.group(1).upper(): (float(m.group(2)) / int(m.group(3)), int(m.group(3)))
            for m in re.finditer(r"^(M\w+)\s.*?\bw=([\d.]+)u.*?\bng=(\d+)", text, re.M | re.I)}


class Half:
    """The CellDraw seen from one half: u = x - x0 on the right half, u = x0 - x on the (mirrored) left half."""

    def __init__(self, d, x0, sign):
        self.d, self.x0, self.sign = d, x0, sign
        self.r, self.grid, self.layers = d.r, d.grid, d.layers

    def snap(self, v):
        return self.d.snap(v)

    def glob(self, b):
        if self.sign > 0:
            return Box(self.x0 + b.x0, b.y0, self.x0 + b.x1, b.y1)
        return Box(self.x0 - b.x1, b.y0, self.x0 - b.x0, b.y1)

    def local(self, b):
        if self.sign > 0:
            return Box(b.x0 - self.x0, b.y0, b.x1 - self.x0, b.y1)
        return Box(self.x0 - b.x1, b.y0, self.x0 - b.x0, b.y1)

    def box(self, layer, b):
        return self.local(self.d.box(layer, self.glob(b)))

    def pin(self, net, b):
        self.d.pin(net, self.glob(b))


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    f = Frame(NAME, SITES)
    d, r = f.d, f.d.r
    a, cap, m1b = r["Cnt.a"], r["M1.c1"], r["M1.b"]
    L = r["Gat.a"]
    half = L / 2
    cf, cc, cd, ce = r["Cnt.f"], r["Cnt.c"], r["Cnt.d"], r["Cnt.e"]
    gb, gc, gd = r["Gat.b"], r["Gat.c"], r["Gat.d"]
    via = r["V1.a"]
    via_short, via_long = via + 2 * r["V1.c"], via + 2 * r["V1.c1"]   # Metal1 a Via1 lands on
    w = {k: v for k, (v, _) in fingers().items()}
    ng = {k: n for k, (_, n) in fingers().items()}

    def fits(gap, rule):   # gap >= rule, to the drawing grid
        return gap >= rule - d.grid / 2

    step = cf - cc                    # a channel's Activ ends this far past the gate edge (narrow devices' dogbones)
    assert fits(L + 2 * step, r["Act.b"]), "dogbone notch under Act.b"
    col_h = a + 2 * cc                # shortest Activ a contact fits in

    narrow_off = max(cf, gd + cc)     # contact to a narrow gate: its column's Activ keeps Gat.d from the gate

    def gate_after(x, narrow=False):     # gate centre right of the contact column at x
        return x + a + (narrow_off if narrow else cf) + half

    def col_after(g, narrow=False):      # contact column x0 right of the gate at g
        return g + half + (narrow_off if narrow else cf)

    def is_narrow(*names):
        return min(w[n] for n in names) < col_h

    # ---- vertical plan
    tie_psd_top = f.p_tie.y1 + max(r["pSD.c1"], a / 2 + r["Cnt.g2"] - f.p_tie.h / 2)
    n_bot = max(tie_psd_top + r["pSD.j"], f.p_tie.y1 + r["Act.b"])         # every NMOS sits on n_bot
    p_top = f.n_tie.y0 - r["pSD.d1"] - max(r["pSD.c"], r["pSD.i"])          # highest PMOS top
    run_top = Box(0, f.n_tie.y0 - gd - L, 0, f.n_tie.y0 - gd)               # GatPoly run above the PMOS (y only)
    run_bot = Box(0, f.p_tie.y1 + gd, 0, f.p_tie.y1 + gd + L)               # ... and below the NMOS
    p_top_low = run_top.y0 - gb - gc          # PMOS under the upper run whose gates stay off it
    n_top_max = n_bot + max(v for k, v in w.items() if k.startswith("MN"))
    y_lo = n_top_max + ce                     # lower gap track (gate contacts clear of every NMOS)
    y_hi = y_lo + a + 2 * cd + gb             # upper gap track: its pads clear of the lower ones
    low = f.vss_top + r["M1.e"]               # xn track along the NMOS bottom, clear of the wide VSS rail
    p_bot_r = y_lo + a + cd + gb + gc         # restoring PMOS: its gate end clear of the NMOS gate's gap pad
    p_top_r = p_bot_r + w["MPRA"]
    assert ng["MPRA"] == ng["MPRB"] == ng["MNRA"] == ng["MNRB"] == 1, "one restoring finger each"
    assert w["MPRA"] == w["MPRB"] and w["MNRA"] == w["MNRB"], "both halves assume equal restoring widths"
    assert fits(p_top_low - p_top_r, 0), "restoring strip under the upper run"

    # ---- horizontal plan, one half, u outwards from the outer strap's contact column
    g_out = -(half + cf)                      # outer pass gate (Y2I)
    x_mid = g_out - half - cf - a             # pass drains (x over xn)
    g_in = x_mid - cf - half                  # inner pass gate (the half's own input)
    x_M = g_in - half - cf - a                # middle strap (Y2I), shared by both halves
    pass_end = a + cc
    pad_x0 = pass_end + gd                    # break pads clear of the pass strip
    u_d = pad_x0 + cd                         # x's drop and both break contacts
    pad_x1 = u_d + a + cd
    assert fits(u_d - a, m1b)
    # restoring column: clear of the break pad and the drop; its NMOS contacts sit high, over the xn contact's cap
    x_L = max(pad_x1 + gd + cc, u_d + a + m1b)
    c1 = gate_after(x_L)                      # restoring gates: x over PMOS, xn over NMOS
    x_m = col_after(c1)
    brk = 2 * cc + r["Act.b"]                 # contact column to contact column across a diffusion break, past a
    x_V2 = x_m + a + brk                      # PMOS break; the NMOS runs on (VSS)
    n3 = is_narrow("MPX2A", "MNX2A", "MPZPA", "MNZPA")
    c3 = gate_after(x_V2, n3)                 # first buffer stage, gate xn
    x_o1 = col_after(c3, n3)
    x_V = x_o1 + a + brk
    f1 = gate_after(x_V)                      # second stage, two fingers
    x_out = col_after(f1)
    f2 = gate_after(x_out)
    x_V3 = col_after(f2)
    n1a = is_narrow("MPX1A", "MNX1A")
    tail_r = gate_after(x_V3, n1a)            # right: X1's first stage
    tail_l = gate_after(x_V3)                 # left: NEG's second stage, inner finger
    edge_margin = a + cc + r["Act.b"] / 2
    # right half: X1 first stage, break, X1 second stage
    x_1b = col_after(tail_r, n1a)
    x_V4 = x_1b + a + brk
    g1 = gate_after(x_V4)
    x_X1 = col_after(g1)
    g2 = gate_after(x_X1)
    x_V5 = col_after(g2)
    edge_r = x_V5 + edge_margin
    # left half: NEG second stage (tail, gN1), NEG first stage n1
    x_NEG = col_after(tail_l)
    gN1 = gate_after(x_NEG)
    x_V6 = col_after(gN1)
    n1 = gate_after(x_V6)
    x_na = col_after(n1)
    edge_l = x_na + edge_margin
    lo_xM = edge_l - x_M - a                  # x of the middle strap, centred in the slack
    hi_xM = f.width - edge_r + x_M
    assert fits(hi_xM - lo_xM, 0), f"cell does not fit {SITES} sites"
    xM = d.snap((lo_xM + hi_xM) / 2)
    right = Half(d, xM - x_M, +1)
    left = Half(d, xM + x_M + a, -1)

    # ---- per-strip widths and tops
    p_top2 = {"right": p_top_low, "left": p_top}      # second stages (the right one sits under xa's run)
    n_tops, p_bots, p_boxes = [], [], []

    def strip(h, kind, ref, cols, gates):
        """Activ of one strip: contact columns at `cols`, (gate, width or None) between them; returns the column
        heights. NMOS sit on n_bot, PMOS hang from ref."""
        gw = [wg for _, wg in gates]
        heights = []          # each column's full-width height: its contacts stay inside it
        for i, x in enumerate(cols):
            ws = [gw[j] for j in (i - 1, i) if 0 <= j < len(gates) and gw[j]]
            heights.append(max([col_h] + [min(ws)] if ws else [col_h]))
        spans = [(x - cc, x + a + cc, hh) for x, hh in zip(cols, heights)]
        for i, (g, wg) in enumerate(gates):
            x0, x1 = cols[i] - cc, cols[i + 1] + a + cc
            if wg is None:    # diffusion without a gate
                spans.append((x0, x1, min(heights[i], heights[i + 1])))
                continue
            if i > 0 and gw[i - 1] and gw[i - 1] < wg:            # a taller device keeps Gat.d from a shorter gate
                x0 = max(x0, gates[i - 1][0] + half + gd)
            if i + 1 < len(gates) and gw[i + 1] and gw[i + 1] < wg:
                x1 = min(x1, gates[i + 1][0] - half - gd)
            spans.append((x0, x1, wg))
            for j in (i, i + 1):      # a column taller than this channel keeps Gat.d from it
                if heights[j] > wg + d.grid / 2:
                    assert fits(min(abs(cols[j] - cc - g), abs(cols[j] + a + cc - g)) - half, gd), "dogbone too close"
        for x0, x1, hh in spans:
            b = Box(x0, n_bot, x1, n_bot + hh) if kind == "n" else Box(x0, ref - hh, x1, ref)
            active(h, b)
            (n_tops.append(b.y1) if kind == "n" else (p_bots.append(b.y0), p_boxes.append(h.glob(b))))
        return dict(zip(cols, heights))

    def ncon(h, x, hh, align="bottom"):
        return diff_contacts(h, x, n_bot + cc, n_bot + hh - cc, align=align)

    def pcon(h, x, hh, ref, align="top"):
        return diff_contacts(h, x, ref - hh + cc, ref - cc, align=align)

    def vdd(h, x, hh, ref):
        k = pcon(h, x, hh, ref)
        wire(h, Box(x, k.y0 - cap, x + a, f.height))

    def vss(h, x, hh):
        k = ncon(h, x, hh)
        wire(h, Box(x, 0, x + a, k.y1 + cap))

    def strap(h, x, hn, hp, ref):
        kn, kp = ncon(h, x, hn), pcon(h, x, hp, ref, align="bottom")
        return wire(h, Box(x, kn.y0 - cap, x + a, kp.y1 + cap))

    def gate(h, x, y0, y1):
        return h.box("GatPoly", Box(x - half, y0, x + half, y1))

    def gap_contact(h, x0, y):
        """A gate contact in the gap whose Metal1 caps run vertically (a track leaves it sideways)."""
        k, pad = poly_contact(h, x0, y)
        wire(h, Box(k.x0, k.y0 - cap, k.x1, k.y1 + cap))
        return k, pad

    def half_cell(h, side):
        A = side == "right"
        own, x, xn, o1, out = (("Y2IM1", "xa", "xna", "x2b", "X2P") if A else ("Y2I1", "xb", "xnb", "zb", "ZP"))
        wpp, wpn = w["MPAA" if A else "MPBB"], w["MNAA" if A else "MNBB"]
        wpr, wnr = w["MPRA" if A else "MPRB"], w["MNRA" if A else "MNRB"]
        wp1, wn1 = w["MPX2A" if A else "MPZPA"], w["MNX2A" if A else "MNZPA"]
        wp2, wn2 = w["MPX2P" if A else "MPZP"], w["MNX2P" if A else "MNZP"]
        pt2 = p_top2[side]
        assert wp1 <= wpr, "first stage hangs inside the restoring strip"

        # -- pass strip half: own | g_out (Y2I) | x/xn | g_in (own) | Y2I
        hn = strip(h, "n", None, [x_M, x_mid, 0], [(g_in, wpn), (g_out, wpn)])
        hp = strip(h, "p", p_top, [x_M, x_mid, 0], [(g_in, wpp), (g_out, wpp)])
        n_top, p_bot = n_bot + wpn, p_top - wpp
        for g in (g_in, g_out):
            gate(h, g, n_bot - gc, p_top + gc)
        if A:   # the middle strap (Y2I), once
            strap(h, x_M, hn[x_M], hp[x_M], p_top)
            h.pin("Y2I", Box(x_M, y_hi - cap, x_M + via_short, y_hi - cap + via_long))
        # pass drains: xn down to the bottom track, x up to the top track
        kn = ncon(h, x_mid, hn[x_mid])
        wire(h, Box(x_mid, low, x_mid + a, kn.y1 + cap))
        bottom_track = wire(h, Box(x_mid, low, u_d + a + cap, low + a))
        kp = pcon(h, x_mid, hp[x_mid], p_top)
        wire(h, Box(x_mid, kp.y0 - cap, x_mid + a, kp.y1 + cap))
        top_track = wire(h, Box(x_mid, kp.y1 - a, u_d + a, kp.y1))
        # outer strap (own input): one contact at the NMOS top, one at the PMOS bottom
        ko_n = contact(h, 0, n_top - cc - a)
        ko_p = contact(h, 0, p_bot + cc)
        wire(h, Box(0, ko_n.y0 - cap, a, ko_p.y1 + cap))
        assert fits(ko_n.y0 - cap - bottom_track.y1, m1b) and fits(top_track.y0 - ko_p.y1 - cap, m1b)
        # gap: inner gate (own) on the lower track to the outer strap; outer gate (Y2I) on the upper to the middle
        kin, pad_in = gap_contact(h, x_M + a + m1b, y_lo)
        lower = wire(h, Box(kin.x0, y_lo, a, y_lo + a))
        kout, pad_out = gap_contact(h, -(m1b + a), y_hi)
        wire(h, Box(x_M, y_hi, kout.x1, y_hi + a))
        assert pad_in.x0 <= g_in + half and pad_out.x1 >= g_out - half, "pads reach their gates"
        assert fits(g_out - half - pad_in.x1, gb) and fits(pad_out.x0 - g_in - half, gb)
        assert fits(pad_out.y0 - pad_in.y1, gb) and fits(kp.y0 - cap - (kout.y1 + cap), m1b)
        pin_own = Box(a - via_short, ko_p.y0 - cap, a, ko_p.y0 - cap + via_long)
        assert fits(hypot(kout.x1 - pin_own.x0, pin_own.y0 - kout.y1 - cap), m1b)
        h.pin(own, pin_own)

        # -- the break: x drops from the top track (contacting the upper run), xn reaches the lower run
        kd, pad_d = poly_contact(h, u_d, top_track.y0)
        h.box("GatPoly", Box(pad_d.x0, pad_d.y0, pad_d.x1, run_top.y1))
        wire(h, Box(u_d, y_lo, u_d + a, kd.y1 + cap))
        assert fits(f.vdd_bottom - (kd.y1 + cap), r["M1.e"])
        contact(h, u_d, low)
        h.box("GatPoly", Box(pad_x0, run_bot.y0, pad_x1, low + a + cd))

        # -- restoring column and first stage: x_L | c1 | x_m ][ x_V2 | c3 | x_o1 (PMOS broken, NMOS on VSS)
        rn = strip(h, "n", None, [x_L, x_m, x_V2, x_o1], [(c1, wnr), (None, None), (c3, wn1)])
        rp = strip(h, "p", p_top_r, [x_L, x_m], [(c1, wpr)])
        rp.update(strip(h, "p", p_top_r, [x_V2, x_o1], [(c3, wp1)]))
        k = ncon(h, x_L, rn[x_L], align="top")                  # MNR drain x, up to the x track
        assert fits(k.y0 - cap - (low + a), m1b) or fits(x_L - (u_d + a + cap), m1b)
        wire(h, Box(x_L, k.y0 - cap, x_L + a, y_lo + a))
        wire(h, Box(u_d, y_lo, x_L + a, y_lo + a))              # x track from the drop
        vdd(h, x_L, rp[x_L], p_top_r)
        vdd(h, x_V2, rp[x_V2], p_top_r)
        vss(h, x_V2, rn[x_V2])
        k = pcon(h, x_m, rp[x_m], p_top_r, align="bottom")      # MPR drain xn, down to the NMOS gate's pad
        wire(h, Box(x_m, y_lo - cap, x_m + a, k.y1 + cap))
        strap(h, x_o1, rn[x_o1], rp[x_o1], p_top_r)             # first-stage output
        gate(h, c1, p_top_r - wpr - gc, run_top.y1)             # PMOS gate x joins the upper run
        rn_gate = gate(h, c1, run_bot.y0, y_lo + a + cd)        # NMOS gate xn: from the lower run to its gap pad
        contact(h, x_m, y_lo)
        h.box("GatPoly", Box(c1 - half, y_lo - cd, x_m + a + cd, y_lo + a + cd))
        assert fits(p_top_r - wpr - gc - rn_gate.y1, gb)
        gate(h, c3, run_bot.y0, p_top_r + gc)
        k3, pad3 = gap_contact(h, x_o1 - m1b - a, y_lo)         # first stage's gate, fed from the MPR drain
        wire(h, Box(x_m, y_lo, k3.x1, y_lo + a))
        assert pad3.x1 >= c3 - half and fits(pad3.x0 - (x_m + a + cd), gb)
        h.box("GatPoly", Box(pad_x0, run_bot.y0, c3 + half, run_bot.y1))   # lower run: xn
        h.box("GatPoly", Box(pad_x0, run_top.y0, (tail_r if A else c1) + half, run_top.y1))   # upper run: x

        # -- second stage: x_V | f1 | out | f2 | x_V3, then the tail device sharing x_V3
        p2n, n2n = (ng["MPX2P"], ng["MNX2P"]) if A else (ng["MPZP"], ng["MNZP"])
        assert p2n == 2 and n2n in ((2,) if A else (1, 2)), "second stages drawn as two PMOS fingers"
        if A:
            tail, xt, wpt, wnt = tail_r, x_1b, w["MPX1A"], w["MNX1A"]     # X1's first stage (gate xa)
        else:
            tail, xt, wpt, wnt = tail_l, x_NEG, w["MPNEG"], w["MNNEG"]    # NEG's second stage, inner finger
        sp = strip(h, "p", pt2, [x_V, x_out, x_V3, xt], [(f1, wp2), (f2, wp2), (tail, wpt)])
        if n2n == 2:
            sn = strip(h, "n", None, [x_V, x_out, x_V3, xt], [(f1, wn2), (f2, wn2), (tail, wnt)])
        else:      # one NMOS finger under f1; f2 is PMOS only, the two join above the PMOS
            sn = strip(h, "n", None, [x_V, x_out], [(f1, wn2)])
            sn.update(strip(h, "n", None, [x_V3, xt], [(tail, wnt)]))
            assert fits(x_V3 - cc - (x_out + a + cc), r["Act.b"]) and fits(pt2 - wp2 - gc - (n_bot + wn2), gd)
        for xv in (x_V, x_V3):
            vdd(h, xv, sp[xv], pt2)
            vss(h, xv, sn[xv])
        strap(h, x_out, sn[x_out], sp[x_out], pt2)
        if n2n == 2:
            for g in (f1, f2):
                gate(h, g, run_bot.y0, pt2 + gc)
            h.box("GatPoly", Box(f1 - half, run_bot.y0, f2 + half, run_bot.y1))
        else:
            assert pt2 + gc <= run_top.y1 and not A
            gate(h, f1, n_bot - gc, run_top.y1)
            gate(h, f2, pt2 - wp2 - gc, run_top.y1)
            h.box("GatPoly", Box(f1 - half, run_top.y0, f2 + half, run_top.y1))
            assert fits(tail - half - (f2 + half), gb)
        k2, _ = gap_contact(h, x_out - m1b - a, y_lo)
        wire(h, Box(x_o1, y_lo, k2.x1, y_lo + a))
        h.pin(out, Box(x_out, y_hi, x_out + via_short, y_hi + via_long))    # widened away from f1's contact

        if A:
            # X1's first stage on the upper run, then its second stage past a break
            gate(h, tail, n_bot - gc, run_top.y1)
            assert fits(tail - half - (f2 + half), gb), "X1A's end cap clear of the X2P fingers' run"
            strap(h, x_1b, sn[x_1b], sp[x_1b], pt2)
            assert ng["MPX1"] == ng["MNX1"] == 2
            cols = [x_V4, x_X1, x_V5]
            tn = strip(h, "n", None, cols, [(g1, w["MNX1"]), (g2, w["MNX1"])])
            tp = strip(h, "p", p_top, cols, [(g1, w["MPX1"]), (g2, w["MPX1"])])
            for xv in (x_V4, x_V5):
                vdd(h, xv, tp[xv], p_top)
                vss(h, xv, tn[xv])
            strap(h, x_X1, tn[x_X1], tp[x_X1], p_top)
            for g in (g1, g2):
                gate(h, g, run_bot.y0, p_top + gc)
            h.box("GatPoly", Box(g1 - half, run_bot.y0, g2 + half, run_bot.y1))
            kx, _ = gap_contact(h, x_X1 - m1b - a, y_lo)
            wire(h, Box(x_1b, y_lo, kx.x1, y_lo + a))
            h.pin("X1", Box(x_X1, y_hi, x_X1 + via_short, y_hi + via_long))
            probes["x1b_gate_contact"] = h.glob(kx)              # x1b's only contact to the X1 fingers
            probes["x1b_cut"] = h.glob(Box(x_1b + 2 * a, y_lo - d.grid, x_1b + 3 * a, y_lo + a + d.grid))
            return None
        # NEG: second stage (tail, gN1) fed from na on the upper track; first stage n1 fed by Metal2
        assert ng["MPNEG"] == ng["MNNEG"] == 2 and ng["MPN1"] == ng["MNN1"] == 1
        cols = [x_NEG, x_V6, x_na]
        gn = strip(h, "n", None, cols, [(gN1, w["MNNEG"]), (n1, w["MNN1"])])
        gp = strip(h, "p", p_top, cols, [(gN1, w["MPNEG"]), (n1, w["MPN1"])])
        strap(h, x_NEG, max(sn[x_NEG], gn[x_NEG]), max(sp[x_NEG], gp[x_NEG]), p_top)
        vdd(h, x_V6, gp[x_V6], p_top)
        vss(h, x_V6, gn[x_V6])
        strap(h, x_na, gn[x_na], gp[x_na], p_top)
        for g in (tail, gN1, n1):
            gate(h, g, run_bot.y0 if g != n1 else n_bot - gc, p_top + gc)
        h.box("GatPoly", Box(tail - half, run_bot.y0, gN1 + half, run_bot.y1))
        assert fits(n1 - half - (gN1 + half), gb)
        kna, _ = gap_contact(h, x_NEG + a + m1b, y_hi)          # na on the upper track, outer side of gN1
        wire(h, Box(kna.x0, y_hi, x_na + a, y_hi + a))
        h.pin("NEG", Box(x_NEG + a - via_short, y_hi, x_NEG + a, y_hi + via_long))   # widened away from gN1's contact
        kn1, _ = gap_contact(h, x_na - m1b - a, y_lo)           # n1's input, Y2I1 by Metal2
        land_len = d.snap(max(via_long, r["M1.d"] / (a + 2 * cap)) + d.grid)    # an island: M1.d
        land_n = wire(h, Box(kn1.x1 - land_len, kn1.y0 - cap, kn1.x1, kn1.y1 + cap))
        land_o = wire(h, Box(a - via_long, lower.y0 - cap, a, lower.y1 + cap))    # on the outer strap's track
        vias = [h.box("Via1", Box(b.cx - via / 2, b.cy - via / 2, b.cx + via / 2, b.cy + via / 2))
                for b in (land_o, land_n)]
        h.box("Metal2", Box(vias[0].x0 - r["M2.c1"], vias[0].y0 - r["M2.c1"],
                            vias[1].x1 + r["M2.c1"], vias[1].y1 + r["M2.c1"]))
        return None

    half_cell(right, "right")
    half_cell(left, "left")

    # ---- wells: the NWell / pSD edge as high as the PMOS allow (kit cells' NMOS reach close under it past our
    # edge), dipped locally under the PMOS that hang below it (the X2P fingers under xa's run)
    enc = max(r["pSD.i"], r["NW.c"])
    n_top_all = max(n_tops)
    well_hi = d.snap(p_bot_r - enc)
    low_p = [b for b in p_boxes if b.y0 < well_hi + enc - d.grid / 2]
    pb = p_boxes[0]
    for b in p_boxes[1:]:
        pb = pb.union(b)
    f.pmos_wells(pb, psd_bottom=well_hi, nwell_bottom=well_hi)
    if low_p:
        dip = low_p[0]
        for b in low_p[1:]:
            dip = dip.union(b)
        well_lo = d.snap(dip.y0 - enc)
        assert fits(well_lo - n_top_all, max(r["pSD.j"], r["NW.d"])), "N-P gap too short for the well edge"
        d.box("NWell", Box(dip.x0 - r["NW.c"], well_lo, dip.x1 + r["NW.c"], well_hi + r["NW.c"]))
        d.box("pSD", Box(dip.x0 - r["pSD.c"], well_lo, dip.x1 + r["pSD.c"], well_hi + r["pSD.c"]))
    assert fits(well_hi - n_top_all, max(r["pSD.j"], r["NW.d"])), "N-P gap too short for the well edge"
    return f.d.cell
