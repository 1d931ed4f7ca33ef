"""Floor 2: the cell frame every standard cell shares: outline, Metal1 rails, NWell and pSD.

Rails are as wide as the kit's and centred on the bottom (VSS) and top (VDD) edges, so cells abut
sg13g2_stdcell; under them run a substrate tie and an NWell tie, one contact per site, so every cell
biases its own substrate and well. Wells and implants overhang the cell edge by what the rules ask of
the cell's own devices and ties, so a cell never relies on a neighbour's overhang.
"""
from ubs import kit
from ubs.layout.prims import Box, CellDraw, well_tie


class Frame:
    def __init__(self, name, sites):
        self.d = CellDraw(name)
        self.width = round(sites * kit.site_width(), 6)
        self.height = kit.row_height()
        self.rail = kit.rail_width()
        self.d.box("prBoundary", Box(0, 0, self.width, self.height))
        half = self.rail / 2
        self.d.pin("VSS", Box(0, -half, self.width, half))
        self.d.pin("VDD", Box(0, self.height - half, self.width, self.height + half))
        site = kit.site_width()
        self.p_tie = well_tie(self.d, 0, self.width, 0, "p", site)
        self.n_tie = well_tie(self.d, 0, self.width, self.height, "n", site)

    @property
    def vss_top(self):
        return self.rail / 2

    @property
    def vdd_bottom(self):
        return self.height - self.rail / 2

    def pmos_wells(self, p_active: Box, psd_bottom, nwell_bottom):
        """NWell and pSD over the PMOS Activ, each overhanging the cell edge as far as its rule needs."""
        r = self.d.r
        nw_x = max(r["NW.e"], r["NW.c"] - p_active.x0, r["NW.c"] - (self.width - p_active.x1))
        nw_top = self.n_tie.y1 + r["NW.e"]
        self.d.box("NWell", Box(-nw_x, nwell_bottom, self.width + nw_x, nw_top))
        sd_x = max(0.0, r["pSD.c"] - p_active.x0, r["pSD.c"] - (self.width - p_active.x1))
        sd_top = p_active.y1 + max(r["pSD.c"], r["pSD.i"])   # pSD.i: enclosure of the PFET gate's end
        self.d.box("pSD", Box(-sd_x, psd_bottom, self.width + sd_x, sd_top))
