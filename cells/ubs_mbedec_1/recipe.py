"""Layout recipe of ubs_mbedec_1, the levelized MBE decoder: PP = !(X1&A | X2P&(ZP|B)).

Eight gate columns share one PMOS strip and three NMOS strips (two diffusion breaks):

    column   0     1   2    3    4    5    6   7
    gate     n3    A   X1   n1   n2   X2P  B   ZP
    NMOS   PP|VSS|s1|n1 ][ n3|s3|VSS ][ n2|s2|VSS|s2
    PMOS   PP|VDD|n1|   VDD  |n3|   VDD   |n2|p2|VDD

(node names as in the CDL). Metal1 runs on three tracks in the N-P gap (T0: s2, T1: n3 and n2,
T2: n1); the inverter gate n3 reaches its driver through a GatPoly run under the NMOS end caps, so
no Metal2 is needed. The frame puts substrate and NWell ties under the rails.
Every coordinate below is derived from the kit's rule table; the only free choices are the
column order, the pin pads' places and the 12-site width.
"""
from ubs.layout.frame import Frame
from ubs.layout.prims import Box, active, diff_contacts, finger, poly_contact, wire

NAME = "ubs_mbedec_1"
SITES = 12


def build(probes=None):
    """The cell as a gdstk.Cell. `probes`, if given, receives boxes the damage tests aim at."""
    probes = {} if probes is None else probes
    f = Frame(NAME, SITES)
    d, r = f.d, f.d.r
    a, cap, m1b = r["Cnt.a"], r["M1.c1"], r["M1.b"]
    L = r["Gat.a"]
    half = L / 2
    via_long = r["V1.a"] + 2 * r["V1.c1"]       # Metal1 a Via1 lands on: via_long x via_short
    via_short = r["V1.a"] + 2 * r["V1.c"]

    # ---- horizontal plan: gate centres from the contacted / break pitches
    contacted = L + 2 * r["Cnt.f"] + a                       # gate to gate over one contact
    broken = L + 2 * (r["Cnt.f"] + a + r["Cnt.c"]) + r["Act.b"]  # gate to gate across a diffusion break
    end = r["Cnt.f"] + a + r["Cnt.c"]                        # gate edge to Activ end
    margin = r["Act.b"] / 2                                  # Activ to cell edge, for any abutment
    c = [margin + end + half]
    for step in [contacted, contacted, broken, contacted, broken, contacted, contacted]:
        c.append(c[-1] + step)
    act_x0, act_x1 = c[0] - half - end, c[7] + half + end
    assert act_x1 + margin <= f.width, "cell does not fit its sites"

    def right_of(i):   # contact x0 in the diffusion just right of gate i
        return c[i] + half + r["Cnt.f"]

    def left_of(i):    # contact x0 in the diffusion just left of gate i
        return c[i] - half - r["Cnt.f"] - a

    # ---- vertical plan, bottom to top
    run_y0 = f.p_tie.y1 + r["Gat.d"]                          # GatPoly run: above the substrate tie,
    n_bot = max(f.vss_top + m1b + a + r["Cnt.e"],             # room for the n3 gate contact's Metal1,
                run_y0 + L + r["Gat.b"] + r["Gat.c"])         # and for the run under the NMOS end caps
    detour_cont_y = n_bot - r["Cnt.e"] - a                    # n3 gate contact under the NMOS
    run_y1 = run_y0 + L
    n_dn = n_bot + r["Cnt.c"]                                 # contact of a node wired down to VSS
    t0 = Box(0, n_dn + a + cap + m1b, 0, n_dn + 2 * a + cap + m1b)
    t1 = Box(0, t0.y1 + m1b, 0, t0.y1 + m1b + a)
    t2 = Box(0, t1.y1 + m1b, 0, t1.y1 + m1b + a)
    n_top = t1.y0 - r["Cnt.e"]                               # gate contacts on T1 keep Cnt.e to NMOS
    p_bot = t2.y1 + r["Cnt.e"]                               # ... and on T2 to PMOS
    pin_top = f.vdd_bottom - m1b                              # input pads above the PMOS
    pin_cont_y = pin_top - cap - a
    p_top = pin_cont_y - r["Cnt.e"]
    n_up = n_top - r["Cnt.c"]                                 # top of the contacts of nodes wired up
    p_dn_y0, p_top_c = p_bot + r["Cnt.c"], p_top - r["Cnt.c"]
    well_y = (n_top + p_bot) / 2                             # NWell and pSD edge, mid-gap

    def track(t, x0, x1):
        return wire(d, Box(x0, t.y0, x1, t.y1))

    # ---- diffusion
    n_strips = [Box(act_x0, n_bot, c[2] + half + end, n_top),
                Box(c[3] - half - end, n_bot, c[4] + half + end, n_top),
                Box(c[5] - half - end, n_bot, act_x1, n_top)]
    for s in n_strips:
        active(d, s)
    p_strip = active(d, Box(act_x0, p_bot, act_x1, p_top))
    f.pmos_wells(p_strip, psd_bottom=well_y, nwell_bottom=well_y)

    # ---- gates: one finger per column across the NMOS and PMOS strips; the inverter's reaches the run
    for i, x in enumerate(c):
        finger(d, x, [n_strips[0], p_strip], below=n_bot - r["Gat.c"] - run_y0 if i == 0 else 0.0)

    def n_contacts(x0, up):
        """NMOS contacts: a node wired up fills the strip; a node wired down to VSS keeps one at the bottom."""
        return diff_contacts(d, x0, n_dn, n_up if up else n_dn + a)

    def p_contacts(x0, up=False):
        """PMOS contacts, packed to the side their wire leaves by (VDD up, drains down to the gap)."""
        return diff_contacts(d, x0, p_dn_y0, p_top_c, align="top" if up else "bottom")

    # ---- power: VSS and VDD straps
    for x0 in [right_of(0), right_of(4), right_of(6)]:
        k = n_contacts(x0, up=False)
        wire(d, Box(x0, 0, x0 + a, k.y1 + cap))
    for x0 in [right_of(0), left_of(3), right_of(4), right_of(7)]:
        k = p_contacts(x0, up=True)
        wire(d, Box(x0, k.y0 - cap, x0 + a, f.height))

    # ---- PP: NMOS and PMOS drains at the left end, one strap that is also the output pin
    kn, kp = n_contacts(left_of(0), up=True), p_contacts(left_of(0))
    f.d.pin("PP", Box(kn.x0, kn.y0 - cap, kn.x0 + via_short, kp.y1 + cap))

    # ---- n1 = NAND2(X1, A): PMOS drain -> T2 <- NMOS drain; T2 ends on the n1 gate contact (column 3)
    kp = p_contacts(right_of(1))
    kn = n_contacts(right_of(2), up=True)
    g1, _ = poly_contact(d, c[3] + half - r["Cnt.d"] - a - cap, t2.y0)
    wire(d, Box(kp.x0, t2.y0, kp.x1, kp.y1 + cap))
    wire(d, Box(kn.x0, kn.y0 - cap, kn.x1, t2.y1))
    n1 = track(t2, kp.x0, g1.x1 + cap)
    probes["n1_cut"] = Box(n1.x0 + 0.25, n1.y0 - 0.01, n1.x0 + 0.45, n1.y1 + 0.01)   # past the PMOS drain's wire

    # ---- n3 = NAND2(n1, n2): NMOS drain -> T1 -> PMOS drain; down to the inverter gate's contact
    kn = n_contacts(left_of(3), up=True)
    kp = p_contacts(right_of(3))
    wire(d, Box(kn.x0, detour_cont_y, kn.x1, t1.y1))
    track(t1, kn.x0, kp.x1)
    wire(d, Box(kp.x0, t1.y0, kp.x1, kp.y1 + cap))
    pad_x1 = c[3] - half - r["Gat.b"]
    g3, pad3 = poly_contact(d, pad_x1 - r["Cnt.d"] - a, detour_cont_y)
    probes["n3_only_gate_contact"] = g3
    wire(d, Box(g3.x0 - cap, g3.y0, kn.x1, g3.y1))
    d.box("GatPoly", Box(c[0] - half, run_y0, pad3.x1, run_y1))

    # ---- n2 = OAI21: NMOS drain -> T1 -> PMOS drain; T1 starts on the n2 gate contact (column 4)
    kn = n_contacts(left_of(5), up=True)
    kp = p_contacts(right_of(5))
    g2, _ = poly_contact(d, c[4] - half + r["Cnt.d"] + cap, t1.y0)
    wire(d, Box(kn.x0, kn.y0 - cap, kn.x1, t1.y1))
    track(t1, g2.x0 - cap, kp.x1)
    wire(d, Box(kp.x0, t1.y0, kp.x1, kp.y1 + cap))

    # ---- m: the two NMOS nodes between X2P/B and right of ZP, joined on T0
    for x0 in [right_of(5), right_of(7)]:
        k = n_contacts(x0, up=True)
        wire(d, Box(x0, k.y0 - cap, x0 + a, t0.y1))
    track(t0, right_of(5), right_of(7) + a)

    # ---- input pins
    # A: in the gap on T0-T1, pad flush with the gate's right edge
    k, _ = poly_contact(d, c[1] + half - r["Cnt.d"] - a, t1.y0)
    f.d.pin("A", Box(k.x1 - via_short, t0.y0, k.x1, t1.y1 + cap))
    # B: in the gap on T1-T2, pad flush with the gate's left edge
    k, _ = poly_contact(d, c[6] - half + r["Cnt.d"], t1.y0 + cap)
    f.d.pin("B", Box(k.x0, t1.y0, k.x0 + via_short, t2.y1))
    # X1, X2P, ZP: above the PMOS, pads flush with the gate's right edge
    for name, i, grow_right in [("X1", 2, True), ("X2P", 5, False), ("ZP", 7, False)]:
        k, _ = poly_contact(d, c[i] + half - r["Cnt.d"] - a, pin_cont_y)
        width = f.d.snap(max(via_short, r["M1.d"] / via_long) + f.d.grid)   # a grid step over M1.d
        x0 = k.x0 - cap if grow_right else k.x1 - width
        f.d.pin(name, Box(x0, pin_top - via_long, x0 + width, pin_top))
    return f.d.cell
