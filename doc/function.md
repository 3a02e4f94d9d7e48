# muster Function Check

## 1. Design

Each ELFF cell is extracted a second time by klayout-pex, apart from the
netlist that `signoff extract` writes, and a vector sequence is run on that
netlist in ngspice at both corners and on the cell's Verilog model in Icarus.
The check passes when every sampled output agrees. It is run by
`make function`, and its code is in `muster/function/`.

klayout-pex installs on Python 3.12 only, while the generator is pinned to
Python 3.11. The extraction therefore runs as an external tool from its own
virtual environment, `.venv-kpex`, whose packages are pinned in
`requirements-kpex.txt`. The 2.5D engine is used in coupled-capacitance mode
(`--2.5D --mode CC`), with one thread and the netlist check of klayout-pex
turned on.

A row cell has no ties of its own, so the cell is extracted in a row with a
TAP abutted on its left, as the block flow places it. The TAP then ties the
NWell to VDD and the substrate to VSS, and every extracted device has VDD or
VSS as its body. The schematic given to klayout-pex is the cell's CDL under
the row's name, so the extracted devices keep their schematic names (MNM2
becomes XNM2) and the ports follow the schematic's order. The gate net of
MNM2 is CLKB, and it is added to the subcircuit's ports so that the window
can be measured.

## 2. Cells

The check covers the cells in the table below. ELFF_NOR2 and ELFF_MUX4 join
once they are drawn.

| Cell | Data pins | Clear | Output | Input states |
|---|---|---|---|---|
| ELFF_NAND2 | A, B | RN | QN | 8 |
| ELFF_MUX2 | D0, D1, S | RN | Q | 16 |
| DDFF_ELM_NAND2 | A, B | none | QN | 4 |

An input state is one level of every data pin and of RN at a CLK rise.

## 3. Sequence

Every cycle is 5 ns long. CLK is low for its first half and rises 2.5 ns into
it, and data moves 1.25 ns into it, in the middle of the CLK-low phase,
because the ELFF captures data that arrives after the CLK rise. Every edge is
a straight ramp of 0.35 ns from 20% to 80%, the CLK max_transition, and the
output carries 10 fF. The output is sampled twice in each cycle, 4.9 ns into
it (before CLK falls) and 5.85 ns into it (before the next data move).

The sequence is built from the cell's register function and its Liberty, in
the parts given below.

| Part | Cycles | What it exercises |
|---|---|---|
| power-up | 1 | RN low at the first CLK rise, or the first capture of a cell without a clear |
| every data vector | 3 per vector | each vector captured twice in Gray order, so a held value is captured again, then once more in binary order |
| RN held low | 1 per vector | RN low with CLK running through every data vector, F true first |
| RN released near a CLK rise | 7 | RN released 50 ps outside the recovery limit before a rise, which captures, and 50 ps after a rise (outside the removal limit), which does not |
| RN inside the window | 18 | RN falls 50, 250 and 400 ps after the CLK rise of a capture of F true, from a stored 0 and from a stored 1, and is released in the next low phase |

The recovery and removal limits are read from the Liberty of the corner at
the 0.35 ns point of RN and CLK. The three RN fall times lie early, in the
middle and late in the window, and the check measures the window in the same
run (section 4).

The builder refuses a sequence with fewer CLK rises than the cell has input
states, a sequence in which some input state is never seen at a CLK rise, a
cell with a clear whose sequence lacks the held reset or the reset inside the
window, events out of time order, and edges of one pin that overlap.

## 4. Judgement

A sample of 90% of VDD or more reads 1, one of 10% of VDD or less reads 0,
and any level between reads as no level. A sample agrees when it reads the
model's value. A model output of x or z never agrees.

Each RN fall of the reset inside the window must lie inside the window of the
capture before it, measured in the same run from the 50% rise of CLK to the
50% fall of CLKB. While RN is held low with CLK running, the output must stay
within 10% of VDD of its reset level throughout (QN high, Q low).

The check fails, and never passes, when klayout-pex is missing, exits with an
error, or reports an error or a check problem, when the netlist holds another
subcircuit, an unknown element, a device of another model or body, a missing
device or no capacitance, when ngspice or Icarus is missing or exits with an
error, and when any sample, window or level is not read back.

## 5. Results

The figures below come from `make function` in the working tree of this
change, on eight cores. Every sample agreed at both corners.

| Cell | Corner | Samples | CLK rises | Window (ps) | Output with RN held (V) |
|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 84 | 42 | 481 | 1.198 to 1.200 |
| ELFF_NAND2 | slow_1p08V_125C | 84 | 42 | 731 | 1.078 to 1.080 |
| ELFF_MUX2 | typ_1p20V_25C | 116 | 58 | 521 | -0.002 to 0.000 |
| ELFF_MUX2 | slow_1p08V_125C | 116 | 58 | 797 | -0.002 to 0.001 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 26 | 13 | none | none |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 26 | 13 | none | none |

The window of ELFF_NAND2 at typ_1p20V_25C was also measured on the Magic
extraction of `signoff extract` with one CLK edge of the same ramp, and the
two agree within 10% (`test_window_agrees_with_a_second_extraction`).

## 6. Cost

The check took 18 s of wall time on eight cores and 32 s under
`taskset -c 0,1`, with 55 CPU-seconds in both runs. Of these, each
klayout-pex extraction takes about 10 s on one core and each ngspice run 2 to
6 s. The report is written to `build/function/report.json`, and each run's
netlist, deck and log stay under `build/function/CELL/`.

## 7. Planted Fault

The patch `tests/faults/function_output_inverted.patch` drives the output
inverter of every ELFF cell from the other node of the QB keeper, so that
schematic and layout agree while the output is inverted. A unit test applies
it to a copy, draws DDFF_ELM_NAND2 there and runs the check at
typ_1p20V_25C, which fails on every sample. The same run on the clean tree
passes.
