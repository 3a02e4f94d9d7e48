# ==============================================================================
# test_reports.py  Area and transistor-count reports
# ==============================================================================

import json
import os
from pathlib import Path

import gdstk
import pytest

from muster.reports import area, transistors
from muster.reports.area import AreaError
from muster.reports.transistors import CountError
from muster.tech import layers as L

ROOT   = Path(__file__).parents[1]
HEIGHT = 3.36

# widths typed from the kit LEF, every cell 3.78 um high
KIT = {"sg13g2_nand2_1": 1.92, "sg13g2_mux2_1": 4.80, "sg13g2_dfrbp_1": 13.92}


# ------------------------------------------------------------------------------
# Synthetic views
# ------------------------------------------------------------------------------

def macro(name, size):
    return [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", size, "  PIN A",
            "    DIRECTION INPUT ;", "  END A", f"END {name}", ""]


def write_kit(path, widths=KIT, size=None):
    lines = ["VERSION 5.7 ;", ""]
    for name, width in widths.items():
        lines += macro(name, size or f"  SIZE {width} BY 3.78 ;")
    path.write_text("\n".join(lines + ["END LIBRARY", ""]))
    return path


def write_cell(folder, name, width, size=None, boundary=None):
    """A cell LEF and a GDS whose prBoundary is boundary (the LEF size when None)."""
    (folder / "lef").mkdir(exist_ok=True)
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "lef" / f"{name}.lef").write_text(
        "\n".join(["VERSION 5.7 ;", ""] + macro(name, size or f"  SIZE {width} BY {HEIGHT} ;")))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), boundary or (width, HEIGHT), layer=L.PR_BOUNDARY[0],
                             datatype=L.PR_BOUNDARY[1]))
    cell.add(gdstk.rectangle((-0.31, 1.5), (width + 0.31, HEIGHT + 0.31), layer=L.NWELL[0],
                             datatype=L.NWELL[1]))
    library.write_gds(str(folder / "gds" / f"{name}.gds"))


@pytest.fixture
def views(tmp_path):
    (tmp_path / "site.lef").write_text(
        "SITE MusterSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.36 ;\nEND MusterSite\n")
    write_kit(tmp_path / "kit.lef")
    (tmp_path / "pending").write_text("elff:goals:ELFF_NAND2.area_um2      over its limit by sites\n")
    return tmp_path


def measure(folder, cells, kit=None):
    return area.measure(cells, folder / "lef", folder / "gds", folder / "site.lef",
                        kit or folder / "kit.lef")


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells", [["ELFF_NAND2", "ELFF_MUX2"], ["ELFF_MUX2", "ELFF_NAND2"]])
def test_worst_is_largest_ratio_in_either_order(views, cells):
    # ELFF_MUX2 is the larger cell, but ELFF_NAND2 has the larger ratio
    write_cell(views, "ELFF_NAND2", 15.36)
    write_cell(views, "ELFF_MUX2", 17.76)
    assert area.worst(measure(views, cells)).cell == "ELFF_NAND2"


def test_ratio_by_hand(views):
    write_cell(views, "ELFF_NAND2", 15.36)
    entry = measure(views, ["ELFF_NAND2"])[0]

    # 32 sites of 0.48 x 3.36 against (1.92 + 13.92) x 3.78
    cell = 15.36 * 3.36
    pair = (1.92 + 13.92) * 3.78
    assert float(entry.area) / 1e6 == pytest.approx(51.6096, abs=1e-9)
    assert float(entry.kit.area) / 1e6 == pytest.approx(59.8752, abs=1e-9)
    assert float(entry.ratio) == pytest.approx(cell / pair, abs=1e-6)
    assert float(entry.limit) / 1e6 == pytest.approx(0.75 * pair, abs=1e-9)
    assert entry.spare == 27 - 32


@pytest.mark.parametrize("width, missed, spare", [(13.366, True, -1), (13.365, False, 0),
                                                  (13.364, False, 0)])
def test_limit_edge_to_the_nm(views, width, missed, spare):
    # 0.75 x 59.8752 um2 is exactly 13.365 x 3.36 um
    write_cell(views, "ELFF_NAND2", width)
    entry = measure(views, ["ELFF_NAND2"])[0]
    assert entry.miss is missed
    assert entry.spare == spare


def test_baseline_is_never_a_miss(views):
    write_cell(views, "DDFF_ELM_NAND2", 15.36)
    entry = measure(views, ["DDFF_ELM_NAND2"])[0]
    assert entry.ratio > area.LIMIT
    assert not entry.miss


def test_kit_without_macro_fails(views):
    kit = write_kit(views / "short.lef", {"sg13g2_nand2_1": 1.92, "sg13g2_dfrbp_1": 13.92})
    write_cell(views, "ELFF_MUX2", 17.76)
    with pytest.raises(AreaError, match="no MACRO sg13g2_mux2_1"):
        measure(views, ["ELFF_MUX2"], kit)


@pytest.mark.parametrize("size", ["  SIZE 15.36 BY ;", "  SIZE 15.36 3.36 ;", "  SIZE 15,36 BY 3.36 ;",
                                  "  SIZE 15.3601 BY 3.36 ;", "  SIZE 0 BY 3.36 ;"])
def test_garbled_cell_size_fails(views, size):
    write_cell(views, "ELFF_NAND2", 15.36, size=size)
    with pytest.raises(AreaError):
        measure(views, ["ELFF_NAND2"])


def test_garbled_kit_size_fails(views):
    kit = write_kit(views / "garbled.lef", size="  SIZE 1.92 BY x ;")
    write_cell(views, "ELFF_NAND2", 15.36)
    with pytest.raises(AreaError, match="not a number"):
        measure(views, ["ELFF_NAND2"], kit)


def test_missing_size_fails(views):
    write_cell(views, "ELFF_NAND2", 15.36, size="  SYMMETRY X Y ;")
    with pytest.raises(AreaError, match="no SIZE line"):
        measure(views, ["ELFF_NAND2"])


@pytest.mark.parametrize("missing", ["lef/ELFF_NAND2.lef", "gds/ELFF_NAND2.gds", "site.lef", "kit.lef"])
def test_missing_file_fails(views, missing):
    write_cell(views, "ELFF_NAND2", 15.36)
    (views / missing).unlink()
    with pytest.raises(AreaError, match="missing"):
        measure(views, ["ELFF_NAND2"])


def test_gds_box_against_lef_fails(views):
    write_cell(views, "ELFF_NAND2", 15.36, boundary=(15.361, HEIGHT))
    with pytest.raises(AreaError, match="differs from LEF SIZE"):
        measure(views, ["ELFF_NAND2"])


def test_gds_without_cell_fails(views):
    write_cell(views, "ELFF_NAND2", 15.36)
    write_cell(views, "ELFF_MUX2", 15.36)
    (views / "gds" / "ELFF_MUX2.gds").replace(views / "gds" / "ELFF_NAND2.gds")
    with pytest.raises(AreaError, match="no cell ELFF_NAND2"):
        measure(views, ["ELFF_NAND2"])


def write_record(folder, name, drawn, **changes):
    """A placement record whose parts add up to the drawn width in nm."""
    (folder / "placement").mkdir(exist_ok=True)
    parts = {"columns": 21, "devices": 35, "breaks": 6, "packed": drawn - 3000, "broken": 1500,
             "long": 1000, "spread": 400, "rounding": 100, "width": drawn}
    record = {"cell": name, "site": 480, "width": drawn, "narrowest": drawn - 480, "tried": 4,
              "breakdown": parts, "placer": "order search"}
    for key, value in changes.items():
        (parts if key in parts and key != "width" else record)[key] = value
    path = folder / "placement" / f"{name}.json"
    path.write_text(json.dumps(record))
    return path


def arguments(views, *cells):
    return ["--lef", str(views / "lef"), "--gds", str(views / "gds"), "--site", str(views / "site.lef"),
            "--kit-lef", str(views / "kit.lef"), "--cdl", str(ROOT / "cdl"), "--pending", str(views / "pending"),
            "--placement", str(views / "placement"), "--out", str(views / "area.md"), *cells]


def run(views, *cells):
    for cell in cells:
        if not (views / "placement" / f"{cell}.json").exists():
            write_record(views, cell, area.lef_size(views / "lef" / f"{cell}.lef", cell).width)
    return area.main(arguments(views, *cells)), views / "area.md"


def test_miss_without_pending_row_fails(views):
    write_cell(views, "ELFF_NAND2", 15.36)
    write_cell(views, "ELFF_MUX2", 17.76)
    assert run(views, "ELFF_NAND2") == (0, views / "area.md")
    (views / "area.md").unlink()

    code, out = run(views, "ELFF_NAND2", "ELFF_MUX2")
    assert code == 1
    assert not out.exists()


def test_report_writes_generated_document(views):
    write_cell(views, "ELFF_NAND2", 15.36)
    code, out = run(views, "ELFF_NAND2")
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- area.md  generated by make reports")
    assert "| elff:goals:ELFF_NAND2.area_um2 | ELFF_NAND2 | 6.7032 |" in text


def test_kit_pairs_of_the_installed_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the kit for this test"
    kit = Path(root) / area.KIT_LEF
    nand2 = area.kit_pair(kit, area.PAIRS["ELFF_NAND2"])
    mux2 = area.kit_pair(kit, area.PAIRS["ELFF_MUX2"])
    assert round(nand2.area / 1e6, 3) == 59.875
    assert round(mux2.area / 1e6, 3) == 70.762


# ------------------------------------------------------------------------------
# Width breakdown
# ------------------------------------------------------------------------------

def test_breakdown_section_by_hand(views):
    # 28 sites against a limit of 27.84, so 27 whole sites and one to lose
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440)
    code, out = run(views, "ELFF_NAND2")
    assert code == 0
    text = out.read_text()
    assert "## 3. Area Breakdown" in text and "## 4. Transistor Count" in text
    # the order search's column of main e865618 first, this record's second
    assert "| drawn (sites) | 28 | 28 |" in text and "| narrowest placement (sites) | 28 | 27 |" in text
    assert "| device columns at the shortest length with shared contacts, sides included | 21.94 | 21.75 |" in text
    assert "| limit, whole sites | 27 | 27 |" in text and "| sites to lose | 1 | 1 |" in text
    assert "| drawn from | order search | order search |" in text


@pytest.mark.parametrize("width, lose", [(12960, "0"), (13440, "1")])
def test_sites_to_lose_at_the_limit(views, width, lose):
    write_cell(views, "ELFF_NAND2", width / 1000)
    write_record(views, "ELFF_NAND2", width)
    code, out = run(views, "ELFF_NAND2")
    assert code == 0
    assert f"| sites to lose | 1 | {lose} |" in out.read_text()


EXACT  = {"status": "FEASIBLE", "sites": 27, "bound": 25}
FAILED = {"width": 12960, "error": "net QB not routed (still shared after 150 rounds) at columns [10800, 11185]"}


def test_exact_placer_rows_by_hand(views):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440, exact=EXACT, failed=FAILED, placer="exact placer")
    code, out = run(views, "ELFF_NAND2")
    assert code == 0
    text = out.read_text()
    assert "| exact placer, narrowest (sites) | none | 27 |" in text
    assert "| exact placer, proven lower bound (sites) | none | 25 |" in text
    assert "| drawn from | order search | exact placer |" in text
    assert f"| ELFF_NAND2 | 27 | {FAILED['error']} |" in text


# a bound equal to the width and a width equal to the drawn one are the limits
@pytest.mark.parametrize("exact, ok", [
    (dict(EXACT, bound=27), True),
    (dict(EXACT, bound=28), False),
    (dict(EXACT, sites=28, bound=25), True),
    (dict(EXACT, sites=29, bound=25), False),
    (dict(EXACT, bound=0), False),
    (dict(EXACT, status="UNKNOWN"), False),
    (dict(EXACT, status="OPTIMAL", bound=27), True),
])
def test_exact_placer_record_limits(views, capsys, exact, ok):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440, exact=exact, placer="exact placer")
    code, out = run(views, "ELFF_NAND2")
    assert (code == 0) is ok and out.exists() is ok
    if not ok:
        assert "exact placer" in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"placer": "beam"},                           "drawn by 'beam'"),
    ({"placer": None},                             "drawn by None"),
    ({"placer": "exact placer"},                   "no exact placer's width"),
    ({"exact": {"status": "FEASIBLE", "sites": 27}}, "cannot be read"),
    ({"exact": dict(EXACT, sites=27.5)},            "not a whole number"),
    ({"failed": {"width": 12960}},                 "cannot be read"),
    ({"failed": dict(FAILED, width="27")},          "not a whole number"),
])
def test_bad_exact_or_failed_record_fails(views, capsys, changes, message):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440, **changes)
    code, out = run(views, "ELFF_NAND2")
    assert code == 1 and not out.exists()
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"packed": 10441},         "add up to"),
    ({"width": 13920},          "the LEF gives"),
    ({"cell": "ELFF_MUX2"},     "not ELFF_NAND2"),
    ({"long": 1000.5},          "not a whole number"),
    ({"site": 470},             "the site LEF gives"),
    ({"narrowest": 13920},      "narrowest placement"),
])
def test_bad_record_fails(views, capsys, changes, message):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440, **changes)
    code, out = run(views, "ELFF_NAND2")
    assert code == 1 and not out.exists()
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "{", '{"cell": "ELFF_NAND2"}'])
def test_garbled_record_fails(views, capsys, text):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_NAND2", 13440).write_text(text)
    code, out = run(views, "ELFF_NAND2")
    assert code == 1 and not out.exists()
    assert "cannot be read" in capsys.readouterr().err


def test_missing_record_fails(views, capsys):
    write_cell(views, "ELFF_NAND2", 13.44)
    write_record(views, "ELFF_MUX2", 13440)
    assert area.main(arguments(views, "ELFF_NAND2")) == 1
    assert not (views / "area.md").exists()
    assert "is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def test_elff_nand2_count_by_hand():
    # NMOS 20: network A and B 2, stack NM1 NM2 2, clock delay 3 inverters and
    #   a NAND 5, X1 keeper inverter and NAND 3, X2 pull-down NM3 NM5 NM6 3,
    #   NM4 1, QB keeper inverter and NAND 3, driver 1
    # PMOS 15: PM0 1, clock delay 5, X1 keeper 3, PM1 1, PM2 1, QB keeper 3, driver 1
    count = transistors.count(ROOT / "cdl" / "ELFF_NAND2.cdl", "ELFF_NAND2")
    assert (count.nmos, count.pmos) == (20, 15)


def test_mux4_estimate_by_hand():
    # ELFF_MUX2 is 39 devices, 6 of them its network (4 series nMOS and the
    # select inverter); ELFF_MUX4 adds 12 series nMOS and two select inverters
    found = transistors.devices(ROOT / "cdl" / "ELFF_MUX2.cdl", "ELFF_MUX2")
    estimate = dict(transistors.mux4_estimate(found))
    assert estimate["ELFF_MUX4"].total == 39 - 6 + 12 + 4
    assert estimate["register of 4 ELFF_MUX4"].total == 4 * 49


CDL = """* test cell
.SUBCKT CELL A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
{line}
.ENDS CELL
"""


@pytest.mark.parametrize("line", ["MP0 Y A VDD VDD sg13_hv_pmos w=1u l=130n ng=1",
                                  "XI0 Y A VDD VSS sg13g2_inv_1",
                                  "R0 Y A 1k",
                                  "MP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n m=2",
                                  ".include other.cdl"])
def test_unknown_device_line_fails(tmp_path, line):
    path = tmp_path / "CELL.cdl"
    path.write_text(CDL.format(line=line))
    with pytest.raises(CountError):
        transistors.count(path, "CELL")


def test_known_devices_are_counted(tmp_path):
    path = tmp_path / "CELL.cdl"
    path.write_text(CDL.format(line="MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1"))
    count = transistors.count(path, "CELL")
    assert (count.nmos, count.pmos) == (1, 1)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(CountError, match="missing"):
        transistors.count(tmp_path / "ELFF_NAND2.cdl", "ELFF_NAND2")


def test_cdl_without_cell_fails(tmp_path):
    path = tmp_path / "CELL.cdl"
    path.write_text(CDL.format(line=""))
    with pytest.raises(CountError, match="no subcircuit OTHER"):
        transistors.count(path, "OTHER")
