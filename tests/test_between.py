# ==============================================================================
# test_between.py  Constraint tables read between points against searches
# ==============================================================================

import math
from pathlib import Path

import pytest

from muster.char import corners as C
from muster.char import between, flop, pool, readback, sequential
from muster.char.between import BetweenError
from muster.char.readback import Case

KEY   = ("ELFF_NAND2", "typ_1p20V_25C", "setup", "A", "rise")
POINT = (0.225, 0.0186)


def entry(searched, read):
    return between.compare({KEY: {POINT: searched}}, {KEY: {POINT: read}})[0]


# ------------------------------------------------------------------------------
# Points and tolerance
# ------------------------------------------------------------------------------

def test_midpoints_of_each_interval():
    assert between.midpoints((0.0186, 0.35)) == (0.0186, 0.1843, 0.35)
    assert between.midpoints((1.0, 0.1, 2.5)) == (0.1, 0.55, 1.0, 1.75, 2.5)


# 5% of 0.1 ns is 5 ps, and 2 ps stands below 40 ps
@pytest.mark.parametrize("searched, read, share", [
    (0.1,   0.1049,  0.98),
    (0.1,   0.1051,  1.02),
    (0.1,   0.0951,  -0.98),
    (0.1,   0.0949,  -1.02),
    (0.01,  0.0119,  0.95),
    (0.01,  0.0121,  1.05),
    (-0.01, -0.0121, -1.05),
    (-0.2,  -0.2101, -1.01),
])
def test_tolerance_edges(searched, read, share):
    assert entry(searched, read)["share"] == pytest.approx(share, abs=1e-6)


def test_missing_reading_fails():
    with pytest.raises(BetweenError, match="no reading of ELFF_NAND2"):
        between.compare({KEY: {POINT: 0.1}}, {})
    with pytest.raises(BetweenError, match=r"at \(0.225, 0.0186\) ns"):
        between.compare({KEY: {POINT: 0.1}}, {KEY: {(0.225, 0.35): 0.1}})


@pytest.mark.parametrize("searched, read", [(math.nan, 0.1), (0.1, math.inf)])
def test_unfinished_figure_fails(searched, read):
    with pytest.raises(BetweenError, match="is not finite"):
        entry(searched, read)


# ------------------------------------------------------------------------------
# Worst side state and summary
# ------------------------------------------------------------------------------

def sweep_rows(values):
    """One sweep's row whose point k ends at values[k] (ns)."""
    row = {"broken": 0.0}
    for k, value in enumerate(values):
        count = round(value / (flop.FINE * 1e9))
        row.update({f"reference{k}": 1e-10, f"passhigh{k}": 1.0, f"passlow{k}": 0.0, f"shifts{k}": 0.0,
                    f"highcount{k}": float(count), f"lowcount{k}": float(count - 1)})
    return [row]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_stands_in_either_order(order):
    sides = [sweep_rows([0.1, 0.3125]), sweep_rows([0.2, 0.25])]
    readers = [("sweep", "hold", "D0", "rise", 0, f"side{k}") for k in order]
    found = between.worst_tables([("ELFF_MUX2", "typ_1p20V_25C", readers)], [sides[k] for k in order],
                                 (0.0186, 0.1), (0.0186,))
    assert found[("ELFF_MUX2", "typ_1p20V_25C", "hold", "D0", "rise")] == {(0.0186, 0.0186): 0.2,
                                                                           (0.1, 0.0186): 0.3125}


def test_result_count_must_match():
    readers = [("sweep", "hold", "D0", "rise", 0, "side0")]
    with pytest.raises(BetweenError, match="2 results for 1 jobs"):
        between.worst_tables([("ELFF_MUX2", "typ_1p20V_25C", readers)],
                             [sweep_rows([0.1]), sweep_rows([0.1])], (0.0186,), (0.0186,))


def test_failed_search_fails():
    rows = sweep_rows([0.1])
    rows[0]["passlow0"] = 1.0
    with pytest.raises(Exception, match="works already"):
        sequential.constraint_values([("sweep", "hold", "D0", "rise", 0, "side0")], [rows], 1)


def entries(pairs):
    found = []
    for data_slew, searched, read in pairs:
        key = {KEY: {(data_slew, 0.0186): searched}}
        found += between.compare(key, {KEY: {(data_slew, 0.0186): read}})
    return found


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_summary_finds_the_greatest_either_way(order):
    pairs = [(0.225, 0.1, 0.108), (0.675, 0.2, 0.185), (1.75, 1.0, 1.02)]
    rows = between.summary(entries([pairs[k] for k in order]), (0.0186, 0.35), (0.0186, 0.35))
    row = rows[("ELFF_NAND2", "typ_1p20V_25C", "setup")]
    assert row["points"] == 3 and row["past"] == 2
    assert row["high"]["data_slew"] == 0.225 and row["high"]["share"] == pytest.approx(1.6)
    assert row["low"]["data_slew"] == 0.675 and row["low"]["share"] == pytest.approx(-1.5)


def test_summary_leaves_out_grid_points():
    rows = between.summary(entries([(0.35, 0.1, 0.2), (0.225, 0.1, 0.1)]), (0.0186, 0.35), (0.0186, 0.35))
    assert rows[("ELFF_NAND2", "typ_1p20V_25C", "setup")]["past"] == 0
    assert between.grid_mismatches(entries([(0.35, 0.1, 0.2)]), (0.0186, 0.35), (0.0186, 0.35))


# ------------------------------------------------------------------------------
# Committed Liberty between its points
# ------------------------------------------------------------------------------

ROOT      = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted"
MISS      = "miss:liberty:constraint_between"

# Two readings past the tolerance, the largest under the search on the data
# axis and one at the CLK middle, and a slow hold within it.
BETWEEN = [("ELFF_MUX2",  "slow_1p08V_125C", Case("setup", "S",  "fall", 0.675, 0.35),  True),
           ("ELFF_NAND2", "typ_1p20V_25C",   Case("hold",  "A",  "rise", 1.0,   0.1843), True),
           ("ELFF_MUX2",  "slow_1p08V_125C", Case("hold",  "D0", "fall", 1.75,  0.35),  False)]


def pending_rows():
    return [row.split()[0] for row in (ROOT / "signoff" / "pending").read_text().splitlines() if row.strip()]


@pytest.mark.parametrize("cell, corner, case, past", BETWEEN, ids=[f"{c}:{k}:{x.name}" for c, k, x, _ in BETWEEN])
def test_reading_between_points_agrees_with_a_search(cell, corner, case, past, tmp_path, request):
    if past and MISS in pending_rows():
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISS))
    data_slews = (*[slew for slew in C.CONSTRAINT_DATA_SLEWS if slew < case.data_slew], case.data_slew)
    jobs, blocks = between.plan([cell], [corner], EXTRACTED, tmp_path, data_slews, (case.clock_slew,))
    prefix = f"{case.kind}_{case.pin}_side"
    chosen = [k for k, job in enumerate(jobs) if job.folder.name.startswith(prefix)
              and job.folder.name.endswith(f"_{case.edge}_clock0")]
    readers = [blocks[0][2][k] for k in chosen]
    results = pool.run([jobs[k] for k in chosen])
    searched = between.worst_tables([(cell, corner, readers)], results, data_slews, (case.clock_slew,))
    key = (cell, corner, case.kind, case.pin, case.edge)
    searched = {key: {(case.data_slew, case.clock_slew): searched[key][(case.data_slew, case.clock_slew)]}}
    read = readback.read(cell, ROOT / "lib" / f"muster_{corner}.lib", [case], tmp_path / "sta")
    found = between.compare(searched, {key: {(case.data_slew, case.clock_slew): read[case]}})[0]
    assert abs(found["share"]) <= 1, f"read {found['read'] * 1000:.1f} ps, searched {found['searched'] * 1000:.1f} ps"
