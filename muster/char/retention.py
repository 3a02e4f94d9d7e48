# ==============================================================================
# retention.py  X2 leakage balance and MPM2 trip with CLK low
# ==============================================================================

from muster.char.deck import header, supplies
from muster.char.pool import CharError, Job

SWEEP_STEP  = 0.5e-3   # V, forced X2 from VDD down to 0
SPAN        = 10e-3    # s, CLK-low transient
POINTS      = 1000     # transient steps over the span at most
SETTLED     = 0.5e-3   # V, largest X2 change over the second half of the span
STORED      = 0.1      # share of the swing within which QB and X1 must sit

KEYS = ["trip", "qb_start", "balance", "middle", "lowest", "x1", "qb", "holds", "fall"]


def deck(cell, ports, netlist, c, output):
    """A free and an X2-forced instance with CLK low and a stored 1."""
    vdd = c.vdd
    lines = header(f"{cell} X2 retention, {c.name}", c, netlist)
    free = [port.lower() for port in ports]
    forced = [f"{node}_forced" if node == output.lower() else node for node in free]
    lines += [f"xdut {' '.join(free)} {cell}", f"xforce {' '.join(forced)} {cell}"]
    lines += supplies(c)
    for port in ports:
        if port not in (output, "VDD", "VSS"):
            lines.append(f"v{port.lower()} {port.lower()} 0 {0 if port == 'CLK' else vdd}")
    lines.append(f"vforce xforce.x2 0 {vdd}")

    # The balance is read at the end of a CLK-low transient and not from an
    # operating point, because gmin stepping on the floating X2 leaves the QB
    # keeper in either state. The initial conditions give the stored 1.
    lines += [f".nodeset v(xforce.qb)=0 v(xforce.qk)={vdd}",
              f".ic v(xdut.x2)={vdd} v(xdut.qb)=0 v(xdut.qk)={vdd}"]

    # The default charge tolerance (10 fC) exceeds the charge on X2 and X3,
    # and a transient after a real capture then settles up to 18 mV low, so
    # the tolerances are tightened.
    lines.append(".option abstol=1e-16 chgtol=1e-22 reltol=1e-5 vntol=1e-9")

    # MPM2 trip against the QB keeper
    lines += [".control",
              f"dc vforce {vdd} 0 {-SWEEP_STEP}",
              f"meas dc level when v(xforce.qb)={vdd / 2:.4f} rise=1",
              "let start = v(xforce.qb)[0]",
              "set trip = $&level",
              "set qb_start = $&start"]

    # X2 left to the leakages
    lines += [f"tran {SPAN / POINTS:.3e} {SPAN:.3e}",
              f"meas tran balance find v(xdut.x2) at={SPAN:.3e}",
              f"meas tran middle find v(xdut.x2) at={SPAN / 2:.3e}",
              "meas tran lowest min v(xdut.x2)",
              f"meas tran x1 find v(xdut.x1) at={SPAN:.3e}",
              f"meas tran qb find v(xdut.qb) at={SPAN:.3e}",
              "if lowest > $trip",
              "  let holds = 1",
              "  let lost = 0",
              "else",
              "  let holds = 0",
              "  meas tran lost when v(xdut.x2)=$trip fall=1",
              "end",
              "echo RESULT trip=$trip qb_start=$qb_start balance=$&balance middle=$&middle lowest=$&lowest "
              "x1=$&x1 qb=$&qb holds=$&holds fall=$&lost",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", KEYS, 1


# ------------------------------------------------------------------------------
# Planning and assembly
# ------------------------------------------------------------------------------

def plan(cell, topology, c, ports, netlist, folder, jobs, readers):
    """The jobs and readers of a clocked cell with the retention job last."""
    output, = topology.outputs
    text, keys, count = deck(cell, ports, netlist, c, output)
    jobs = [*jobs, Job(f"{cell}/{c.name}/retention", folder / "retention", text, keys, count)]
    return jobs, [*readers, ("retention", cell)]


def figures(row, c, what):
    """The retention entry of a record from the job's row, or an error."""
    vdd = c.vdd
    for key in KEYS:
        if key not in row:
            raise CharError(f"{what}: retention result has no {key}")
    if row["qb_start"] > STORED * vdd:
        raise CharError(f"{what}: QB starts the trip sweep at {row['qb_start']:.3f} V, not low")
    if not 0 < row["trip"] < vdd:
        raise CharError(f"{what}: MPM2 trip level {row['trip']} V lies outside the supply")
    if not 0 <= row["balance"] <= vdd:
        raise CharError(f"{what}: X2 balance level {row['balance']} V lies outside the supply")
    if abs(row["balance"] - row["middle"]) > SETTLED:
        raise CharError(f"{what}: X2 still moves by {abs(row['balance'] - row['middle']) * 1e3:.2f} mV "
                        f"over the last {SPAN / 2 * 1e3:g} ms")
    if row["x1"] < (1 - STORED) * vdd:
        raise CharError(f"{what}: X1 is not precharged ({row['x1']:.3f} V)")
    holds = row["lowest"] > row["trip"]
    if holds != bool(row["holds"]) or holds != (row["balance"] > row["trip"]):
        raise CharError(f"{what}: the lowest X2, the balance and the trip level disagree")
    if holds and row["qb"] > STORED * vdd:
        raise CharError(f"{what}: QB lost the stored 1 ({row['qb']:.3f} V) with X2 above the trip")
    entry = {"balance_v": row["balance"], "trip_v": row["trip"], "holds": holds, "span_ns": SPAN * 1e9,
             "fall_ns": None, "min_clock_khz": None}
    if not holds:
        if not 0 < row["fall"] < SPAN:
            raise CharError(f"{what}: no time of X2 reaching the trip ({row['fall']})")
        entry["fall_ns"] = row["fall"] * 1e9
        entry["min_clock_khz"] = 1 / (2 * row["fall"]) / 1e3
    return entry


def assemble(record, c, readers, results):
    """Split off the retention job's row and record its figures."""
    if not readers or readers[-1][0] != "retention" or len(results) != len(readers):
        raise CharError(f"{record['cell']}: {c.name} has no retention job")
    rows = results[-1]
    if len(rows) != 1:
        raise CharError(f"{record['cell']}: {c.name} retention gave {len(rows)} rows")
    record["retention"] = figures(rows[0], c, f"{record['cell']}/{c.name}")
    return record
