# ==============================================================================
# test_template.py  Template values and their binding rules
# ==============================================================================

import pytest

from muster.tech.rules import Rules
from muster.tech.template import TEMPLATE, TemplateError, derive


# ------------------------------------------------------------------------------
# Planned values
# ------------------------------------------------------------------------------

def test_grid():
    assert (TEMPLATE.height, TEMPLATE.site, TEMPLATE.m1_pitch, TEMPLATE.m2_pitch) == (3360, 480, 420, 480)
    assert TEMPLATE.m2_track_x(0) == 240
    assert TEMPLATE.rail_width == 300


def test_finger_widths():
    assert TEMPLATE.nmos_max == 770
    assert TEMPLATE.pmos_max == 1160


def test_gate_pitches():
    assert (TEMPLATE.pitch_contacted, TEMPLATE.pitch_padded, TEMPLATE.pitch_plain) == (510, 395, 310)


def test_tap_pitch_and_distance():
    # LU.a and LU.b allow 20 um to a tie; a TAP is 0.96 um wide, so the centres
    # may lie 38.4 um apart and the flow's distance argument is half of that
    assert TEMPLATE.tap_pitch == 38400
    assert TEMPLATE.tap_distance == 19200


def test_wells_between_rows():
    assert TEMPLATE.nmos_top + 310 <= TEMPLATE.nwell_y <= TEMPLATE.pmos_bottom - 310
    assert TEMPLATE.nmos_top + 300 <= TEMPLATE.psd_y <= TEMPLATE.pmos_bottom - 300


# ------------------------------------------------------------------------------
# Values just past a limit
# ------------------------------------------------------------------------------

def test_wider_rail_fails():
    with pytest.raises(TemplateError, match="0.175 um from track 1"):
        derive(Rules(M1_e_w=0.33))


def test_rail_at_limit_passes():
    assert derive(Rules(M1_e_w=0.32)).rail_width == 320


def test_wider_spacing_moves_rail_limit():
    with pytest.raises(TemplateError, match="from track 1"):
        derive(Rules(M1_b=0.195))


def test_larger_contact_enclosure_shrinks_nmos():
    changed = derive(Rules(Cnt_e=0.15))
    assert changed.nmos_top == TEMPLATE.nmos_top - 10
    assert changed != TEMPLATE


def test_longer_latchup_reach_moves_taps():
    assert derive(Rules(LU_a=20.5, LU_b=20.5)).tap_distance == 19200
    assert derive(Rules(LU_a=19.6, LU_b=20.0)).tap_distance == 18240
    assert derive(Rules(LU_a=20.0, LU_b=19.6)).tap_distance == 18240


def test_wells_that_cannot_meet_fail():
    with pytest.raises(TemplateError, match="NWell and pSD"):
        derive(Rules(NW_c=0.45, NW_d=0.45))


def test_small_ptap_fails():
    with pytest.raises(TemplateError, match="least area"):
        derive(Rules(pSD_k=0.26))


def test_document_rows_name_rules():
    rows = TEMPLATE.rows()
    assert all(len(row) == 3 and row[2] for row in rows)
    assert ("tapcell -distance", "19.200", "LU.a, LU.b, half the pitch") in rows


# ------------------------------------------------------------------------------
# Template document
# ------------------------------------------------------------------------------

def document_rows(text):
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] not in ("Item",) and not set(cells[0]) <= {"-"}:
            rows.append(tuple(cells))
    return rows


def test_document_table_equals_derivation():
    from pathlib import Path
    text = (Path(__file__).parents[1] / "doc" / "template.md").read_text()
    assert document_rows(text) == TEMPLATE.rows()


def test_document_check_sees_a_changed_value():
    changed = "| rail width | 0.320 | M1.e width bound, M1.b to track 1 |"
    assert document_rows(changed) != [row for row in TEMPLATE.rows() if row[0] == "rail width"]
