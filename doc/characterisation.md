# muster Characterisation

## 1. Method

Every cell is characterised on the flat netlist that `signoff extract` writes
to `build/extracted/CELL.spice`, with the kit's ngspice models of the corner.
The corners are given in the table below.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

The library is characterised and verified at these two corners only. No
skewed process corner is covered, and at the fs corner the cases that the
datasheets name fail.

Input edges are straight ramps. The table index is the 20% to 80% time, so a
ramp runs from rail to rail in 1/0.6 of it. Delays are measured between the
50% points and slews between the 20% and 80% points of the output.

## 2. Tables

Delay, slew and energy tables are 5 x 5 over input slew and output load, with
bounds chosen for drives _1 and _2. The index values are given below.

| Index | Values | Bound |
|---|---|---|
| input slew (ns) | 0.0186, 0.1, 0.35, 1.0, 2.5 | max_transition 2.5 |
| output load (pF) | 0.001, 0.01, 0.04, 0.12, 0.3 | max_capacitance 0.3 |

Each input is simulated in every side state that lets it decide the output,
and the state with the largest delay at the stated point stands for the arc.
Internal energy per output edge is the energy that the supply gives, less the
leakage over the same window and, on an output rise, the load's C V^2.

## 3. Capacitance and Leakage

Input capacitance is the charge that the input driver gives over one edge,
divided by the swing, at an input slew of 0.1 ns and a load of 0.01 pF.
A combinational cell's leakage is read in every input state from the supply
and the input drivers together, because gate leakage flows from the drivers.
Leakage is read from the supply and the input drivers together in the states
with RN low, and from the supply alone in the states with RN high and in every
state of DDFF_ELM_NAND2, where the gate leakage that the input drivers give is
left out. The cell's leakage figure is the greatest state.

## 4. Sequential Cells

ELFF_NAND2 and DDFF_ELM_NAND2 are characterised from CLK (and from RN, where
present) to QN, and ELFF_MUX2 from CLK and RN to Q. The output follows IQ or
IQN as the cell's function states, and every expected output edge or level
below is derived from the stored value and that polarity. The CLK-to-output
tables are 5 x 5 over CLK slew and load. The CLK slew index ends at the pin's
max_transition of 0.35 ns, because at the typical corner a 2.5 ns CLK edge
closes the window before X1 falls and nothing is captured. Each CLK table
point captures 0, 1, 0, 1, 0 in turn, and the slower of each output edge
stands. The first three values are captured through the first data pin and
the last two through the second, each in its first side state (A with B high
and B with A high in the NAND2 cells, D0 with S low and D1 with S high in
ELFF_MUX2).

The RN tables hold the output edge that the reset forces, over RN slew and
load, with CLK high, where the delay is largest. With CLK low the reset acts
sooner, but its output edge is slower than these tables state. The Liberty ff
group of every ELFF cell states clear "!RN", and the RN arc of each output is
given in the table below.

| Output | Function | RN forces | Timing type | Sense | Tables |
|---|---|---|---|---|---|
| QN | IQN | rise | preset | negative_unate | cell_rise, rise_transition, rise_power |
| Q | IQ | fall | clear | positive_unate | cell_fall, fall_transition, fall_power |

Setup, hold, recovery and removal are held as 5 x 2 tables over the data (or
RN) slew and the CLK slew. The data index reaches the pin's max_transition,
because OpenSTA extrapolates a table past its last point, and the extrapolated
constraints of a 2.5 ns data edge were wrong by hundreds of picoseconds on the
optimistic side. The index values are given in the table below.

| Index | Values (ns) | Bound |
|---|---|---|
| data or RN slew | 0.0186, 0.1, 0.35, 1.0, 2.5 | max_transition 2.5 |
| CLK slew | 0.0186, 0.35 | max_transition 0.35 |

A constraint is the shortest separation, between the 50% points, at which the
output is right and its clock-to-output delay is at most 1.1 times that of a
reference trial. The reference trial stores the same value with the whole data
(or RN) ramp clear of the CLK ramps, at every data slew. It centres a setup or
recovery edge in the CLK-low phase, 1 ns from either CLK ramp, and starts a
hold edge 2 ns after the CLK ramp ends, when the output has settled. Removal
is judged on the cleared level alone and has no reference trial. Recovery and
removal are found with data that store a 1. Removal is the shortest release after the CLK rise that
leaves the output within 10% of VDD of its cleared level (VDD for QN, VSS for
Q) throughout.

Each trial holds one CLK cycle that stores the opposite value and a second CLK
rise that is judged. CLK is high for 2 ns plus its ramp, and the CLK-low phase
and the judged phase after the second rise each last 2 ns plus the CLK ramp
and the data ramp, so that a 2.5 ns data edge, which ramps over 4.17 ns, fits
inside them. No data edge falls in the first CLK-high phase. In a hold trial
the data move to the judged level from the CLK fall on.

Each table is searched as sweeps over the data slew. One ngspice process takes
one data pin in one side state, one data edge and one CLK slew, and searches
the five data slews in rising order. Every result lies on a grid of
1.5625 ps from 0, and each is printed as its whole count of that step, so
that no view prints float noise. The search at each point is given in the
table below.

| Point | Bracket | Halvings |
|---|---|---|
| 0.0186 ns | the range of the constraint below, 0.8 ns wide | 9 |
| 0.1 ns | 0.1 ns centred on the result at 0.0186 ns | 6 |
| 0.35 to 2.5 ns | 0.1 ns centred on the line through the two results before | 6 |

The search first runs the reference trial, then each end of the bracket. Where
the passing end fails or the failing end passes, the bracket moves by its
width, at most 16 times, and a bracket still not found stops the stage. The
halvings end early once the bracket is within 1% of the figure, because a
setup of over 1 ns at a 2.5 ns data edge needs no picosecond. The ranges of the
first point are given in the table below.

| Constraint | Range (ns) |
|---|---|
| setup | -0.6 to 0.2 |
| hold | 0 to 0.8 |
| recovery | 0.1 to 0.9 |
| removal | -0.8 to 0 |

The side states of a data pin are the levels of the other data pins in which
the pin decides the stored value, taken from the register function. Setup and
hold are found for the rising and the falling edge of every data pin in each
of its side states, and at each grid point the largest value over the side
states stands for that edge. The Liberty keeps the rising and the falling
table, and the Verilog checks take the worse of the two. The side states of
ELFF_MUX2 are given in the table below.

| Pin | Side states | Sense |
|---|---|---|
| D0 | S = 0 with D1 = 0, and S = 0 with D1 = 1 | positive_unate |
| D1 | S = 1 with D0 = 0, and S = 1 with D0 = 1 | positive_unate |
| S | D0 = 0, D1 = 1 | positive_unate |
| S | D0 = 1, D1 = 0 | negative_unate |

S is a select pin, because it decides the stored value with either sense. In
its first side state a rise of S stores a 1, and in its second a 0, so each
edge of S is constrained for either stored level. D0 and D1 are searched in
both states of the unselected data pin, because a high unselected pin adds its
branch's inner node to X1.

Pulse widths are found with the pin's edges at 0.0186 ns and at its
max_transition, 0.35 ns for CLK and 2.5 ns for RN, with either stored level,
captured through the first data pin in its first side state, and the worse
stands at each slew. The Liberty holds each width as a table over the two
slews. A slow edge writes a 0 only once CLKD has risen while CLK is still high,
so the width at the max_transition is the one that a block must meet. Where
the width is shorter than the ramp, the two edges of the pulse meet before the
other rail and the pulse is drawn as a triangle. A pulse search is one ngspice
process over 0.1 ns to 1.3 ns plus one full ramp, with a reference trial, a
trial at each end and six halvings. Its range ends must fail and pass, so a
boundary outside the range, or a run that cannot be judged, stops the stage.
Its delays are taken from the start of the judged edge, because a 2.5 ns RN
edge clears the cell before its 50% point. CLK keeps a 0.1 ns edge in the RN search. Pin capacitance is found for
every input, CLK and RN included, as for the combinational cells.

## 5. Power Groups and Leakage

Every clocked cell carries the power groups of the table below, as the kit's
sg13g2_dfrbp_1 does. Each energy is the supply charge of one phase times VDD,
less the leakage over the phase, which is taken as the mean of the supply
current at the phase's two ends. The load is 0.01 pF, and the output must stay
where it was in every measured phase, or the stage stops.

| Group | Pin | When | Slews (ns) |
|---|---|---|---|
| CLK rise and fall | CLK | each stored value in each data state with RN high, and RN low | 0.0186, 0.1, 0.35 |
| data edges | each data pin | CLK low and CLK high, RN high | 0.0186, 0.35, 2.5 |
| RN edges | RN | CLK low and CLK high, with the output at its cleared level | 0.0186, 0.35, 2.5 |
| leakage | none | each stored value in each data state at both CLK levels, and every input state with RN low | none |

A CLK rise that stores a new value moves the output, and its energy belongs to
the CLK-to-output arc, so that group gives its rise as a scalar 0, as the
kit's does. In the CLK runs a rise stores the value, the data move to the
state while CLK is high, and CLK falls and rises again with the state at the
pins. A data pin toggles in its first side state. RN falls and rises after a
CLK cycle that stores 0.

The leakage of a state with RN high comes from an operating point with every
internal node of the extracted cell set by a nodeset to its level in the CLK
run just before the edge that follows the state, because an operating point
of a bistable cell without them settles in whichever state the solver finds.
The stage stops where the output at the operating point has left its stored
level. The states with RN low, where the reset decides the stored value, come
from plain operating points. In one trial at typ_1p20V_25C the two methods gave
633.8 pW and 633.751 pW for ELFF_NAND2 with CLK, A, B and RN low.

## 6. Sequential Results

The figures below come from the `make char` run on eight workers that built
the committed views, at an input slew of 0.1 ns and a load of 0.01 pF for the
delays, and at data and CLK slews of 0.0186 ns for the constraints (ns). Setup
and hold are given for the rising and the falling data edge of the first data
pin (A, or D0 of ELFF_MUX2). The pulse widths are given with the pin's edges at
0.0186 ns and at its max_transition. The output is QN for the NAND2 cells and
Q for ELFF_MUX2, and the RN arc is the QN rise of the NAND2 cells and the Q
fall of ELFF_MUX2.

| Cell | Corner | CLK to output rise | CLK to output fall | RN to output | Setup | Hold | Recovery | Removal | CLK high | CLK low | RN low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 0.749 | 0.372 | 0.590 | -0.047 / -0.113 | 0.253 / 0.128 | 0.202 | -0.138 | 0.542 / 0.769 | 0.273 / 0.518 | 0.408 / 1.777 |
| ELFF_NAND2 | slow_1p08V_125C | 1.223 | 0.600 | 0.926 | -0.077 / -0.181 | 0.403 / 0.211 | 0.334 | -0.237 | 0.908 / 1.159 | 0.446 / 0.574 | 0.639 / 2.280 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 0.784 | 0.370 | none | -0.045 / -0.113 | 0.216 / 0.130 | none | none | 0.523 / 0.769 | 0.389 / 0.797 | none |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 1.256 | 0.596 | none | -0.073 / -0.181 | 0.344 / 0.212 | none | none | 0.869 / 1.159 | 0.485 / 0.880 | none |
| ELFF_MUX2 | typ_1p20V_25C | 0.550 | 0.780 | 0.703 | -0.080 / -0.142 | 0.269 / 0.169 | 0.234 | -0.172 | 0.562 / 0.797 | 0.312 / 0.685 | 0.542 / 2.029 |
| ELFF_MUX2 | slow_1p08V_125C | 0.922 | 1.269 | 1.108 | -0.131 / -0.231 | 0.428 / 0.278 | 0.375 | -0.281 | 0.946 / 1.215 | 0.485 / 0.797 | 0.850 / 2.699 |

The same run gives the constraints below with the data (or RN) edge at its
max_transition of 2.5 ns and CLK at 0.0186 ns (ns), in the same order. A
rising A of ELFF_NAND2 must cross its 50% point about 1.4 ns ahead of CLK, so
that it has passed 84% of VDD when CLK rises.

| Cell | Corner | Setup | Hold | Recovery | Removal |
|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 1.423 / -0.867 | -0.470 / 1.623 | 0.628 | -0.567 |
| ELFF_NAND2 | slow_1p08V_125C | 1.397 / -1.052 | -0.416 / 1.717 | 0.970 | -0.886 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 1.427 / -0.900 | -0.544 / 1.625 | none | none |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 1.413 / -1.084 | -0.511 / 1.722 | none | none |
| ELFF_MUX2 | typ_1p20V_25C | 1.312 / -0.934 | -0.480 / 1.614 | 0.661 | -0.595 |
| ELFF_MUX2 | slow_1p08V_125C | 1.269 / -1.136 | -0.408 / 1.727 | 1.008 | -0.914 |

That run took 546 jobs with 632 table points over both corners, in 559 s of
wall time for the whole stage on eight workers and 4424 s of ngspice CPU time.
The setup, hold, recovery and removal sweeps took 3256 s of it.

The table below gives the energy of one whole CLK cycle at a CLK slew of
0.1 ns with the output steady, from the CLK power groups of the same run, in
fJ. The data store 0 or 1 again through the first data pin.

| Cell | Corner | Storing 0 | Storing 1 |
|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 33.8 | 69.6 |
| ELFF_NAND2 | slow_1p08V_125C | 27.0 | 53.3 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 33.0 | 108.2 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 27.1 | 79.0 |
| ELFF_MUX2 | typ_1p20V_25C | 30.5 | 80.7 |
| ELFF_MUX2 | slow_1p08V_125C | 24.5 | 62.4 |

## 7. Energy Against a Second Simulation

The energy figures are compared once with a second simulation. A fixed random
sequence of 64 cycles at 100 MHz (seed 20261223, each data pin drawn afresh in
every cycle, RN high, 0.1 ns edges, 0.01 pF load) runs on each extracted
clocked cell in ngspice, after one cycle that sets the register. OpenSTA reads
the Liberty, a VCD of the same sequence and the same load, and its total power
over the 64 cycles is set beside the supply energy of the ngspice run. The
input drivers are ideal sources on both sides, so their energy counts on
neither. The kit pairs sg13g2_nand2_1 with sg13g2_dfrbp_1 and sg13g2_mux2_1
with sg13g2_dfrbp_1, extracted by `signoff extract`, run the same sequence as
a control. `tests/test_energy.py` requires agreement within 20% at both
corners, and `python -m muster.reports.energy` prints the table below, whose
figures come from its run on the views of this change.

| Design | Corner | ngspice (fJ) | OpenSTA (fJ) | Difference |
|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 4156.9 | 4560.2 | +9.7% |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 4358.7 | 4562.3 | +4.7% |
| ELFF_MUX2 | typ_1p20V_25C | 5904.1 | 6810.5 | +15.4% |
| nand2_1 + dfrbp_1 | typ_1p20V_25C | 2419.9 | 4006.8 | +65.6% |
| mux2_1 + dfrbp_1 | typ_1p20V_25C | 2987.7 | 5234.8 | +75.2% |
| ELFF_NAND2 | slow_1p08V_125C | 3310.8 | 3675.1 | +11.0% |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 3396.7 | 3785.6 | +11.5% |
| ELFF_MUX2 | slow_1p08V_125C | 4632.7 | 5353.5 | +15.6% |
| nand2_1 + dfrbp_1 | slow_1p08V_125C | 1925.5 | 3209.3 | +66.7% |
| mux2_1 + dfrbp_1 | slow_1p08V_125C | 2407.7 | 4166.9 | +73.1% |

The control does not agree, and each of its four comparisons stands on a
`miss:energy` row. The kit's sg13g2_dfrbp_1 carries an internal_power group
without a when condition on CLK, D and RESET_B beside state groups that cover
every state, and OpenSTA adds it to the state group that holds. With the data
held, OpenSTA gave 53.6 fJ per cycle for the nand2 pair against 21.5 fJ in
ngspice, and 21.7 fJ once those groups were left out. The control therefore
reads a copy of the kit's Liberty without them, and the as-installed figures
stand in the rows. With the data toggling the pair still reads 66% to 75% high.
In one probe, leaving out the internal power of the unloaded Q_N as well
brought the nand2 pair at typ_1p20V_25C to +27%, so the kit's Q and Q_N
groups may each hold the whole energy of a CLK-to-output event. That probe is
not part of the test.

The planted fault `liberty_drops_clock_power` leaves out every CLK power group
in a copy of the Liberty writer, and the test finds ELFF_MUX2 outside the 20%
at typ_1p20V_25C with that Liberty.

## 8. Constraints Against a Second Simulation

The constraint tables are compared with ngspice twice, once in every CI run at
the data max_transition and once by a study between the table points.

`tests/test_readback.py` reads every setup, hold, recovery and removal of the
committed Liberty with OpenSTA, for both edges of every data pin and the RN
release, with the data (or RN) edge at its max_transition of 2.5 ns and CLK at
0.0186 and 0.35 ns, at both corners. `python -m muster.char.readback` then
places that edge at the separation read on each extracted cell, in every side
state of the pin, and runs the trial in ngspice. A placement fails where the
output ends at the wrong level, or where it leaves its cleared level after a
removal. The test holds 176 placements, and every one leaves the right value
on the views of this change. On the Liberty of the earlier 2 by 2 grid, which
OpenSTA extrapolated from 0.35 to 2.5 ns, 78 of the 176 placements left the
wrong value. The test also compares OpenSTA's reading of a hand-written
2 by 2 table past its last point with a bilinear extrapolation worked by
hand.

The same test judges each hold at the 2.5 ns data point against a settled
reference. `python -m muster.char.readback --settled` places the returning
data edge 5% or 2 ps beyond the hold that OpenSTA reads, in every side state,
at both CLK slews and both corners. A reference run at the same corner keeps
the judged data level to its end, and the placement fails where the output
ends at the wrong level or crosses its midpoint later than 1.1 times the
reference's delay. On the views of this change every one of the 80 placements
passes, the largest delay being 1.090 times the reference's (ELFF_MUX2, rising
S with D0 = 1 and D1 = 0, typ_1p20V_25C, 0.0186 ns CLK). This reference is
independent of the characterisation's, whose returning data edge starts 2 ns
after the CLK ramp. The test also runs a behavioural cell whose delay is
worked by hand, on both sides of the growth limit.

`make between` reads each table with OpenSTA at the middle of every interval
of both indexes, at data slews of 0.0593, 0.225, 0.675 and 1.75 ns and a CLK
slew of 0.1843 ns, and searches the constraint there by the characterisation's
own sweep, with the worst side state standing. A reading agrees where it lies
within 5% or 2 ps of the search. The table below gives the readings past that
tolerance from the run on the views of this change, apart for the data axis
at the two CLK grid slews and for the CLK middle, with the largest reading
over and under the search (ps, with the check and the data and CLK slews in
ns). That run took 264 sweeps and 8167 s of ngspice CPU time on eight workers.
At every grid point the Liberty equals the search.

| Cell | Corner | Past on the data axis | Past at the CLK middle | Past and under the search | Largest over | Largest under |
|---|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 5 of 80 | 26 of 90 | 14 | +16.4 (setup B rise, 2.5 / 0.1843) | -20.3 (hold B rise, 2.5 / 0.1843) |
| ELFF_NAND2 | slow_1p08V_125C | 4 of 80 | 12 of 90 | 5 | +16.4 (removal RN rise, 1.75 / 0.0186) | -21.1 (recovery RN rise, 1.75 / 0.0186) |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 6 of 64 | 19 of 72 | 8 | +21.9 (setup B rise, 1.75 / 0.1843) | -20.3 (hold B rise, 2.5 / 0.1843) |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 2 of 64 | 6 of 72 | 2 | +12.9 (setup B rise, 1.75 / 0.1843) | -10.9 (hold A fall, 2.5 / 0.1843) |
| ELFF_MUX2 | typ_1p20V_25C | 11 of 112 | 39 of 126 | 14 | +36.7 (hold S rise, 0.675 / 0.35) | -18.0 (hold D1 rise, 2.5 / 0.1843) |
| ELFF_MUX2 | slow_1p08V_125C | 11 of 112 | 14 of 126 | 5 | +50.0 (hold S rise, 0.675 / 0.0186) | -19.5 (recovery RN rise, 1.75 / 0.0186) |

155 of the 1088 readings lie past the tolerance, 39 of the 512 on the data
axis and 116 of the 576 at the CLK middle, where the CLK axis keeps two
points. 48 of the 155 lie under the search, on the optimistic side, where a
timer passes a path that fails, and 36 lie within 40 ps of 0, where the 2 ps
floor holds. On the data axis, 33 of the 39 lie at 0.225 and 0.675 ns, on
either side of the knee between 0.1 and 1 ns. The reading past the tolerance
that lies furthest under the search is the hold of a rising B of ELFF_NAND2 at
typ_1p20V_25C with a 2.5 ns data edge and the 0.1843 ns CLK middle, -387.5 ps
against -367.2 ps (5.5%). On the data axis it is the setup of a falling S of
ELFF_MUX2 at slow_1p08V_125C with a 0.675 ns data edge and a 0.35 ns CLK edge,
100.8 ps against 112.5 ps. The readings past the tolerance stand on the
pending row `miss:liberty:constraint_between`. Two of them, that setup of
ELFF_MUX2 and the hold of a rising A of ELFF_NAND2 at typ_1p20V_25C with a 1
ns data edge and the 0.1843 ns CLK middle (-10.2 ps read against 1.6 ps
searched), are searched again in `tests/test_between.py` as expected failures.
The same test searches the hold of a falling D0 of ELFF_MUX2 at
slow_1p08V_125C with a 1.75 ns data edge and a 0.35 ns CLK edge, read 1355.5
ps against 1360.9 ps searched, and requires it to agree.

A grid of six data points, with 0.675 ns added, and three CLK points, read
bilinearly from the searches of the same run, would still leave 36 of its 576
middle readings past the tolerance. A third CLK point alone would add half of
the sweeps' CPU time, about 1630 s in the run of section 6, or about 800 s of
wall time to a CI run on two cores.

## 9. Runs

Each job is one single-threaded ngspice process in its own folder under
`build/char/CORNER/CELL/JOB/`, with the kit's .spiceinit. The pool runs as
many jobs at once as the process may use cores. It starts them in order of
their count of largest steps, the longest first, so that no worker waits on
one long job at the end of the stage. Every run stops after a fixed count of
points. Each transient stops on a whole number of its largest steps, because
ngspice stopped with "timestep too small" at the stop time of an RN arc run
at 20 ps whose stop was no multiple of the step, and ran clean where it was.
The pool reads the CPU time of each run from the operating system, and the
stage writes the job kind, simulated time, count of largest steps and CPU
time of every job to `build/char/cost.json`. The results are written as JSON,
and the Liberty, Verilog and datasheet writers read only those files.

## 10. Method and Cost

### 10.1 Methods

The characterisation has two methods. The default method builds the views.
The reference method is the method that built them until this change, and it
is kept to judge the default, as `make compare` runs both on the same
extracted netlists and compares every entry of their Liberty files. The
settings of the two methods are given in the table below.

| Setting | Reference | Default |
|---|---|---|
| largest step of a constraint or pulse search | 5 ps | 30 ps |
| constraint search | sweep over the data slew (section 4) | sweep over the data slew (section 4) |
| largest step of an arc run at 1 and 10 fF | 5 ps | 10 ps |
| largest step of an arc run at 40 to 300 fF | 5 ps | 20 ps |
| arc runs of one slew | one over all five loads | one for each load |
| arc phase | 3 ns + 1.5 ramps + 1e4 s/F x the largest load | 3 ns + 1.5 ramps + 4e4 s/F x its load |
| leakage over an arc phase | supply current just before the edge | operating point of the held state |
| largest step of the energy runs | 20 ps | 20 ps |

A search judges an output crossing against a time limit, and ngspice's
truncation control sets the step inside the edges. In 24 searches of 12.5 ps
resolution drawn at random from an earlier reference run, a 30 ps step gave
the same result as 5 ps in every one, and a 40 ps step differed by one
bisection step in one of them. At the 1.5625 ps grid of the sweeps, the 30 ps
step moves a constraint from the 5 ps reference by up to 7.8 ps below 1 ns and
by up to 14.1 ps (0.9%) at a hold of 1.61 ns (section 10.2). An arc run
measures slews, and at 1 fF a 20 ps step moved a 37 ps slew of ELFF_MUX2 by
3.8 ps where 10 ps moved it by 0.7 ps.

The reference method's arc phase ends too early for the largest loads at the
slow corner. The 0.3 pF rise of ELFF_MUX2 at slow_1p08V_125C settles about
12 ns after its edge, while its phase ended 3 ns after it, so the Liberty of
the reference method holds a CLK-to-Q rise energy of -24 fJ there. Phases of
2.5e4, 4e4, 6e4 and 9e4 s/F gave 39.8, 45.0, 45.4 and 45.5 fJ in one run of
that point, so the default method takes 4e4 s/F. Its arc energies differ from
the reference's at those loads for that reason, and
`tests/test_method.py` now requires every CLK and RN arc energy of the built
Liberty to be positive. The leakage over an arc phase comes from the
operating point of the held state (section 5), because the supply current
just before an edge still holds the tail of a slow output edge.

### 10.2 Comparison

`make compare` characterises every cell with the reference method into
`build/reference/` and with the default method into `build/`, on the same
extracted netlists in one run, and `python -m muster.char.compare` compares
every entry of the two Liberty files of each corner. Delays and slews must
agree within 5% or 2 ps, constraints within the wider of the two final search
brackets (1.5625 ps or 1% of the figure, and half a grid step more), and
energy, capacitance and leakage within 5%. Any other attribute must be equal,
and an entry on one side only is a miss. The comparison, with every miss and
both its values, is the generated muster Characterisation Method Comparison
document (doc/method_comparison.md). Its figures from the run on the views of
this change are summarised in the table below, which gives the largest
deviation of each kind as a share of its tolerance.

| Corner | Kind | Tolerance | Entries | Largest share | Past tolerance |
|---|---|---|---|---|---|
| typ_1p20V_25C | delay | 5% or 2 ps | 500 | 0.85 | 0 |
| typ_1p20V_25C | constraint | one final search bracket | 336 | 1.35 | 19 |
| typ_1p20V_25C | energy | 5% | 530 | 9.83 | 5 |
| typ_1p20V_25C | capacitance | 5% | 39 | 0.00 | 0 |
| typ_1p20V_25C | leakage | 5% | 94 | 0.00 | 0 |
| slow_1p08V_125C | delay | 5% or 2 ps | 500 | 0.54 | 0 |
| slow_1p08V_125C | constraint | one final search bracket | 336 | 1.09 | 4 |
| slow_1p08V_125C | energy | 5% | 530 | 66.25 | 23 |
| slow_1p08V_125C | capacitance | 5% | 39 | 0.00 | 0 |
| slow_1p08V_125C | leakage | 5% | 94 | 0.00 | 0 |

Every energy past its tolerance is an arc energy at 0.3 pF, 5 at
typ_1p20V_25C and 23 at slow_1p08V_125C, where the reference method's phase
ends before the output has settled (section 10.1). They include the CLK-to-Q
rise energies of ELFF_MUX2 at slow_1p08V_125C, which the reference gives as
-30.4 to -16.9 fJ and the default as 39.0 to 39.4 fJ. Every other energy
agrees within 5%, and every delay and slew within 0.85 of its tolerance.
Capacitance and leakage come from the same runs under both methods and agree
exactly.

23 of the 672 constraints lie past one final search bracket of the reference,
by at most 1.35 of it. 22 of them differ by two grid steps (3.1 ps). The
largest share and the largest difference among them are the recovery of
ELFF_MUX2 at typ_1p20V_25C with RN and CLK edges of 0.35 ns, 270.3 ps against
265.6 ps (4.7 ps against a bracket of 3.4 ps). The largest difference of any
constraint is 14.1 ps (0.9%), in the 1.61 ns hold of a falling D1 of ELFF_MUX2
at typ_1p20V_25C with a 2.5 ns data edge, within its bracket. The 30 ps step
therefore places a constraint less closely than the 1.5625 ps grid of its
search. These entries stand on the pending row `miss:compare:constraint`, and
`tests/test_method.py` searches one of them by both methods as an expected
failure, the hold of a falling A of ELFF_NAND2 at typ_1p20V_25C with 0.0186 ns
data and CLK edges, 128.1 ps against 131.2 ps.

### 10.3 Cost

The CPU time of each cell over both corners, in the same run, is given in the
table below. The share is the default method's CPU time over the
reference's.

| Cell | CPU (s), reference | CPU (s), default | Share |
|---|---|---|---|
| DDFF_ELM_NAND2 | 1790.2 | 733.7 | 0.410 |
| ELFF_MUX2 | 6531.8 | 2587.0 | 0.396 |
| ELFF_NAND2 | 2717.7 | 1133.1 | 0.417 |
| INV_1 | 13.5 | 18.1 | 1.336 |
| all | 11053.2 | 4471.8 | 0.405 |

The cost of each job kind of each clocked cell at each corner is given in the
table below, printed by `python -m muster.char.cost
build/reference/char/cost.json build/char/cost.json` from that run. The
simulated time counts every transient of every job, the repeated runs of a
search included, and a retention job simulates 10 ms with a coarse step. For
a sweep it counts each bracket move once and every bisection at its full
count of halvings, so it bounds the transients that the sweep runs.

| Cell | Corner | Job kind | Jobs | Simulated (ns), reference | CPU (s), reference | Jobs, default | Simulated (ns), default | CPU (s), default |
|---|---|---|---|---|---|---|---|---|
| DDFF_ELM_NAND2 | typ_1p20V_25C | capacitance | 1 | 18 | 1.3 | 1 | 18 | 1.9 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | clock energy | 3 | 502 | 11.6 | 3 | 502 | 15.8 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | input energy | 3 | 233 | 4.1 | 3 | 233 | 6.8 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | clock arc | 5 | 1620 | 100.3 | 25 | 1812 | 61.9 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | setup and hold | 16 | 10013 | 790.3 | 16 | 10024 | 258.6 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | pulse width | 8 | 975 | 68.6 | 8 | 976 | 29.4 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | retention | 1 | 10000000 | 2.9 | 1 | 10000000 | 4.2 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | capacitance | 1 | 18 | 1.2 | 1 | 18 | 2.2 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | clock energy | 3 | 502 | 10.4 | 3 | 502 | 16.2 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | input energy | 3 | 233 | 4.6 | 3 | 233 | 7.0 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | clock arc | 5 | 1620 | 104.6 | 25 | 1812 | 65.7 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | setup and hold | 16 | 10013 | 619.1 | 16 | 10024 | 232.6 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | pulse width | 8 | 975 | 69.0 | 8 | 976 | 27.0 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | retention | 1 | 10000000 | 2.3 | 1 | 10000000 | 4.3 |
| ELFF_MUX2 | typ_1p20V_25C | capacitance | 1 | 30 | 2.7 | 1 | 30 | 4.7 |
| ELFF_MUX2 | typ_1p20V_25C | leakage | 1 | 0 | 0.4 | 1 | 0 | 0.5 |
| ELFF_MUX2 | typ_1p20V_25C | clock energy | 3 | 1041 | 28.1 | 3 | 1041 | 45.9 |
| ELFF_MUX2 | typ_1p20V_25C | input energy | 3 | 495 | 11.8 | 3 | 495 | 19.5 |
| ELFF_MUX2 | typ_1p20V_25C | clock arc | 5 | 1620 | 136.7 | 25 | 1812 | 85.9 |
| ELFF_MUX2 | typ_1p20V_25C | clear arc | 5 | 795 | 63.6 | 25 | 872 | 43.9 |
| ELFF_MUX2 | typ_1p20V_25C | setup and hold | 48 | 30038 | 2805.7 | 48 | 30072 | 991.0 |
| ELFF_MUX2 | typ_1p20V_25C | recovery and removal | 4 | 2394 | 198.7 | 4 | 2397 | 71.4 |
| ELFF_MUX2 | typ_1p20V_25C | pulse width | 10 | 1380 | 134.9 | 10 | 1382 | 46.7 |
| ELFF_MUX2 | typ_1p20V_25C | retention | 1 | 10000000 | 3.2 | 1 | 10000000 | 4.1 |
| ELFF_MUX2 | slow_1p08V_125C | capacitance | 1 | 30 | 2.7 | 1 | 30 | 4.1 |
| ELFF_MUX2 | slow_1p08V_125C | leakage | 1 | 0 | 0.4 | 1 | 0 | 0.7 |
| ELFF_MUX2 | slow_1p08V_125C | clock energy | 3 | 1041 | 37.2 | 3 | 1041 | 45.1 |
| ELFF_MUX2 | slow_1p08V_125C | input energy | 3 | 495 | 15.4 | 3 | 495 | 18.7 |
| ELFF_MUX2 | slow_1p08V_125C | clock arc | 5 | 1620 | 148.9 | 25 | 1812 | 89.4 |
| ELFF_MUX2 | slow_1p08V_125C | clear arc | 5 | 795 | 66.2 | 25 | 872 | 43.1 |
| ELFF_MUX2 | slow_1p08V_125C | setup and hold | 48 | 30038 | 2529.6 | 48 | 30072 | 947.4 |
| ELFF_MUX2 | slow_1p08V_125C | recovery and removal | 4 | 2394 | 202.3 | 4 | 2397 | 69.1 |
| ELFF_MUX2 | slow_1p08V_125C | pulse width | 10 | 1380 | 139.8 | 10 | 1382 | 50.5 |
| ELFF_MUX2 | slow_1p08V_125C | retention | 1 | 10000000 | 3.5 | 1 | 10000000 | 5.3 |
| ELFF_NAND2 | typ_1p20V_25C | capacitance | 1 | 24 | 2.0 | 1 | 24 | 3.1 |
| ELFF_NAND2 | typ_1p20V_25C | leakage | 1 | 0 | 0.4 | 1 | 0 | 0.6 |
| ELFF_NAND2 | typ_1p20V_25C | clock energy | 3 | 543 | 13.6 | 3 | 543 | 22.0 |
| ELFF_NAND2 | typ_1p20V_25C | input energy | 3 | 380 | 7.4 | 3 | 380 | 13.7 |
| ELFF_NAND2 | typ_1p20V_25C | clock arc | 5 | 1620 | 122.2 | 25 | 1812 | 75.7 |
| ELFF_NAND2 | typ_1p20V_25C | clear arc | 5 | 795 | 57.3 | 25 | 872 | 37.2 |
| ELFF_NAND2 | typ_1p20V_25C | setup and hold | 16 | 10013 | 885.8 | 16 | 10024 | 294.6 |
| ELFF_NAND2 | typ_1p20V_25C | recovery and removal | 4 | 2394 | 202.9 | 4 | 2397 | 70.3 |
| ELFF_NAND2 | typ_1p20V_25C | pulse width | 10 | 1380 | 114.0 | 10 | 1382 | 43.9 |
| ELFF_NAND2 | typ_1p20V_25C | retention | 1 | 10000000 | 3.2 | 1 | 10000000 | 3.7 |
| ELFF_NAND2 | slow_1p08V_125C | capacitance | 1 | 24 | 2.0 | 1 | 24 | 3.4 |
| ELFF_NAND2 | slow_1p08V_125C | leakage | 1 | 0 | 0.3 | 1 | 0 | 0.3 |
| ELFF_NAND2 | slow_1p08V_125C | clock energy | 3 | 543 | 13.0 | 3 | 543 | 22.2 |
| ELFF_NAND2 | slow_1p08V_125C | input energy | 3 | 380 | 10.8 | 3 | 380 | 14.3 |
| ELFF_NAND2 | slow_1p08V_125C | clock arc | 5 | 1620 | 125.5 | 25 | 1812 | 79.0 |
| ELFF_NAND2 | slow_1p08V_125C | clear arc | 5 | 795 | 65.5 | 25 | 872 | 36.6 |
| ELFF_NAND2 | slow_1p08V_125C | setup and hold | 16 | 10013 | 781.5 | 16 | 10024 | 295.8 |
| ELFF_NAND2 | slow_1p08V_125C | recovery and removal | 4 | 2394 | 188.1 | 4 | 2397 | 66.3 |
| ELFF_NAND2 | slow_1p08V_125C | pulse width | 10 | 1380 | 119.3 | 10 | 1382 | 46.1 |
| ELFF_NAND2 | slow_1p08V_125C | retention | 1 | 10000000 | 2.8 | 1 | 10000000 | 4.2 |
| INV_1 | typ_1p20V_25C | leakage | 1 | 0 | 0.1 | 1 | 0 | 0.1 |
| INV_1 | slow_1p08V_125C | leakage | 1 | 0 | 0.1 | 1 | 0 | 0.2 |

The placement of the reference trial's edge (section 4) leaves the cost of a
sweep as it was. Three sweeps of the reference method at slow_1p08V_125C, a
hold of DDFF_ELM_NAND2, the RN recovery of ELFF_NAND2 and a setup of
ELFF_MUX2, were run in turn with the reference edge 2 ns from CLK and at its
placement, three pairs each, and gave median ratios of CPU time of 1.04, 0.98
and 1.07. CPU readings on this machine vary more than that between runs. The
arc, energy and pulse decks of this run, byte-equal to those of the `make
compare` run on the views of 3c8b47a, took 0.82 to 1.86 times their CPU time
there.

### 10.4 Projection

The projection below sets the full cell list of the muster-rows
Architecture, section 2, the die's core and the own checks against the
specification's 60 minutes under `taskset -c 0,1`, which must hold a margin
of 10 minutes. The characterisation figures are CPU seconds of the default
method over both corners, from the `make compare` run on the views of 3c8b47a,
in which the default method took 3694 s, and a cell not yet drawn is
estimated from a drawn one as the table below states.

| Cell | CPU (s) | Basis |
|---|---|---|
| INV_1 | 13 | measured |
| TAP | 0 | not characterised |
| FILL1 | 0 | not characterised |
| ELFF_NAND2 | 926 | measured |
| DDFF_ELM_NAND2 | 601 | measured |
| ELFF_MUX2 | 2154 | measured |
| BUF_2 | 13 | as INV_1 |
| NAND2_1 | 26 | twice INV_1, one arc per input |
| TIEHL | 0 | INV_1's leakage job alone |
| ELFF_NOR2 | 926 | as ELFF_NAND2 |
| DOMINO_AND2 | 174 | ELFF_NAND2's capacitance, leakage, clock arcs and energies, no searches |
| ELFF_MUX4 | 24338 | ELFF_MUX2 x 1.3 for its larger netlist, with 512 constraint sweeps per corner against 48, 8 times the CLK energy states and twice the data pins |

The characterisation of the full list takes 29171 s of CPU time, or
14586 s on two workers. ELFF_MUX4 is most of it,
because the planner sweeps setup and hold in every side state of each data
pin. Its D0 to D3 have 8 side states each and S0 and S1 have 16 each, 64 in
all against 6 for ELFF_MUX2.

The other stages of CI are taken from the 2-core run of faf02b0, alone under
`taskset -c 0,1` on a clean clone, as given in the table below.

| Stage | 2-core wall (s) | Assumption |
|---|---|---|
| install | 31 | as measured |
| cells, views and extraction | 139 | 64 s for 6 cells, scaled to 13 |
| block flow of the die's core | 398 | twice the 199 s of the central block, counted in full although it runs beside the characterisation |
| function check | 63 | 38 s for 3 ELFF cells, scaled to 5 |
| unit tests | 542 | 250 s for 6 cells, scaled to 13 |
| signoff run | 778 | 359 s for 6 cells, scaled to 13 |

The projection ends at 16537 s, or 276 minutes, against the target of
50 minutes. With the side states of ELFF_MUX4 cut to two for each pin, 12 in
all, its characterisation would take about 5644 s of CPU time and the
whole list 10477 s, which ends the projection at 7189 s, or
120 minutes. The projection therefore does not fit. The
characterisation is the stage that holds it back, ELFF_MUX4's constraint
sweeps first. The sweeps that carry the constraint tables to the data
max_transition raised the constraint CPU time of the six drawn cells from
1178 s to 2789 s, measured in the `make char` runs before and after that
change on eight workers.

### 10.5 Placer Cost

The exact placer of the layout generator (the muster ELFF cell document,
section 5) runs before characterisation, in the cells stage. Its CPU time per
cell is given in the table below. Each cell was generated once by the order
search alone and once with the exact placer, eight runs side by side on 8
cores from the tree of the change that added the placer, and the CPU time
counts the generator and its worker processes. The difference is the placer's
cost, its routing and the second spread routed ahead of time included.

| Cell | CPU (s), order search | CPU (s), with the exact placer | Added (s) | Sites |
|---|---|---|---|---|
| INV_1 | 0.0 | 1.0 | 1.0 | 3 |
| ELFF_NAND2 | 7.1 | 54.9 | 47.8 | 28 |
| DDFF_ELM_NAND2 | 16.7 | 59.1 | 42.4 | 23 |
| ELFF_MUX2 | 73.5 | 124.1 | 50.6 | 37 |

The four cells add 142 s of CPU time, or about 71 s on two workers. Set
against the full list with ELFF_NOR2 and DOMINO_AND2 as ELFF_NAND2, ELFF_MUX4
as 1.3 times ELFF_MUX2 and each static cell as INV_1, the placer adds about
306 s of CPU time, or 153 s on two workers, which the projection of section
10.4 does not hold, as it counts the cells stage from faf02b0. The stage wall
times on 8 cores are given in the muster ELFF cell document, section 5.

## 11. Failures

The stage stops with a message naming the job when the netlist is missing or
incomplete, when ngspice is missing or exits with an error, or when a point
lacks a measurement. A constraint search stops it as well when its safe end
fails or its failing end already works, after up to 16 moves of a sweep's
bracket, or when a trial cannot be judged, so no search bound is ever written
as a constraint. An energy run stops it where the output moves in a phase that
must leave it, where a CLK rise that should store a new value leaves the
output, where an operating point loses the stored value, or where a search
result lies off its grid. The Liberty writer refuses a missing or truncated
result file, a table of the wrong size, an index past its stated bound, a
constraint index that ends short of its pin's max_transition, a clocked cell
without its constraints, its pulse widths at each pulse slew, a CLK power
group in every stored value and data state, a data or RN power group at either
CLK level or leakage at both CLK levels, and an RN arc whose timing type does
not match the output's polarity. It writes no Liberty file unless every corner
is complete.
