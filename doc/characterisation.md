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

## 4. Runs

Each job is one single-threaded ngspice process in its own folder under
`build/char/CORNER/CELL/JOB/`, with the kit's .spiceinit. A job sweeps every
load of one input slew in a control loop, so the models load once per job.
The pool runs as many jobs at once as the process may use cores. Every run
stops after a fixed count of points. The results are written as JSON, and the
Liberty, Verilog and datasheet writers read only those files.

## 5. Failures

The stage stops with a message naming the job when the netlist is missing or
incomplete, when ngspice is missing or exits with an error, or when a point
lacks a measurement. The Liberty writer refuses a missing or truncated result
file, a table of the wrong size, and an index past its stated bound. It
writes no Liberty file unless every corner is complete.
