# ==============================================================================
# test_energy.py  Liberty energy against a random sequence in ngspice
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.reports import energy as E

ROOT    = Path(__file__).parents[1]
BUILD   = ROOT / "build"
CORNERS = tuple(C.CORNERS)
FAULT   = ROOT / "tests" / "faults" / "liberty_drops_clock_power.patch"
TYPICAL = "typ_1p20V_25C"


def pending_misses():
    """Designs and corners whose comparison stands on a miss:energy row."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len("miss:energy:"):] for row in rows if row.startswith("miss:energy:")}


def key(entry, corner):
    return f"{entry.name.replace(' + ', '_').replace(' ', '_')}:{corner}"


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return E.simulate(E.DESIGNS, CORNERS, BUILD / "extracted", tmp_path_factory.mktemp("energy"))


def liberty_of(entry, corner, scratch, folder=BUILD / "lib"):
    return E.control_liberty(corner, scratch) if entry.liberty == "kit" else Path(folder) / f"muster_{corner}.lib"


# ------------------------------------------------------------------------------
# OpenSTA against ngspice, the kit pairs first
# ------------------------------------------------------------------------------

CASES = [(entry, corner) for corner in CORNERS for entry in sorted(E.DESIGNS, key=lambda d: d.liberty != "kit")]


@pytest.mark.parametrize("entry, corner", CASES, ids=[key(e, c) for e, c in CASES])
def test_opensta_agrees_with_ngspice(entry, corner, spice, tmp_path, request):
    if key(entry, corner) in pending_misses():
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"miss:energy:{key(entry, corner)}"))
    sta = E.opensta(entry, corner, liberty_of(entry, corner, tmp_path / "lib"), tmp_path / "sta")
    measured = spice[(entry.name, corner)]
    assert E.agrees(sta, measured), f"OpenSTA {sta * 1000:.1f} fJ against ngspice {measured * 1000:.1f} fJ"


def test_liberty_without_clock_power_is_caught(spice, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", ".venv-kpex", "build", ".git"))
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULT)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "muster.views.liberty", "--results", str(BUILD / "char"),
                             "--out", "lib", "INV_1", "TAP", "FILL1", "ELFF_NAND2", "DDFF_ELM_NAND2", "ELFF_MUX2"],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    entry = E.design("ELFF_MUX2")
    sta = E.opensta(entry, TYPICAL, copy / "lib" / f"muster_{TYPICAL}.lib", tmp_path / "sta")
    assert not E.agrees(sta, spice[(entry.name, TYPICAL)])


def test_default_groups_count_twice_in_opensta(tmp_path):
    # The kit pair's CLK energy with and without the groups that have no when
    entry = E.design("nand2_1 + dfrbp_1")
    installed = E.opensta(entry, TYPICAL, E.kit_liberty(TYPICAL), tmp_path / "installed")
    states = E.opensta(entry, TYPICAL, E.control_liberty(TYPICAL, tmp_path / "lib"), tmp_path / "states")
    assert installed > 1.3 * states


# ------------------------------------------------------------------------------
# Sequence and comparison
# ------------------------------------------------------------------------------

def test_each_data_pin_toggles_about_half_the_cycles():
    levels = E.sequence(("D0", "D1", "S"))
    assert len(levels) == E.CYCLES + 1
    for pin in ("D0", "D1", "S"):
        toggles = sum(a[pin] != b[pin] for a, b in zip(levels, levels[1:]))
        assert 0.35 * E.CYCLES <= toggles <= 0.65 * E.CYCLES


def test_sequence_is_fixed_by_its_seed():
    assert E.sequence(("A", "B")) == E.sequence(("A", "B"))
    assert E.sequence(("A", "B")) != E.sequence(("A", "B"), seed=E.SEED + 1)


@pytest.mark.parametrize("sta, expected", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_agreement_limit_either_side(sta, expected):
    assert E.agrees(sta, 1.0) is expected


@pytest.mark.parametrize("spice", [0.0, -1.0])
def test_energy_that_is_not_positive_fails(spice):
    with pytest.raises(E.EnergyError, match="is not positive"):
        E.agrees(1.0, spice)


def test_vcd_counts_the_sequence_toggles():
    entry = E.design("nand2_1 + dfrbp_1")
    levels = E.sequence(entry.data)
    text = E.vcd(entry, levels)
    codes = {line.split()[4]: line.split()[3] for line in text.splitlines() if line.startswith("$var")}
    changes = [line for line in text.split("$dumpvars")[1].split("$end", 1)[1].splitlines()
               if line and line[0] in "01"]
    count = lambda net: sum(line[1:] == codes[net] for line in changes)
    outputs = E.expected(entry, levels)
    assert count("CLK") == 2 * E.CYCLES
    assert count("QN") == sum(a != b for a, b in zip(outputs, outputs[1:]))
    assert count("A") == sum(a["A"] != b["A"] for a, b in zip(levels, levels[1:]))
    assert count("RN") == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(E.EnergyError, match="extracted netlist .* is missing"):
        E.simulate([E.design("ELFF_NAND2")], [TYPICAL], tmp_path, tmp_path / "run")


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (ELFF_NAND2) {\n")
    with pytest.raises(E.EnergyError, match="OpenSTA failed"):
        E.opensta(E.design("ELFF_NAND2"), TYPICAL, broken, tmp_path / "sta")


def test_unknown_design_fails():
    with pytest.raises(E.EnergyError, match="no design nokit"):
        E.design("nokit")


# ------------------------------------------------------------------------------
# Default groups
# ------------------------------------------------------------------------------

LIBERTY = """cell (X) {
    pin (CLK) {
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("1");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("2");
        }
      }
    }
    pin (Q) {
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("3");
        }
      }
    }
}
"""


def test_only_groups_without_when_or_related_pin_are_left_out():
    text = E.without_default_groups(LIBERTY)
    assert 'values ("1")' in text and 'values ("3")' in text and 'values ("2")' not in text
    assert text.count("{") == text.count("}")


def test_unclosed_group_fails():
    with pytest.raises(E.EnergyError, match="not closed"):
        E.without_default_groups(LIBERTY.rsplit("}", 3)[0])
