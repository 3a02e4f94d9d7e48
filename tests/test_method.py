# ==============================================================================
# test_method.py  Characterisation methods, their cost and comparison
# ==============================================================================

import json
import re
from pathlib import Path

import pytest

from muster.char import compare as K
from muster.char import cost, engine, flop, measure, pool, sequential
from muster.char.pool import CharError
from muster.circuits import library

# ------------------------------------------------------------------------------
# Liberty comparison
# ------------------------------------------------------------------------------

SETUP_STEP = flop.bracket(0.1)     # ns, the widest final bracket of a 0.1 ns setup


def liberty(delay=0.5, setup=0.1, energy=0.02, capacitance=0.003, leakage=700.0, pulse=0.5, extra=""):
    return f"""library (muster_typ_1p20V_25C) {{
  time_unit : "1ns";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (constraint_2x2) {{
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.35");
  }}
  cell (ELFF_MUX2) {{
    cell_leakage_power : {leakage};
    leakage_power () {{
      when : "!CLK";
      value : {leakage};
    }}
    pin (D0) {{
      direction : input;
      capacitance : {capacitance};
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {{
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \\
            "{setup}, 0.2", \\
            "0.3, 0.4" \\
          );
        }}
      }}
    }}
    pin (CLK) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_clock) {{
          index_1 ("0.0186, 0.35");
          values ("0.4, {pulse}");
        }}
      }}
      internal_power () {{
        when : "!D0";
        rise_power (passive_clock) {{
          index_1 ("0.0186, 0.35");
          values ("{energy}, 0.03");
        }}
      }}
    }}
    pin (Q) {{
      direction : output;
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {{
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.01");
          values ("{delay}, 0.6", "0.7, 0.8");
        }}
      }}
      {extra}
    }}
  }}
}}
"""


def entries_of(text, tmp_path, name="a.lib"):
    path = tmp_path / name
    path.write_text(text)
    return K.read(path)


def missed(tmp_path, **changed):
    reference = entries_of(liberty(), tmp_path, "reference.lib")
    new = entries_of(liberty(**changed), tmp_path, "new.lib")
    misses, _ = K.compare(reference, new)
    return misses


def test_equal_files_have_no_miss(tmp_path):
    assert missed(tmp_path) == []


def test_every_kind_is_read(tmp_path):
    found = entries_of(liberty(), tmp_path)
    kinds = {entry.kind for entry in found.values()}
    assert kinds == {"delay", "constraint", "energy", "capacitance", "leakage", "attribute"}
    assert found["cell(ELFF_MUX2)/pin(D0)/timing()[related_pin=CLK;timing_type=setup_rising]/"
                 "rise_constraint(constraint_2x2)/values[1][0]"].value == 0.3


# a case just inside and one just past each tolerance, each above and below the reference
@pytest.mark.parametrize("field, inside, past", [
    ("delay",       0.5 * 1.049,              0.5 * 1.051),
    ("delay",       0.5 * 0.951,              0.5 * 0.949),
    ("setup",       0.1 + 1.0005 * SETUP_STEP, 0.1 + 1.01 * SETUP_STEP),
    ("setup",       0.1 - 0.99 * SETUP_STEP,  0.1 - 1.01 * SETUP_STEP),
    ("energy",      0.02 * 1.049,             0.02 * 1.051),
    ("energy",      0.02 * 0.951,             0.02 * 0.949),
    ("capacitance", 0.003 * 1.049,            0.003 * 1.051),
    ("leakage",     700.0 * 0.951,            700.0 * 0.949),
])
def test_tolerance_edges(tmp_path, field, inside, past):
    assert missed(tmp_path, **{field: inside}) == []
    found = missed(tmp_path, **{field: past})
    assert found and all(miss.why.endswith("of its tolerance") for miss in found)


def test_short_delay_has_a_two_picosecond_floor(tmp_path):
    reference = entries_of(liberty(delay=0.01), tmp_path, "reference.lib")
    assert K.compare(reference, entries_of(liberty(delay=0.0119), tmp_path, "inside.lib"))[0] == []
    assert K.compare(reference, entries_of(liberty(delay=0.0121), tmp_path, "past.lib"))[0]


def test_pulse_step_follows_the_slew_of_its_entry(tmp_path):
    found = entries_of(liberty(), tmp_path)
    key = "cell(ELFF_MUX2)/pin(CLK)/timing()[related_pin=CLK;timing_type=min_pulse_width]/" \
          "rise_constraint(pulse_clock)/values[0][{}]"
    sharp, slow = found[key.format(0)].step, found[key.format(1)].step
    assert sharp == pytest.approx((1.2 + 0.0186 / 0.6) / 64)
    assert slow == pytest.approx((1.2 + 0.35 / 0.6) / 64)


def test_largest_deviation_is_found_in_either_order(tmp_path):
    reference = entries_of(liberty(), tmp_path, "reference.lib")
    for first, second in ((1.02, 1.04), (1.04, 1.02)):
        new = entries_of(liberty(delay=0.5 * first, energy=0.02 * second), tmp_path, "new.lib")
        _, summary = K.compare(reference, new)
        assert summary["delay"][1] == pytest.approx((first - 1) / 0.05, rel=1e-6)
        assert summary["energy"][1] == pytest.approx((second - 1) / 0.05, rel=1e-6)


def test_table_missing_from_one_side_is_a_miss(tmp_path):
    extra = """timing () {
        related_pin : "RN";
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186");
          index_2 ("0.001");
          values ("0.3");
        }
      }"""
    with_table = entries_of(liberty(extra=extra), tmp_path, "with.lib")
    without = entries_of(liberty(), tmp_path, "without.lib")
    for reference, new, why in ((with_table, without, "missing from the new file"),
                                (without, with_table, "missing from the reference file")):
        misses, _ = K.compare(reference, new)
        assert any(miss.why == why and "related_pin=RN" in miss.key for miss in misses)


def test_changed_index_is_a_miss(tmp_path):
    reference = entries_of(liberty(), tmp_path, "reference.lib")
    new = entries_of(liberty().replace('index_1 ("0.0186, 0.1")', 'index_1 ("0.0186, 0.2")'), tmp_path, "new.lib")
    misses, _ = K.compare(reference, new)
    assert [miss.why for miss in misses] == ["attributes differ"]


@pytest.mark.parametrize("text, match", [
    (liberty()[:-40], "not closed|expected"),
    (liberty().replace('"0.3, 0.4"', '"0.3, zero"'), "not a number"),
    (liberty().replace("capacitance : 0.003;", "capacitance : 0.003"), "has no ';'|neither"),
    ("", "empty"),
])
def test_garbled_liberty_fails(tmp_path, text, match):
    with pytest.raises(K.CompareError, match=match):
        entries_of(text, tmp_path)


def test_constraint_without_its_index_fails(tmp_path):
    text = liberty().replace('index_1 ("0.0186, 0.35");\n          values ("0.4', 'values ("0.4')
    with pytest.raises(K.CompareError, match="no index_1 value"):
        entries_of(text, tmp_path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(K.CompareError, match="is missing"):
        K.read(tmp_path / "nokit.lib")


def test_unknown_table_fails(tmp_path):
    with pytest.raises(K.CompareError, match="no figure kind"):
        entries_of(liberty().replace("cell_rise (delay_5x5)", "ocv_sigma_cell_rise (delay_5x5)"), tmp_path)


# ------------------------------------------------------------------------------
# Effort and cost of the jobs
# ------------------------------------------------------------------------------

def test_effort_counts_loops():
    deck = "\n".join(["* title", ".control", "tran 1e-11 1e-8",
                      "foreach load 1 2 3", "  tran 2e-11 2e-8", "end",
                      "while count < 6", "  tran 1e-11 1e-9", "  if pass", "    let x = 1", "  end", "end",
                      ".endc"])
    span, steps = pool.effort(deck)
    assert span == pytest.approx(1e-8 + 3 * 2e-8 + 6 * 1e-9)
    assert steps == pytest.approx(1000 + 3 * 1000 + 6 * 100)


@pytest.mark.parametrize("deck, match", [("* t\nforeach load 1 2\ntran 1e-11 1e-9\n", "unclosed"),
                                         ("* t\ntran 1e-11 1e-9\nend\n", "without a loop"),
                                         ("* t\ntran 1e-11\n", "unparsed")])
def test_garbled_deck_effort_fails(deck, match):
    with pytest.raises(CharError, match=match):
        pool.effort(deck)


def test_effort_takes_the_largest_step_where_given():
    assert pool.effort("* t\ntran 1e-12 2e-8 0 2e-11\n") == (pytest.approx(2e-8), pytest.approx(1000))


def test_effort_of_a_variable_transient_is_unknown():
    assert pool.effort("* t\ntran $&step $&stop\n") == (None, None)


@pytest.mark.parametrize("name, kind", [("ELFF_MUX2/typ_1p20V_25C/setup_D0_side0_rise_01", "setup and hold"),
                                        ("ELFF_MUX2/typ_1p20V_25C/CLK_Q_slew2_load3", "clock arc"),
                                        ("ELFF_MUX2/typ_1p20V_25C/CLK_Q_slew2", "clock arc"),
                                        ("ELFF_NAND2/typ_1p20V_25C/RN_QN_slew0_load0", "clear arc"),
                                        ("ELFF_NAND2/slow_1p08V_125C/clock_low_1_slew1", "pulse width"),
                                        ("ELFF_NAND2/slow_1p08V_125C/clock_power_slew1", "clock energy"),
                                        ("INV_1/typ_1p20V_25C/A_Y_side0_slew4", "logic arc"),
                                        ("ELFF_MUX2/typ_1p20V_25C/setup_S_side1_fall_clock1", "setup and hold"),
                                        ("ELFF_NAND2/slow_1p08V_125C/removal_RN_clock0", "recovery and removal")])
def test_job_kind_from_its_name(name, kind):
    assert engine.kind(name) == kind


def test_unknown_job_kind_fails():
    with pytest.raises(CharError, match="no job kind"):
        engine.kind("ELFF_MUX2/typ_1p20V_25C/nokit")


def record(cpu):
    return {"method": "default", "workers": 2, "wall_s": 10.0, "cpu_s": sum(cpu),
            "jobs": [{"job": f"ELFF_MUX2/typ_1p20V_25C/hold_D0_side0_rise_0{k}", "cell": "ELFF_MUX2",
                      "corner": "typ_1p20V_25C", "kind": "setup and hold", "span_ns": 90.0, "steps": 1e4,
                      "cpu_s": value} for k, value in enumerate(cpu)]}


def test_cost_table_sums_jobs_and_gives_the_share(tmp_path):
    lines = cost.summary(record([3.0, 6.0]), record([1.0, 2.0]))
    assert "| ELFF_MUX2 | 9.0 | 3.0 | 0.333 |" in lines
    rows = cost.table(record([3.0, 6.0]), record([1.0, 2.0]))
    assert "| ELFF_MUX2 | typ_1p20V_25C | setup and hold | 2 | 180 | 9.0 | 2 | 180 | 3.0 |" in rows


@pytest.mark.parametrize("text, match", [("{", "cannot be read"), ('{"method": "default"}', "has no"),
                                         (json.dumps({**record([1.0]), "jobs": [{"job": "x"}]}), "no CPU time")])
def test_garbled_cost_record_fails(tmp_path, text, match):
    path = tmp_path / "cost.json"
    path.write_text(text)
    with pytest.raises(cost.CostError, match=match):
        cost.load(path)


# ------------------------------------------------------------------------------
# Methods
# ------------------------------------------------------------------------------

def test_reference_method_keeps_todays_steps():
    assert flop.REFERENCE.trial_step == flop.STEP
    assert set(flop.REFERENCE.arc_steps) == {flop.STEP}
    assert not flop.REFERENCE.split_loads and not flop.REFERENCE.op_leakage


def test_default_method_steps_cover_every_load():
    assert len(flop.DEFAULT.arc_steps) == len(flop.C.LOADS)


def test_arc_states_hold_the_value_before_each_capture():
    ff = flop.Flop.of(library.get("ELFF_MUX2"))
    states = flop.arc_states(ff)
    captured = flop.CAPTURES
    for k, state in states.items():
        assert state["CLK"] == 0 and state["RN"] == 1
        assert state["Q"] == ff.level(captured[k - 1])
        assert ff.stored({pin: state[pin] for pin in ff.data}) == captured[k]


def test_clear_states_before_and_after_the_clear():
    ff = flop.Flop.of(library.get("ELFF_NAND2"))
    before, after = flop.clear_states(ff)
    assert before["RN"] == 1 and before["QN"] == ff.level(1)
    assert after["RN"] == 0 and "QN" not in after


def test_held_leakage_reads_the_matching_state():
    entry = {"when": {"CLK": 0, "A": 1, "RN": 1, "QN": 0}, "power_pw": 700.0}
    other = {"when": {"CLK": 0, "A": 1, "RN": 1, "QN": 1}, "power_pw": 500.0}
    for order in ([entry, other], [other, entry]):
        found = sequential.held_leakage({"cell": "ELFF_NAND2", "leakage": order}, dict(entry["when"]),
                                        flop.C.corner("typ_1p20V_25C"))
        assert found == pytest.approx(700e-12)


def test_missing_held_state_fails():
    with pytest.raises(CharError, match="no leakage state"):
        sequential.held_leakage({"cell": "ELFF_NAND2", "leakage": []}, {"CLK": 0},
                                flop.C.corner("typ_1p20V_25C"))


def test_default_plan_splits_the_arcs_by_load(tmp_path):
    netlist = tmp_path / "ELFF_NAND2.spice"
    netlist.write_text(".subckt ELFF_NAND2 A B CLK QN RN VDD VSS\nm1 x1 a vss vss sg13_lv_nmos\n.ends\n")
    topology = library.get("ELFF_NAND2")
    ports = ["A", "B", "CLK", "QN", "RN", "VDD", "VSS"]
    c = flop.C.corner("typ_1p20V_25C")
    old, _ = sequential.plan("ELFF_NAND2", topology, c, ports, netlist, tmp_path, flop.REFERENCE)
    new, _ = sequential.plan("ELFF_NAND2", topology, c, ports, netlist, tmp_path, flop.DEFAULT)
    arcs = lambda jobs: [job for job in jobs if job.name.split("/")[-1].startswith(("CLK_", "RN_"))]
    assert len(arcs(new)) == len(flop.C.LOADS) * len(arcs(old))
    assert "tran 3.0000e-11" in next(job.deck for job in new if "setup_" in job.name)
    assert "tran 5.0000e-12" in next(job.deck for job in old if "setup_" in job.name)
    assert sum(pool.effort(job.deck)[1] for job in new) < sum(pool.effort(job.deck)[1] for job in old) / 3


def test_one_whole_step_lies_at_the_tolerance(tmp_path):
    assert missed(tmp_path, setup=0.1 + SETUP_STEP) == []


def test_tolerance_of_a_long_constraint_follows_its_value(tmp_path):
    # a 1.5 ns setup ends its search within 1% of itself and half a fine step, about 15.9 ps
    reference = entries_of(liberty(setup=1.5), tmp_path, "reference.lib")
    assert K.compare(reference, entries_of(liberty(setup=1.5155), tmp_path, "inside.lib"))[0] == []
    assert K.compare(reference, entries_of(liberty(setup=1.5165), tmp_path, "past.lib"))[0]


# ------------------------------------------------------------------------------
# The built Liberty
# ------------------------------------------------------------------------------

BUILT = sorted((Path(__file__).parents[1] / "build" / "lib").glob("muster_*.lib"))


@pytest.mark.parametrize("path", BUILT, ids=[path.stem for path in BUILT])
def test_output_edge_energies_are_positive(path):
    # An arc phase that ends before a slow output edge settles reads the
    # load's CV2 as drawn and leaves a negative energy; the reference method
    # did so for ELFF_MUX2 at 0.3 pF at slow_1p08V_125C.
    negative = [key for key, entry in K.read(path).items()
                if entry.kind == "energy" and entry.value <= 0 and
                re.search(r"internal_power\(\)\[related_pin=(CLK|RN);", key)]
    assert not negative, negative[:3]


def test_built_liberty_is_there():
    assert len(BUILT) == len(flop.C.CORNERS)


@pytest.mark.parametrize("stop, whole", [(82.03333e-9, 82.04e-9), (82.04e-9, 82.04e-9), (82.0401e-9, 82.06e-9)])
def test_stop_is_raised_to_whole_steps(stop, whole):
    assert flop.whole_steps(stop, 20e-12) == pytest.approx(whole, abs=1e-18)


# ------------------------------------------------------------------------------
# One constraint by both methods
# ------------------------------------------------------------------------------

ROOT = Path(__file__).parents[1]
MISS = "miss:compare:constraint"


def pending_rows():
    return [row.split()[0] for row in (ROOT / "signoff" / "pending").read_text().splitlines() if row.strip()]


def test_hold_of_both_methods_within_one_bracket(tmp_path, request):
    # make compare found this hold of a falling A of ELFF_NAND2 at 0.0186 ns edges two grid steps apart
    if MISS in pending_rows():
        request.applymarker(pytest.mark.xfail(strict=True, reason=MISS))
    cell, slews = "ELFF_NAND2", (0.0186,)
    netlist = (ROOT / "build" / "extracted" / f"{cell}.spice").resolve()
    ff = flop.Flop.of(library.get(cell))
    c = flop.C.corner("typ_1p20V_25C")
    jobs = []
    for method in (flop.REFERENCE, flop.DEFAULT):
        made, _ = sequential.constraint_jobs(cell, ff, c, engine.netlist_ports(netlist, cell), netlist,
                                             tmp_path / method.name, method, slews, (0.0186,))
        jobs += [job for job in made if job.folder.name == "hold_A_side0_fall_clock0"]
    reference, default = (measure.bisection(flop.sweep_point(rows[0], 0), "hold") for rows in pool.run(jobs))
    assert abs(default - reference) <= max(flop.bracket(reference), flop.bracket(default)), \
        f"default {default * 1000:.1f} ps against reference {reference * 1000:.1f} ps"
