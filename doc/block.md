# muster Core Block

## 1. Design

The core block places and routes the central cells of the library in rows,
so that every row cell is judged in a real block. It is the core of the test
die without its pad ring. The structural netlist `die/rtl/core.v` instantiates
the cells below, and Yosys reads it with the library's Liberty.

| Part | Cells | Connection |
|---|---|---|
| shift chain | 16 ELFF_MUX2 | Q to the next D0, D1 from `load_d`, S from `load` |
| NAND2 registers | 4 ELFF_NAND2, 4 DDFF_ELM_NAND2 | A from `a[i]`, B from `b[i]`, QN to a port |
| inverter chain | 8 INV_1 | from `inv_in` to `inv_out` |
| ties and fill | TAP, FILL1 | placed by the flow |

## 2. Ports and Fanout

The library has no buffer yet, so every input port drives its pins directly.
The fanout of each port is given in the table below.

| Port | Drives | Fanout |
|---|---|---|
| clk | CLK of every register | 24 |
| rn | RN of every ELFF cell | 20 |
| load | S of the chain | 16 |
| load_d | D1 of the chain and D0 of its first stage | 17 |
| a[i], b[i] | one ELFF_NAND2 and one DDFF_ELM_NAND2 | 2 |
| inv_in | the first INV_1 | 1 |

The clock is 5 ns with a 0.35 ns transition at the port, and the other
inputs and outputs are constrained to 1 ns of the period (`die/constraint.sdc`).

## 3. Floorplan and Power

The die is 105.60 x 40.32 um and the core 96.00 x 33.60 um, ten rows of 200
sites of `MusterSite`. The core origin lies on a whole row and site, so the
tracks of `die/tracks.tcl` meet the pins of every row. Metal1, Metal3 and
Metal5 tracks lie on the 0.42 um row tracks, and Metal2 and Metal4 tracks on
the site centres.

TAP is placed by `tapcell -distance 19.2`, which gives the in-row pitch of
38.4 um of the muster Row Template, section 5. The power grid of
`die/pdn.tcl` draws Metal1 followpins of exactly the 0.30 um rail width and a
ring of 1.00 um Metal3 and Metal4 around the core, which is the block's VDD
and VSS pins. The rails meet the ring only beyond the row ends, because a via
stack inside a row would land beside the cells' own Metal2 and Via1. FILL1
fills every gap that placement leaves.

## 4. Flow

`make block` runs OpenROAD-flow-scripts in `$FLOW_HOME` with
`die/config.mk`, which sets the library's LEF, GDS and committed Liberty over
the kit's ihp-sg13g2 platform without copying it. Signal routing uses Metal3
to Metal5, and each pin is reached by a Via2 on its Metal2 stub or riser.

Two steps of the flow need a buffer that the library does not have yet. They
are replaced by the project's own Tcl, run by the flow's `run` target with
the flow's settings:

- `die/resize.tcl` stands in for the resize step. It reports slew,
  capacitance and fanout violators and passes the placement on unchanged.
- `die/clock.tcl` stands in for clock tree synthesis. It propagates the clock
  over the placed net and reports the skew.

The flow also inserts no synthesis buffer, repairs no tie fanout, buffers no
port and repairs no timing after global routing. It repairs no antenna,
because the library has no antenna diode. These steps return with BUF_2,
TIEHL and a diode cell.

## 5. Sign-off

The routed check of `signoff run signoff/elff.toml` reads
`6_final.odb` and `6_final.gds` of the block. It confirms that the block uses
every row cell as now drawn, runs the kit's DRC deck on the GDS and compares
the extracted netlist with the database. Its timing, antennas and metal
density are not checked there.
