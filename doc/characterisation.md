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

Pulse widths are found with the pin's edges at 0.0186 ns and at its
max_transition, 0.35 ns for CLK and 2.5 ns for RN, with either stored level,
captured through the first data pin in its first side state, and the worse
stands at each slew. The Liberty holds each width as a table over the two
slews. A slow edge writes a 0 only once CLKD has risen while CLK is still high,
so the width at the max_transition is the one that a block must meet. Where
the width is shorter than the ramp, the two edges of the pulse meet before the
other rail and the pulse is drawn as a triangle. A pulse search runs from
0.1 ns to 1.3 ns plus one full ramp, and its delays are taken from the start
of the judged edge, because a 2.5 ns RN edge clears the cell before its 50%
point. CLK keeps a 0.1 ns edge in the RN search. Pin capacitance is found for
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

The figures below come from `make char` on eight workers, at an input slew of
0.1 ns and a load of 0.01 pF for the delays, and at data and CLK slews of
0.0186 ns for the constraints (ns). Setup and hold are given for the rising
and the falling data edge of the first data pin (A, or D0 of ELFF_MUX2). The
pulse widths are given with the pin's edges at 0.0186 ns and at its
max_transition. The output is QN for the NAND2 cells and Q for ELFF_MUX2.

| Cell | Corner | CLK to output rise | CLK to output fall | RN to output | Setup | Hold | Recovery | Removal | CLK high | CLK low | RN low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 0.738 | 0.379 | 0.614 | -0.037 / -0.113 | 0.238 / 0.150 | 0.362 | -0.250 | 0.542 / 0.769 | 0.446 / 0.518 | 0.427 / 1.777 |
| ELFF_NAND2 | slow_1p08V_125C | 1.188 | 0.613 | 0.968 | -0.075 / -0.188 | 0.388 / 0.238 | 0.625 | -0.453 | 0.889 / 1.131 | 0.716 / 0.685 | 0.696 / 2.364 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 0.792 | 0.348 | none | -0.037 / -0.100 | 0.250 / 0.125 | none | none | 0.542 / 0.769 | 0.331 / 0.713 | none |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 1.259 | 0.560 | none | -0.075 / -0.175 | 0.388 / 0.212 | none | none | 0.869 / 1.131 | 0.523 / 0.797 | none |
| ELFF_MUX2 | typ_1p20V_25C | 0.544 | 0.796 | 0.706 | -0.075 / -0.137 | 0.275 / 0.175 | 0.388 | -0.266 | 0.619 / 0.824 | 0.465 / 0.713 | 0.542 / 2.029 |
| ELFF_MUX2 | slow_1p08V_125C | 0.908 | 1.286 | 1.114 | -0.125 / -0.225 | 0.450 / 0.275 | 0.650 | -0.469 | 1.004 / 1.242 | 0.773 / 0.824 | 0.850 / 2.699 |

The RN arc of the NAND2 cells is the QN rise and that of ELFF_MUX2 the Q
fall. The pulse and RN columns are taken from the `make views` run of the
change that added the pulse widths at the max_transition, and the other
columns from the earlier run of the same cells. That run took 522 jobs with
808 table points over both corners and 1836 bisection trials at each corner,
in 782 s of wall time for the whole stage on eight workers. These figures were
made by the reference method of section 9.1. The default method, which builds
the views now, gives every figure of this table within the tolerances of
section 9.2, and the datasheets carry its figures.

The table below gives the energy of one whole CLK cycle at a CLK slew of
0.1 ns with the output steady, from the CLK power groups of the same run, in
fJ. The data store 0 or 1 again through the first data pin.

| Cell | Corner | Storing 0 | Storing 1 |
|---|---|---|---|
| ELFF_NAND2 | typ_1p20V_25C | 47.5 | 83.9 |
| ELFF_NAND2 | slow_1p08V_125C | 37.1 | 66.5 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | 45.8 | 102.1 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | 34.9 | 75.3 |
| ELFF_MUX2 | typ_1p20V_25C | 51.7 | 106.7 |
| ELFF_MUX2 | slow_1p08V_125C | 40.1 | 81.4 |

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

## 8. Runs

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

## 9. Method and Cost

### 9.1 Methods

The characterisation has two methods. The default method builds the views.
The reference method is the method that built them until this change, and it
is kept to judge the default, as `make compare` runs both on the same
extracted netlists and compares every entry of their Liberty files. The
settings of the two methods are given in the table below.

| Setting | Reference | Default |
|---|---|---|
| largest step of a constraint or pulse search | 5 ps | 30 ps |
| largest step of an arc run at 1 and 10 fF | 5 ps | 10 ps |
| largest step of an arc run at 40 to 300 fF | 5 ps | 20 ps |
| arc runs of one slew | one over all five loads | one for each load |
| arc phase | 3 ns + 1.5 ramps + 1e4 s/F x the largest load | 3 ns + 1.5 ramps + 4e4 s/F x its load |
| leakage over an arc phase | supply current just before the edge | operating point of the held state |
| largest step of the energy runs | 20 ps | 20 ps |

A search judges an output crossing against a time limit, and ngspice's
truncation control sets the step inside the edges. In 24 searches drawn at
random from the reference run, a 30 ps step gave the same result as 5 ps in
every one, and a 40 ps step differed by one bisection step in one of them. An
arc run measures slews, and at 1 fF a 20 ps step moved a 37 ps slew of
ELFF_MUX2 by 3.8 ps where 10 ps moved it by 0.7 ps.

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

### 9.2 Comparison

`make compare` characterises every cell with the reference method into
`build/reference/` and with the default method into `build/`, on the same
extracted netlists in one run, and `python -m muster.char.compare` compares
every entry of the two Liberty files of each corner. Delays and slews must
agree within 5% or 2 ps, constraints within one bisection step of their
search, and energy, capacitance and leakage within 5%. Any other attribute
must be equal, and an entry on one side only is a miss. The comparison, with
every miss and both its values, is the generated muster Characterisation
Method Comparison document (doc/method_comparison.md). Its figures are
summarised in the table below, which gives the largest deviation of each kind
as a share of its tolerance.

| Corner | Kind | Tolerance | Entries | Largest share | Past tolerance |
|---|---|---|---|---|---|
| typ_1p20V_25C | delay | 5% or 2 ps | 500 | 0.72 | 0 |
| typ_1p20V_25C | constraint | one bisection step | 144 | 1.00 | 0 |
| typ_1p20V_25C | energy | 5% | 530 | 8.27 | 5 |
| typ_1p20V_25C | capacitance | 5% | 39 | 0.00 | 0 |
| typ_1p20V_25C | leakage | 5% | 94 | 0.00 | 0 |
| slow_1p08V_125C | delay | 5% or 2 ps | 500 | 0.53 | 0 |
| slow_1p08V_125C | constraint | one bisection step | 144 | 1.00 | 0 |
| slow_1p08V_125C | energy | 5% | 530 | 98.56 | 23 |
| slow_1p08V_125C | capacitance | 5% | 39 | 0.00 | 0 |
| slow_1p08V_125C | leakage | 5% | 94 | 0.00 | 0 |

Every entry past its tolerance is an arc energy at 0.3 pF, 5 at
typ_1p20V_25C and 23 at slow_1p08V_125C, where the reference method's phase
ends before the output has settled (section 9.1). They include the CLK-to-Q
rise energies of ELFF_MUX2 at slow_1p08V_125C, which the reference gives as
-24.3 to -11.3 fJ and the default as 44.4 to 45.1 fJ, and the phase study of
section 9.1 found 45.4 fJ at a settled point. Every other energy agrees
within 5%, every delay and slew within 0.72 of its tolerance, and every
constraint within one bisection step. Capacitance and leakage come from the
same runs under both methods and agree exactly.

### 9.3 Cost

The CPU time of each cell over both corners, in the same run, is given in the
table below. The share is the default method's CPU time over the
reference's.

| Cell | CPU (s), reference | CPU (s), default | Share |
|---|---|---|---|
| DDFF_ELM_NAND2 | 877.1 | 287.5 | 0.328 |
| ELFF_MUX2 | 2989.9 | 910.0 | 0.304 |
| ELFF_NAND2 | 1388.3 | 458.2 | 0.330 |
| INV_1 | 10.4 | 12.2 | 1.171 |
| all | 5265.7 | 1668.0 | 0.317 |

The cost of each job kind of each clocked cell at each corner is given in the
table below, printed by `python -m muster.char.cost
build/reference/char/cost.json build/char/cost.json` from that run. The
simulated time counts every transient of every job, the repeated runs of a
search included, and a retention job simulates 10 ms with a coarse step.

| Cell | Corner | Job kind | Jobs | Simulated (ns), reference | CPU (s), reference | Jobs, default | Simulated (ns), default | CPU (s), default |
|---|---|---|---|---|---|---|---|---|
| DDFF_ELM_NAND2 | typ_1p20V_25C | capacitance | 1 | 18 | 1.1 | 1 | 18 | 1.2 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | clock energy | 3 | 502 | 9.0 | 3 | 502 | 9.7 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | input energy | 3 | 233 | 3.7 | 3 | 233 | 4.0 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | clock arc | 5 | 1620 | 100.4 | 25 | 1812 | 38.1 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | setup and hold | 32 | 3513 | 242.4 | 32 | 3516 | 68.5 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | pulse width | 8 | 975 | 65.7 | 8 | 976 | 17.9 |
| DDFF_ELM_NAND2 | typ_1p20V_25C | retention | 1 | 10000000 | 2.3 | 1 | 10000000 | 2.5 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | capacitance | 1 | 18 | 1.1 | 1 | 18 | 1.9 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | clock energy | 3 | 502 | 9.0 | 3 | 502 | 9.7 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | input energy | 3 | 233 | 3.7 | 3 | 233 | 3.9 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | clock arc | 5 | 1620 | 108.7 | 25 | 1812 | 40.0 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | setup and hold | 32 | 3513 | 259.8 | 32 | 3516 | 70.2 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | pulse width | 8 | 975 | 68.0 | 8 | 976 | 17.6 |
| DDFF_ELM_NAND2 | slow_1p08V_125C | retention | 1 | 10000000 | 2.1 | 1 | 10000000 | 2.3 |
| ELFF_MUX2 | typ_1p20V_25C | capacitance | 1 | 30 | 2.5 | 1 | 30 | 2.5 |
| ELFF_MUX2 | typ_1p20V_25C | leakage | 1 | 0 | 0.6 | 1 | 0 | 0.7 |
| ELFF_MUX2 | typ_1p20V_25C | clock energy | 3 | 1041 | 25.6 | 3 | 1041 | 31.5 |
| ELFF_MUX2 | typ_1p20V_25C | input energy | 3 | 495 | 10.4 | 3 | 495 | 12.1 |
| ELFF_MUX2 | typ_1p20V_25C | clock arc | 5 | 1620 | 140.8 | 25 | 1812 | 52.8 |
| ELFF_MUX2 | typ_1p20V_25C | clear arc | 5 | 795 | 66.8 | 25 | 872 | 27.3 |
| ELFF_MUX2 | typ_1p20V_25C | setup and hold | 96 | 10540 | 998.7 | 96 | 10549 | 266.4 |
| ELFF_MUX2 | typ_1p20V_25C | recovery and removal | 8 | 830 | 78.4 | 8 | 830 | 20.5 |
| ELFF_MUX2 | typ_1p20V_25C | pulse width | 10 | 1380 | 125.4 | 10 | 1382 | 34.0 |
| ELFF_MUX2 | typ_1p20V_25C | retention | 1 | 10000000 | 3.0 | 1 | 10000000 | 3.1 |
| ELFF_MUX2 | slow_1p08V_125C | capacitance | 1 | 30 | 2.5 | 1 | 30 | 3.3 |
| ELFF_MUX2 | slow_1p08V_125C | leakage | 1 | 0 | 0.5 | 1 | 0 | 0.7 |
| ELFF_MUX2 | slow_1p08V_125C | clock energy | 3 | 1041 | 27.4 | 3 | 1041 | 36.9 |
| ELFF_MUX2 | slow_1p08V_125C | input energy | 3 | 495 | 10.5 | 3 | 495 | 12.5 |
| ELFF_MUX2 | slow_1p08V_125C | clock arc | 5 | 1620 | 149.0 | 25 | 1812 | 54.3 |
| ELFF_MUX2 | slow_1p08V_125C | clear arc | 5 | 795 | 68.6 | 25 | 872 | 26.8 |
| ELFF_MUX2 | slow_1p08V_125C | setup and hold | 96 | 10540 | 1075.5 | 96 | 10549 | 271.2 |
| ELFF_MUX2 | slow_1p08V_125C | recovery and removal | 8 | 830 | 73.7 | 8 | 830 | 18.6 |
| ELFF_MUX2 | slow_1p08V_125C | pulse width | 10 | 1380 | 127.1 | 10 | 1382 | 32.0 |
| ELFF_MUX2 | slow_1p08V_125C | retention | 1 | 10000000 | 2.9 | 1 | 10000000 | 2.9 |
| ELFF_NAND2 | typ_1p20V_25C | capacitance | 1 | 24 | 1.7 | 1 | 24 | 1.9 |
| ELFF_NAND2 | typ_1p20V_25C | leakage | 1 | 0 | 0.4 | 1 | 0 | 0.5 |
| ELFF_NAND2 | typ_1p20V_25C | clock energy | 3 | 543 | 11.7 | 3 | 543 | 12.8 |
| ELFF_NAND2 | typ_1p20V_25C | input energy | 3 | 380 | 7.3 | 3 | 380 | 8.0 |
| ELFF_NAND2 | typ_1p20V_25C | clock arc | 5 | 1620 | 133.5 | 25 | 1812 | 46.5 |
| ELFF_NAND2 | typ_1p20V_25C | clear arc | 5 | 795 | 61.0 | 25 | 872 | 24.2 |
| ELFF_NAND2 | typ_1p20V_25C | setup and hold | 32 | 3513 | 288.4 | 32 | 3516 | 80.3 |
| ELFF_NAND2 | typ_1p20V_25C | recovery and removal | 8 | 830 | 66.1 | 8 | 830 | 17.7 |
| ELFF_NAND2 | typ_1p20V_25C | pulse width | 10 | 1380 | 112.4 | 10 | 1382 | 29.8 |
| ELFF_NAND2 | typ_1p20V_25C | retention | 1 | 10000000 | 2.7 | 1 | 10000000 | 3.4 |
| ELFF_NAND2 | slow_1p08V_125C | capacitance | 1 | 24 | 1.8 | 1 | 24 | 1.9 |
| ELFF_NAND2 | slow_1p08V_125C | leakage | 1 | 0 | 0.3 | 1 | 0 | 0.3 |
| ELFF_NAND2 | slow_1p08V_125C | clock energy | 3 | 543 | 12.4 | 3 | 543 | 15.3 |
| ELFF_NAND2 | slow_1p08V_125C | input energy | 3 | 380 | 7.2 | 3 | 380 | 8.4 |
| ELFF_NAND2 | slow_1p08V_125C | clock arc | 5 | 1620 | 130.6 | 25 | 1812 | 46.9 |
| ELFF_NAND2 | slow_1p08V_125C | clear arc | 5 | 795 | 61.6 | 25 | 872 | 24.5 |
| ELFF_NAND2 | slow_1p08V_125C | setup and hold | 32 | 3513 | 309.0 | 32 | 3516 | 84.3 |
| ELFF_NAND2 | slow_1p08V_125C | recovery and removal | 8 | 830 | 68.2 | 8 | 830 | 17.9 |
| ELFF_NAND2 | slow_1p08V_125C | pulse width | 10 | 1380 | 109.4 | 10 | 1382 | 30.8 |
| ELFF_NAND2 | slow_1p08V_125C | retention | 1 | 10000000 | 2.6 | 1 | 10000000 | 2.7 |
| INV_1 | typ_1p20V_25C | leakage | 1 | 0 | 0.1 | 1 | 0 | 0.1 |
| INV_1 | slow_1p08V_125C | leakage | 1 | 0 | 0.1 | 1 | 0 | 0.2 |

### 9.4 Projection

The projection below sets the full cell list of the muster-rows
Architecture, section 2, the die's core and the own checks against the
specification's 60 minutes under `taskset -c 0,1`, which must hold a margin
of 10 minutes. The characterisation figures are CPU seconds of the default
method over both corners, from the `make compare` run of section 9.2, and a
cell not yet drawn is estimated from a drawn one as the table below states.

| Cell | CPU (s) | Basis |
|---|---|---|
| INV_1 | 12 | measured |
| TAP | 0 | not characterised |
| FILL1 | 0 | not characterised |
| ELFF_NAND2 | 458 | measured |
| DDFF_ELM_NAND2 | 288 | measured |
| ELFF_MUX2 | 910 | measured |
| BUF_2 | 12 | as INV_1 |
| NAND2_1 | 24 | twice INV_1, one arc per input |
| TIEHL | 0 | INV_1's leakage job alone |
| ELFF_NOR2 | 458 | as ELFF_NAND2 |
| DOMINO_AND2 | 142 | ELFF_NAND2's capacitance, leakage, clock arcs and energies, no searches |
| ELFF_MUX4 | 8593 | ELFF_MUX2 x 1.3 for its larger netlist, with 1024 setup and hold searches per corner against 96, 8 times the CLK energy states and twice the data pins |

The characterisation of the full list takes 10898 s of CPU time, or
5449 s on two workers. ELFF_MUX4 is most of it,
because the planner searches setup and hold in every side state of each data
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

The projection ends at 7400 s, or 123 minutes, against the target of
50 minutes. With the side states of ELFF_MUX4 cut to two for each pin, 12 in
all, its characterisation would take about 2537 s of CPU time and the
whole list 4842 s, which ends the projection at 4372 s, or
73 minutes. The projection therefore does not fit. The
characterisation is the stage that holds it back, ELFF_MUX4's setup and hold
searches first. In the run of faf02b0 the characterisation of the six
cells took 1056 s of the 1804 s, and every other stage together 748 s.

### 9.5 Placer Cost

The exact placer of the layout generator (the muster ELFF cell document,
section 5) runs before characterisation, in the cells stage. Its CPU time
per cell is given in the table below. Each cell was generated once by the
order search alone and once with the exact placer, eight runs side by side on
8 cores from the tree of this change, and the CPU time counts the generator
and its worker processes. The difference is the placer's cost, its routing
and the second spread routed ahead of time included.

| Cell | CPU (s), order search | CPU (s), with the exact placer | Added (s) | Sites |
|---|---|---|---|---|
| INV_1 | 0.0 | 1.0 | 1.0 | 3 |
| ELFF_NAND2 | 7.1 | 54.9 | 47.8 | 28 |
| DDFF_ELM_NAND2 | 16.7 | 59.1 | 42.4 | 23 |
| ELFF_MUX2 | 73.5 | 124.1 | 50.6 | 37 |

The four cells add 142 s of CPU time, or about 71 s on two workers. Set
against the full list with ELFF_NOR2 and DOMINO_AND2 as ELFF_NAND2, ELFF_MUX4
as 1.3 times ELFF_MUX2 and each static cell as INV_1, the placer adds about
306 s of CPU time, or 153 s on two workers, which moves the projection of
section 9.4 from 7400 to 7553 s, or 126 minutes. The stage wall times on 8
cores are given in the muster ELFF cell document, section 5.

## 10. Failures

The stage stops with a message naming the job when the netlist is missing or
incomplete, when ngspice is missing or exits with an error, or when a point
lacks a measurement. A constraint search stops it as well when its safe end
fails, when its failing end already works, or when a trial cannot be judged,
so no search bound is ever written as a constraint. An energy run stops it
where the output moves in a phase that must leave it, where a CLK rise that
should store a new value leaves the output, where an operating point loses
the stored value, or where a search result lies off its grid. The Liberty writer refuses
a missing or truncated result file, a table of the wrong size, an index past
its stated bound, a clocked cell without its constraints, its pulse widths at
each pulse slew, a CLK power group in every stored value and data state, a
data or RN power group at either CLK level or leakage at both CLK levels, and
an RN arc whose timing type does not match the output's polarity.
It writes no Liberty file unless every corner is complete.
