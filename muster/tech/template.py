# ==============================================================================
# template.py  Row template derived from the rule table
# ==============================================================================

import math
from dataclasses import dataclass

from muster.tech.rules import Rules

GRID = 5  # nm, the deck's layout grid


class TemplateError(ValueError):
    """A rule set for which the planned template does not exist."""


def nm(um):
    return int(round(um * 1000))


def up(value, step=GRID):
    return int(math.ceil(value / step - 1e-9)) * step


def down(value, step=GRID):
    return int(math.floor(value / step + 1e-9)) * step


@dataclass(frozen=True)
class Template:
    # grid
    height:          int
    site:            int
    m1_pitch:        int
    m2_pitch:        int
    m2_offset:       int
    tracks:          int
    rail_width:      int
    wire:            int
    pin_width:       int

    # devices
    nmos_bottom:     int
    nmos_top:        int
    pmos_bottom:     int
    pmos_top:        int
    contact_row_n:   int
    contact_row_p:   int
    nwell_y:         int
    psd_y:           int

    # pitches
    pitch_contacted: int
    pitch_padded:    int
    pitch_plain:     int

    # margins to the cell side
    activ_margin:    int
    metal_margin:    int
    poly_margin:     int
    psd_overhang:    int
    psd_band:        int      # pSD band of TAP along its VDD edge
    nwell_overhang:  int

    # taps
    tie_inset:       int
    ntap_top:        int
    tie_width:       int
    tie_height:      int
    tap_sites:       int
    tap_pitch:       int
    tap_distance:    int

    # device rules
    contact:         int
    contact_space:   int
    contact_activ:   int
    contact_poly:    int
    contact_gate:    int
    gate_activ:      int
    gate_length:     int
    gate_endcap:     int
    gate_space:      int
    activ_space:     int
    activ_extension: int
    m1_space:        int
    m1_endcap:       int
    via:             int
    via_m1:          int
    via_m1_endcap:   int
    m2_wire:         int
    m2_endcap:       int
    m2_space:        int
    via_space:       int
    m1_area:         int      # nm2
    m2_area:         int      # nm2
    nwell_tie:       int
    nwell_ptie:      int
    psd_tie:         int

    @property
    def nmos_max(self):
        return self.nmos_top - self.nmos_bottom

    @property
    def pmos_max(self):
        return self.pmos_top - self.pmos_bottom

    def track_y(self, k):
        return k * self.m1_pitch

    def m2_track_x(self, k):
        return self.m2_offset + k * self.m2_pitch

    def rows(self):
        """Values in um with their binding rules, for the template document."""
        um = lambda v: f"{v / 1000:.3f}"
        return [
            ("cell height",                  um(self.height),          "8 x tech LEF Metal1 PITCH"),
            ("site width",                   um(self.site),            "tech LEF Metal2 PITCH"),
            ("Metal1 track pitch",           um(self.m1_pitch),        "tech LEF Metal1 PITCH"),
            ("Metal2 track offset",          um(self.m2_offset),       "half the Metal2 PITCH"),
            ("rail width",                   um(self.rail_width),      "M1.e width bound, M1.b to track 1"),
            ("signal wire width",            um(self.wire),            "M1.a"),
            ("Metal1 pin width",             um(self.pin_width),       "V1.a, V1.c"),
            ("NMOS Activ bottom",            um(self.nmos_bottom),     "Gat.c, Gat.b, Act.b across the rail"),
            ("NMOS Activ top",               um(self.nmos_top),        "Cnt.e to the track 3 gate contact"),
            ("NMOS finger width, largest",   um(self.nmos_max),        "the two rows above"),
            ("PMOS Activ bottom",            um(self.pmos_bottom),     "Cnt.e to the track 4 gate contact"),
            ("PMOS Activ top",               um(self.pmos_top),        "pSD.i to the cell top, Gat.c, Act.b"),
            ("PMOS finger width, largest",   um(self.pmos_max),        "the two rows above"),
            ("NWell edge",                   um(self.nwell_y),         "NW.c, NW.d"),
            ("pSD edge",                     um(self.psd_y),           "pSD.i, pSD.j, pSD.c, pSD.d"),
            ("gate contact row, NMOS side",  um(self.contact_row_n),   "Metal1 track 3"),
            ("gate contact row, PMOS side",  um(self.contact_row_p),   "Metal1 track 4"),
            ("gate pitch, contact between",  um(self.pitch_contacted), "Gat.a, Cnt.a, Cnt.f"),
            ("gate pitch, own pads",         um(self.pitch_padded),    "Cnt.a, Cnt.d, Gat.b"),
            ("gate pitch, no contact",       um(self.pitch_plain),     "Gat.a, Gat.b"),
            ("Activ to cell side",           um(self.activ_margin),    "Act.b"),
            ("Metal1 to cell side",          um(self.metal_margin),    "M1.b"),
            ("GatPoly to cell side",         um(self.poly_margin),     "Gat.b"),
            ("pSD beyond cell side",         um(self.psd_overhang),    "pSD.c"),
            ("TAP pSD band at the VDD edge", um(self.psd_band),        "pSD.a"),
            ("TAP ntap top",                 um(self.ntap_top),        "pSD.d below that band"),
            ("NWell beyond cell side",       um(self.nwell_overhang),  "NW.c"),
            ("tie inset from the rail edge", um(self.tie_inset),       "pSD.b, pSD.c1, Act.b"),
            ("TAP pitch in a row",           um(self.tap_pitch),       "LU.a, LU.b"),
            ("tapcell -distance",            um(self.tap_distance),    "LU.a, LU.b, half the pitch"),
        ]


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

def derive(rules=None):
    r = rules if rules is not None else Rules()
    m1_pitch = nm(r.pitch("Metal1"))
    m2_pitch = nm(r.pitch("Metal2"))
    height   = 8 * m1_pitch
    wire     = nm(r["M1_a"])

    # rails
    rail_width = nm(r["M1_e_w"])
    rail_gap   = m1_pitch - rail_width // 2 - wire // 2
    if rail_gap < nm(r["M1_b"]):
        raise TemplateError(f"rail lies {rail_gap / 1000:.3f} um from track 1, M1.b needs {r['M1_b']}")

    # contact rows on tracks 3 and 4
    contact       = nm(r["Cnt_a"])
    contact_row_n = 3 * m1_pitch
    contact_row_p = 4 * m1_pitch
    pad           = contact + 2 * nm(r["Cnt_d"])

    # device rows
    across_rail = max(nm(r["Act_b"]) / 2, nm(r["Gat_b"]) / 2 + nm(r["Gat_c"]))
    nmos_top    = contact_row_n - contact // 2 - nm(r["Cnt_e"])
    pmos_bottom = contact_row_p + contact // 2 + nm(r["Cnt_e"])
    nmos_bottom = up(across_rail)
    pmos_top    = min(height - nmos_bottom, height - nm(r["pSD_i"]))
    if pmos_bottom - pad // 2 - contact_row_p < 0 or nmos_top <= nmos_bottom or pmos_top <= pmos_bottom:
        raise TemplateError("device rows do not fit between the rails")

    # NWell and pSD edges, the middle of the allowed band
    nwell_low  = nmos_top + nm(r["NW_d"])
    nwell_high = pmos_bottom - nm(r["NW_c"])
    psd_low    = max(nmos_top + nm(r["pSD_j"]), nmos_top + nm(r["pSD_d"]))
    psd_high   = min(pmos_bottom - nm(r["pSD_i"]), pmos_bottom - nm(r["pSD_c"]))
    low, high  = max(nwell_low, psd_low), min(nwell_high, psd_high)
    if low > high:
        raise TemplateError(f"no common NWell and pSD edge between {low} and {high} nm")
    edge = down((low + high) / 2, 10)

    # gate pitches
    gate_length     = nm(r["Gat_a"])
    pitch_contacted = contact + 2 * nm(r["Cnt_f"]) + gate_length
    pitch_padded    = up(pad / 2 + nm(r["Gat_b"]) + gate_length / 2)
    pitch_plain     = gate_length + nm(r["Gat_b"])

    # taps: a cell at a row end lies one flow distance from the first TAP
    site      = m2_pitch
    tap_sites = 2
    latchup   = min(nm(r["LU_a"]), nm(r["LU_b"]))
    tap_step  = tap_sites * site
    tap_distance = int((latchup - tap_step // 2) // tap_step) * tap_step

    # ties two contacts high, their pSD clear of a mirrored or abutted copy
    psd_tie    = nm(r["pSD_c1"])
    tie_inset  = up(max(nm(r["Act_b"]) / 2, nm(r["pSD_b"]) / 2 + psd_tie))
    tie_width  = contact + 2 * nm(r["Cnt_c"])
    tie_height = 2 * contact + nm(r["Cnt_b"]) + 2 * nm(r["Cnt_c"])
    if (tie_width + 2 * psd_tie) * (tie_height + 2 * psd_tie) < r["pSD_k"] * 1e6:
        raise TemplateError("ptap1 pSD is below its least area")

    activ_margin = up(nm(r["Act_b"]) / 2)
    return Template(
        height=height, site=site, m1_pitch=m1_pitch, m2_pitch=m2_pitch,
        m2_offset=m2_pitch // 2, tracks=8, rail_width=rail_width, wire=wire,
        pin_width=up(nm(r["V1_a"]) + 2 * nm(r["V1_c"])),
        nmos_bottom=nmos_bottom, nmos_top=nmos_top,
        pmos_bottom=pmos_bottom, pmos_top=pmos_top,
        contact_row_n=contact_row_n, contact_row_p=contact_row_p,
        nwell_y=edge, psd_y=edge,
        pitch_contacted=pitch_contacted, pitch_padded=pitch_padded, pitch_plain=pitch_plain,
        activ_margin=activ_margin,
        metal_margin=up(nm(r["M1_b"]) / 2),
        poly_margin=up(nm(r["Gat_b"]) / 2),
        psd_overhang=nm(r["pSD_c"]) - activ_margin,
        psd_band=nm(r["pSD_a"]),
        ntap_top=down(height - nm(r["pSD_a"]) - nm(r["pSD_d"])),
        nwell_overhang=nm(r["NW_c"]),
        tie_inset=tie_inset, tie_width=tie_width, tie_height=tie_height,
        tap_sites=tap_sites, tap_pitch=2 * tap_distance, tap_distance=tap_distance,
        contact=contact, contact_space=nm(r["Cnt_b"]), contact_activ=nm(r["Cnt_c"]),
        contact_poly=nm(r["Cnt_d"]), contact_gate=nm(r["Cnt_f"]), gate_activ=nm(r["Gat_d"]),
        gate_length=gate_length, gate_endcap=nm(r["Gat_c"]), gate_space=nm(r["Gat_b"]),
        activ_space=nm(r["Act_b"]), activ_extension=nm(r["Act_c"]), m1_space=nm(r["M1_b"]), m1_endcap=nm(r["M1_c1"]),
        via=nm(r["V1_a"]), via_m1=nm(r["V1_c"]), via_m1_endcap=nm(r["V1_c1"]),
        m2_wire=nm(r["Mn_a"]), m2_endcap=nm(r.named("M2.c1")),
        m2_space=nm(r["Mn_b"]), via_space=nm(r["V1_b"]),
        m1_area=int(round(r["M1_d"] * 1e6)), m2_area=int(round(r["Mn_d"] * 1e6)),
        nwell_tie=nm(r["NW_e"]), nwell_ptie=nm(r["NW_f"]),
        psd_tie=nm(r["pSD_c1"]),
    )


TEMPLATE = derive()
