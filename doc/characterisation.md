# muster Characterisation

## 1. Method

Every cell is characterised on the flat netlist that `signoff extract` writes
to `build/extracted/CELL.spice`, with the kit's ngspice models of the corner.
The corners are given in the table below.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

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
Leakage is read in every input state from the supply and the input drivers
together, because gate leakage flows from the drivers. The cell's leakage
figure is the greatest state.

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
load, with CLK high, which is the slower state. The Liberty ff group of every
ELFF cell states clear "!RN", and the RN arc of each output is given in the
table below.

| Output | Function | RN forces | Timing type | Sense | Tables |
|---|---|---|---|---|---|
| QN | IQN | rise | preset | negative_unate | cell_rise, rise_transition, rise_power |
| Q | IQ | fall | clear | positive_unate | cell_fall, fall_transition, fall_power |

Setup, hold, recovery and removal are found on a 2 by 2 grid of data (or RN)
slew and CLK slew, both 0.0186 and 0.35 ns. A constraint is the shortest
separation, between the 50% points, at which the output is right and its
clock-to-output delay is at most 1.1 times that of the same edge with the data
2 ns away. Recovery and removal are found with data that store a 1. Removal is
the shortest release after the CLK rise that leaves the output within 10% of
VDD of its cleared level (VDD for QN, VSS for Q) throughout. Each search is
one ngspice process: a reference run, a run at each end of the range, and a
fixed bisection of six steps. The range ends must fail and pass, so a boundary
outside the range, or a run that cannot be judged, stops the stage. The ranges
are given in the table below, with a resolution of 1/64 of their span. Each
result is stored as its grid point, the range's failing end plus a whole
number of steps, so that no view prints float noise. A result more than a
thousandth of a step off its grid stops the stage.

| Constraint | Range (ns) |
|---|---|
| setup | -0.6 to 0.2 |
| hold | 0 to 0.8 |
| recovery | 0.1 to 0.9 |
| removal | -1.0 to 0 |
| pulse widths | 0.1 to 1.3 |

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

Pulse widths are found at a CLK and RN slew of 0.0186 ns with either stored
level, captured through the first data pin in its first side state, and the
worse stands. Pin capacitance is found for every input, CLK and RN included,
as for the combinational cells, and leakage in every input state with CLK low.

## 5. Sequential Results

The figures below come from `make char` on eight workers, at an input slew of
0.1 ns and a load of 0.01 pF for the delays, and at data and CLK slews of
0.0186 ns for the constraints (ns). Setup and hold are given for the rising
and the falling data edge of the first data pin (A, or D0 of ELFF_MUX2). The
output is QN for the NAND2 cells and Q for ELFF_MUX2.

| Cell | Corner | CLK to output rise | CLK to output fall | RN to output | Setup | Hold | Recovery | Removal | CLK high | CLK low | RN low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 0.738 | 0.379 | 0.614 | -0.037 / -0.113 | 0.238 / 0.150 | 0.362 | -0.250 | 0.550 | 0.438 | 0.438 |
| ELFF_NAND2 | slow_1p08V_125C | 1.188 | 0.613 | 0.968 | -0.075 / -0.188 | 0.388 / 0.238 | 0.625 | -0.453 | 0.887 | 0.719 | 0.681 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 0.792 | 0.348 | none | -0.037 / -0.100 | 0.250 / 0.125 | none | none | 0.531 | 0.344 | none |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 1.259 | 0.560 | none | -0.075 / -0.175 | 0.388 / 0.212 | none | none | 0.869 | 0.531 | none |
| ELFF_MUX2 | typ_1p20V_25C | 0.544 | 0.796 | 0.706 | -0.075 / -0.137 | 0.275 / 0.175 | 0.388 | -0.266 | 0.606 | 0.475 | 0.550 |
| ELFF_MUX2 | slow_1p08V_125C | 0.908 | 1.286 | 1.114 | -0.125 / -0.225 | 0.450 / 0.275 | 0.650 | -0.469 | 1.000 | 0.775 | 0.850 |

The RN arc of the NAND2 cells is the QN rise and that of ELFF_MUX2 the Q
fall. The run took 460 jobs with 752 table points over both corners, and
1710 bisection trials at each corner (405 for ELFF_NAND2, 324 for
DDFF_ELM_NAND2 and 981 for ELFF_MUX2), in 629 s of wall time for the whole
stage on eight workers, with the block flow of `make block` running beside it.

## 6. Runs

Each job is one single-threaded ngspice process in its own folder under
`build/char/CORNER/CELL/JOB/`, with the kit's .spiceinit. A job sweeps every
load of one input slew in a control loop, so the models load once per job.
The pool runs as many jobs at once as the process may use cores. Every run
stops after a fixed count of points. The results are written as JSON, and the
Liberty, Verilog and datasheet writers read only those files.

## 7. Failures

The stage stops with a message naming the job when the netlist is missing or
incomplete, when ngspice is missing or exits with an error, or when a point
lacks a measurement. A constraint search stops it as well when its safe end
fails, when its failing end already works, or when a trial cannot be judged,
so no search bound is ever written as a constraint. The Liberty writer refuses
a missing or truncated result file, a table of the wrong size, an index past
its stated bound, a clocked cell without its constraints or pulse widths, and
an RN arc whose timing type does not match the output's polarity.
It writes no Liberty file unless every corner is complete.
