"""Drawing helpers on the kit's layers"""

import klayout.db as db

from glint_celem import tech

GRID = 0.005

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1.pin",
    "Metal1.text", "Via1", "Metal2", "Via2", "Metal3", "prBoundary.boundary",
)


class Canvas:
    """A cell with the kit's layers, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}
        for name in LAYER_NAMES:
            number, datatype = tech.layer(name)
            self.layers[name] = layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        for value in (left, right, bottom, top):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"{name} edge {value:.6f} um is off the {GRID} um grid")
        shape = db.Box(tech.to_dbu(left), tech.to_dbu(bottom), tech.to_dbu(right), tech.to_dbu(top))
        self.cell.shapes(self.layers[name]).insert(shape)
        return shape

    def label(self, name, text, x, y):
        trans = db.Trans(tech.to_dbu(x), tech.to_dbu(y))
        self.cell.shapes(self.layers[name]).insert(db.Text(text, trans))

    def merge(self):
        """Merge each drawing layer into plain polygons."""
        for name in ("Activ", "GatPoly", "pSD", "NWell", "Metal1", "Metal2", "Metal3"):
            index = self.layers[name]
            region = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


class Rules:
    """Kit rule values used by the drawing code, read once."""

    def __init__(self):
        read = tech.rule
        self.activ_width = read("Act_a")
        self.activ_space = read("Act_b")
        self.poly_width = read("Gat_a")
        self.poly_space = read("Gat_b")
        self.poly_endcap = read("Gat_c")
        self.poly_to_activ = read("Gat_d")
        self.contact = read("Cnt_a")
        self.contact_space = read("Cnt_b")
        self.activ_over_contact = read("Cnt_c")
        self.poly_over_contact = read("Cnt_d")
        self.poly_contact_to_activ = read("Cnt_e")
        self.contact_to_gate = read("Cnt_f")
        self.metal1_width = read("M1_a")
        self.metal1_space = read("M1_b")
        self.metal1_endcap = read("M1_c1")
        self.nwell_over_pactiv = read("NW_c")
        self.nwell_over_ntap = read("NW_e")
        self.psd_over_activ = read("pSD_c")
        self.latchup_distance = read("LU_b")
        self.via1 = read("V1_a")
        self.metal1_over_via1 = read("V1_c")
        self.metal1_endcap_via1 = read("V1_c1")
        self.metal2_width = read("Mn_a")
        self.metal2_over_via1 = read("Mn_c")
        self.metal2_endcap_via1 = read("Mn_c1")
        self.via2 = read("Vn_a")
        self.metal2_over_via2 = read("Vn_c")
        self.metal2_endcap_via2 = read("Vn_c1")
        self.metal3_width = read("Mn_a")
        self.metal3_space = read("Mn_b")
        self.metal3_over_via2 = read("Mn_c")
        self.metal3_endcap_via2 = read("Mn_c1")
        self.psd_over_pgate = read("pSD_i")
        self.psd_to_ngate = read("pSD_j")
        self.psd_to_nwell_tap = read("pSD_d1")
        self.psd_over_ptap = read("pSD_c1")

    @property
    def contacted_diffusion(self):
        """Activ length between two gates with a contact between them."""
        return 2 * self.contact_to_gate + self.contact

    @property
    def end_diffusion(self):
        """Activ length from a gate to a contacted end of the strip."""
        return self.contact_to_gate + self.contact + self.activ_over_contact

    @property
    def poly_pad(self):
        return self.contact + 2 * self.poly_over_contact

    @property
    def metal1_pitch(self):
        return self.metal1_width + self.metal1_space


_rules = None


def rules():
    global _rules
    if _rules is None:
        _rules = Rules()
    return _rules
