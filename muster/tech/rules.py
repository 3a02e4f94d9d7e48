# ==============================================================================
# rules.py  SG13G2 rule values with their deck citations
# ==============================================================================

from dataclasses import dataclass

# Deck paths are relative to libs.tech/klayout/tech/drc of the kit. The value
# file holds every value the main deck reads, and the extra rules print the
# same values in their messages.
VALUE_FILE = "rule_decks/sg13g2_tech_default.json"
MAIN       = "rule_decks"
EXTRA      = "rule_decks/sg13g2_maximal.drc"


@dataclass(frozen=True)
class Rule:
    name:  str      # as the deck prints it
    key:   str      # entry of the value file, or None where only the deck prints it
    value: float    # um, or um2 for areas
    deck:  str      # file that outputs the rule
    line:  int      # line of that file


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

TABLE = [
    # Activ
    Rule("Act.a",  "Act_a",   0.15,  f"{MAIN}/feol/5_5_activ.drc",      32),
    Rule("Act.b",  "Act_b",   0.21,  f"{MAIN}/feol/5_5_activ.drc",      39),
    Rule("Act.c",  "Act_c",   0.23,  EXTRA,                           2074),
    Rule("Act.d",  "Act_d",   0.122, EXTRA,                           2077),

    # GatPoly
    Rule("Gat.a",  "Gat_a",   0.13,  f"{MAIN}/feol/5_8_gatpoly.drc",    32),
    Rule("Gat.b",  "Gat_b",   0.18,  f"{MAIN}/feol/5_8_gatpoly.drc",    39),
    Rule("Gat.c",  "Gat_c",   0.18,  EXTRA,                           2127),
    Rule("Gat.d",  "Gat_d",   0.07,  f"{MAIN}/feol/5_8_gatpoly.drc",    46),
    Rule("Gat.e",  "Gat_e",   0.09,  EXTRA,                           2131),

    # Cont
    Rule("Cnt.a",  "Cnt_a",   0.16,  f"{MAIN}/feol/5_14_cont.drc",      35),
    Rule("Cnt.b",  "Cnt_b",   0.18,  f"{MAIN}/feol/5_14_cont.drc",      42),
    Rule("Cnt.c",  "Cnt_c",   0.07,  f"{MAIN}/feol/5_14_cont.drc",      51),
    Rule("Cnt.d",  "Cnt_d",   0.07,  f"{MAIN}/feol/5_14_cont.drc",      75),
    Rule("Cnt.e",  "Cnt_e",   0.14,  f"{MAIN}/feol/5_14_cont.drc",      83),
    Rule("Cnt.f",  "Cnt_f",   0.11,  EXTRA,                           2263),

    # Metal1
    Rule("M1.a",   "M1_a",    0.16,  f"{MAIN}/beol/5_16_metal1.drc",    32),
    Rule("M1.b",   "M1_b",    0.18,  f"{MAIN}/beol/5_16_metal1.drc",    39),
    Rule("M1.c1",  "M1_c1",   0.05,  EXTRA,                           2322),
    Rule("M1.d",   "M1_d",    0.09,  EXTRA,                           2325),
    Rule("M1.e",   "M1_e",    0.22,  f"{MAIN}/beol/5_16_metal1.drc",    51),
    Rule("M1.e",   "M1_e_w",  0.30,  f"{MAIN}/beol/5_16_metal1.drc",    51),

    # Via1 and Metal2
    Rule("V1.a",   "V1_a",    0.19,  f"{MAIN}/beol/5_19_via1.drc",      37),
    Rule("V1.b",   "V1_b",    0.22,  f"{MAIN}/beol/5_19_via1.drc",      47),
    Rule("V1.c",   "V1_c",    0.01,  f"{MAIN}/beol/5_19_via1.drc",      55),
    Rule("V1.c1",  "V1_c1",   0.05,  EXTRA,                           2457),
    Rule("M2.a",   "Mn_a",    0.20,  f"{MAIN}/beol/5_17_metaln.drc",    41),
    Rule("M2.b",   "Mn_b",    0.21,  f"{MAIN}/beol/5_17_metaln.drc",    48),
    Rule("M2.c1",  None,      0.05,  EXTRA,                           2335),
    Rule("M2.d",   "Mn_d",    0.144, EXTRA,                           2338),

    # NWell
    Rule("NW.a",   "NW_a",    0.62,  EXTRA,                           2024),
    Rule("NW.b",   "NW_b",    0.62,  f"{MAIN}/feol/5_1_nwell.drc",      33),
    Rule("NW.c",   "NW_c",    0.31,  EXTRA,                           2027),
    Rule("NW.d",   "NW_d",    0.31,  EXTRA,                           2033),
    Rule("NW.e",   "NW_e",    0.24,  EXTRA,                           2039),
    Rule("NW.f",   "NW_f",    0.24,  EXTRA,                           2047),

    # pSD
    Rule("pSD.a",  "pSD_a",   0.31,  EXTRA,                           2156),
    Rule("pSD.b",  "pSD_b",   0.31,  EXTRA,                           2159),
    Rule("pSD.c",  "pSD_c",   0.18,  EXTRA,                           2162),
    Rule("pSD.c1", "pSD_c1",  0.03,  f"{MAIN}/feol/5_10_psd.drc",       34),
    Rule("pSD.d",  "pSD_d",   0.18,  EXTRA,                           2165),
    Rule("pSD.d1", "pSD_d1",  0.03,  EXTRA,                           2168),
    Rule("pSD.i",  "pSD_i",   0.30,  EXTRA,                           2191),
    Rule("pSD.j",  "pSD_j",   0.30,  EXTRA,                           2197),
    Rule("pSD.k",  "pSD_k",   0.25,  EXTRA,                           2203),

    # Latch-up
    Rule("LU.a",   "LU_a",   20.0,   EXTRA,                           2840),
    Rule("LU.b",   "LU_b",   20.0,   f"{MAIN}/feol/7_2_latchup.drc",    41),
]

# Routing pitches come from the kit's technology LEF, not from the DRC deck.
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@dataclass(frozen=True)
class Pitch:
    layer: str
    value: float
    line:  int


PITCHES = [
    Pitch("Metal1", 0.42,  73),
    Pitch("Metal2", 0.48, 116),
]


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------

def value(key, table=None):
    """Value of one value-file key."""
    for rule in table if table is not None else TABLE:
        if rule.key == key:
            return rule.value
    raise KeyError(f"no rule with key {key}")


def pitch(layer, pitches=None):
    for entry in pitches if pitches is not None else PITCHES:
        if entry.layer == layer:
            return entry.value
    raise KeyError(f"no pitch for {layer}")


class Rules:
    """Rule values by value-file key, with one key replaceable for tests."""

    def __init__(self, table=None, pitches=None, **override):
        self.table   = list(table if table is not None else TABLE)
        self.pitches = list(pitches if pitches is not None else PITCHES)
        self.override = override

    def __getitem__(self, key):
        if key in self.override:
            return self.override[key]
        return value(key, self.table)

    def named(self, name):
        """Value of a rule that only the deck prints."""
        if name in self.override:
            return self.override[name]
        for rule in self.table:
            if rule.name == name and rule.key is None:
                return rule.value
        raise KeyError(f"no rule {name} without a value-file key")

    def pitch(self, layer):
        key = f"pitch_{layer}"
        if key in self.override:
            return self.override[key]
        return pitch(layer, self.pitches)
