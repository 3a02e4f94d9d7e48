# ELFF_NAND2, DDFF_ELM_NAND2 and ELFF_MUX2

## 1. Circuit

ELFF_NAND2 is an embedded-logic flip-flop that captures A & B at the rising
edge of CLK and drives QN with the inverse of the stored value. RN is an
active-low asynchronous reset that forces QN high. DDFF_ELM_NAND2 is the same
circuit with cross-coupled inverter pairs in place of the NAND keepers and no
reset. It is the paper's baseline and is kept for comparison.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| A, B | input | data, captured as A & B |
| CLK | input | rising-edge clock |
| RN | input | asynchronous reset, active low (ELFF_NAND2 only) |
| QN | output | inverse of the stored value |
| VDD, VSS | supply | 1.2 V and ground |

The devices and their sizes are given in the table below. Every device is
sg13_lv. Names are the ELFF paper's, with an M in front where the paper names the
device (MPM0 is the paper's PM0), and the size names are the keys of the
sizing table in the cell builder.

| Part | Devices | Size key | W / L (um) |
|---|---|---|---|
| precharge of X1 | MPM0, gate CLK | precharge | 0.60 / 0.13 |
| logic network | MNA, MNB in series | network | 0.77 / 0.13 |
| evaluation stack | MNM1 gate CLK, MNM2 gate CLKB | stack | 0.77 / 0.13 |
| clock delay, nMOS | MNC0, MNC1A, MNC1B, MNC2, MNC3 | delay_n | 0.30 / 0.45 |
| clock delay, pMOS | MPC0, MPC1A, MPC1B, MPC2, MPC3 | delay_p | 1.00 / 0.35 |
| X1 inverter | MNK1, MPK1 | x1_inverter_n, x1_inverter_p | 0.30 / 0.13, 1.00 / 0.13 |
| keepers, nMOS | MNK2A, MNK2B, MNK4A, MNK4B | keeper_n | 0.30 / 0.13 |
| keepers, pMOS | MPK2A, MPK2B, MPK4A, MPK4B | keeper_p | 0.30 / 0.35 |
| X2 pull-up | MPM1, gate X1 | x2_pullup | 0.30 / 0.13 |
| X2 pull-down | MNM3 gate CLK, MNM5 gate CLKD, MNM6 gate X1 | x2_pulldown | 0.40 / 0.13 |
| QB pull-up | MPM2, gate X2 | write_p | 0.70 / 0.13 |
| QB pull-down | MNM4, gate X1B | write_n | 0.30 / 0.13 |
| QB inverter | MNK3, MPK3 | qb_inverter_n, qb_inverter_p | 0.50 / 0.13, 0.80 / 0.13 |
| output driver | MNO, MPO | driver_n, driver_p | 0.74 / 0.13, 1.12 / 0.13 |

The clock delay is an inverter from CLK, a NAND of that inverter's output
with RN, and two more inverters, which give CLKB and CLKD. In DDFF_ELM_NAND2
the NAND is an inverter and MNC1B and MPC1B are absent. ELFF_NAND2 has 35
devices and DDFF_ELM_NAND2 has 29.

## 2. Operation

While CLK is low, MPM0 precharges X1. When CLK rises, MNM1 turns on while CLKB
is still high, and if A and B are both 1 the network discharges X1 through the
stack. X1B then rises, MNM4 pulls QB low, and QN falls. MPM1 holds X2 high for
the rest of the evaluation phase. CLKB falls three stage delays after CLK,
which closes the evaluation window. If the network does not conduct, X1 stays
high, and once CLKD rises one stage after the window has closed, MNM3, MNM5 and
MNM6 pull X2 low. MPM2 then raises QB and QN rises. When CLK falls, X1 is
precharged again and X2 floats at the level it was given.

The reading of the ELFF paper (Section 3) and of the DDFF description in the
current-mode signalling paper (Section II) is as follows. The latching occurs
in the 1-1 overlap of CLK and CLKB, X1 is pseudo-dynamic and held by its
keeper, and X2 is purely dynamic during the precharge phase. The paper's
reset pulls X1 high and Q low through NAND keepers. The paper's figures are
not in the copy, so the clock delay chain and the X2 pull-down are this
library's reading. The pull-down of X2 has a third series device on CLKD so
that X2 is decided only after the window has closed. Without it a stored 1
captured again glitches QN, because X2 is pulled low at the CLK rise before X1
has fallen. The NAND with RN in the clock delay holds CLKB low in reset, so
the network never fights the reset keeper while CLK runs.

## 3. Sizing

The sizes were found by ngspice simulation on the schematic at
typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and slow_1p08V_125C (mos_ss, 1.08 V,
125 C). Delays are taken at 50% and slews from 20% to 80%, with 5 fF on QN.

The window ratio is the time from the CLK rise to the CLKB fall over the time
from the CLK rise to the X1B rise, with A and B at 1. It falls as the CLK
edge slows, because MNM1 turns on and MPM0 turns off only late in the ramp. The
ratio of ELFF_NAND2 with the final sizes is given below. Each value comes from
an ngspice run of one CLK rise on the schematic cell at the corner named, with
A and B at 1 and 5 fF on QN.

| CLK slew (ns) | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| 0.02 | 2.11 | 2.09 |
| 0.2 | 1.75 | 1.81 |
| 0.35 | 1.60 | 1.69 |
| 0.5 | 1.48 | 1.59 |

The choices follow from these sweeps:

- The delay stages are at L = 0.35 um. At 0.30 / 0.35 um on both sides the
  window was 280 ps at typ_1p20V_25C with a 0.2 ns edge, a ratio of 1.48.
  Widening the pMOS of the delay stages to 1.00 um loads each stage and raised
  the window to 339 ps (ratio 1.75).
- The keeper pMOS are at L = 0.35 um, because MPK2A fights the discharge of X1.
  With every keeper device at L = 0.13 um the ratio fell to 1.24 at 0.2 ns.
  The keeper nMOS stay at L = 0.13 um, which changed the ratio by under 0.02.
- MPM0 is 0.60 um wide. At 0.30 um it could not lift X1 against the inverter
  keeper of DDFF_ELM_NAND2, which held X1 at 0.35 V through the precharge
  phase and lost every later capture.
- The X1 inverter pMOS is 1.00 um, which raises the inverter's threshold and
  moves the X1B rise earlier. MNM4 stays at 0.30 um to keep X1B lightly loaded.
- The network and stack are at the layout limit of 0.77 um.
- The QB inverter (0.50 / 0.80 um), MPM2 (0.70 um) and the X2 pull-down
  (0.40 um) shorten the CLK-to-QN path. At 0.30 / 0.30, 0.50 and 0.30 um (and
  MPM0 at 0.30 um) the delays were 345 ps (fall) and 600 ps (rise) in a capture
  run at typ_1p20V_25C with a 0.1 ns CLK edge, and 298 ps and 569 ps with the
  final sizes.
- The output driver keeps the drive of the kit's sg13g2_dfrbp_1 output stage.

The sweeps above were run with the delay nMOS at L = 0.35 um. The drawn
cell of Section 5 adds about 1 fF of wiring to X1B and less to CLKB, and at
L = 0.35 um its extracted window ratio was 1.47 at typ_1p20V_25C. The delay
nMOS were therefore lengthened to L = 0.45 um, chosen on the extracted cell
(Section 6) with the chain hold margin as the counterweight.

The window ratio of the extracted cells with the final sizes is given in the
table below for three CLK edges. Each value was printed by the cell's bench
deck (elff_nand2 or elff_mux2), run in ngspice at each corner on the netlist
of `signoff extract` with only the deck's slew parameter changed.

| CLK slew (ns) | ELFF_NAND2 typ | ELFF_NAND2 slow | ELFF_MUX2 typ | ELFF_MUX2 slow |
|---|---|---|---|---|
| 0.2 | 1.76 | 1.81 | 1.74 | 1.80 |
| 0.35 | 1.62 | 1.71 | 1.64 | 1.72 |
| 0.5 | 1.51 | 1.62 | 1.55 | 1.65 |

The CLK max_transition is set to 0.35 ns. The ratio still reaches 1.5 at
0.5 ns, but only by 0.01 for ELFF_NAND2 at typ_1p20V_25C, which leaves no
room for the mismatch samples and for the spread between placements of the
generator, so the Liberty keeps the smaller slew.

## 4. Results

The figures of this section were taken on the schematic with the delay nMOS
at L = 0.35 um, before the change described at the end of Section 3.

The figures of ELFF_NAND2 in the table below were printed by the signoff
bench elff_nand2 (CLK at 0.35 ns) run in ngspice on the schematic at each
corner. CLK-to-QN is measured with a 0.35 ns CLK edge.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| window ratio (window_margin) | 1.64 | 1.74 | at least 1.5 |
| CLK to QN, falling (ps) | 375 | 559 | |
| CLK to QN, rising (ps) | 639 | 982 | |
| chain hold margin (ps) | 132 | 213 | positive |
| QN excursion on a repeated capture (qn_glitch_frac) | 0.011 | 0.010 | at most 0.10 |
| QN after reset inside the window (reset_qn_frac) | 1.00 | 1.00 | at least 0.90 |
| X2 leakage balance (V) | 1.184 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.320 | 0.286 | |
| lowest clock rate (min_clock_khz) | bound 0.5 | bound 0.5 | at most 1000 kHz |

The X2 leakage balance lies above the MPM2 trip at both corners, so X2 holds
a stored 1 for any CLK-low time and the bench prints its search bound of
0.5 kHz (1 ms of CLK low) as a bound, not as a measured rate. At the balance
level the off MPM1 and the MNM3-MNM5-MNM6 stack carry equal currents, as the
operating points of the two paths in the bench tests confirm.

The chain hold margin is the smaller of two separations in a two-cell chain.
The first is from the X1B rise of the second cell to the QN fall of the first.
The second is from the CLKB fall of the second cell to the QN rise of the
first.

When RN falls inside the window after X1 has already discharged (150 ps and
300 ps after the CLK rise), the 1 is captured first and QN stays low until the
reset reaches QB. At slow_1p08V_125C, QN was still at 0.2 V 1.5 ns after the
CLK rise, because QB is raised only through MPK4B at L = 0.35 um. The bench
therefore reads QN from the next CLK rise on, with RN held low and CLK running.

DDFF_ELM_NAND2 with the same sizes reached a window ratio of 1.72
(typ_1p20V_25C) and 1.78 (slow_1p08V_125C) with a 0.2 ns CLK edge. Its
CLK-to-QN delays with a 0.1 ns edge were 292 ps and 612 ps at typ_1p20V_25C
and 459 ps and 946 ps at slow_1p08V_125C (fall and rise), with correct
capture in one cell and in a two-cell chain.

## 5. Layout

The cells are placed and routed by the library's generator on the 3.36 um
template. The placer pairs each NMOS with a PMOS on the same gate, and a
device with no partner takes a column of its own. A column may pair fingers
of different length, since each row's finger is drawn at its own length and
the two are joined at the shorter one. A beam search orders the columns so
that neighbouring fingers share diffusion along Euler paths of both rows,
inserts a diffusion break where no path continues, and keeps the two devices
of every internal stack node side by side without a contact. Gates with no
contact between them sit 0.395 um apart where their pads can take tracks two
apart, and 0.48 um apart where both pads must share one track. The dynamic
nodes X1 and X2 are kept short. The search adds the length each of them
spans so far to the width of an order, at half the weight of the width, so
that a column order which strings X1 along the cell loses to a slightly wider
one that gathers it.

The channel router of the library has two Metal1 and Metal2 layers of five
tracks each and fits INV_1, but neither ELFF cell. The channel density of
ELFF_NAND2 is eight nets at its narrowest placement. Both cells are therefore
routed by the negotiated maze search of the generator. It routes every net on
a grid of Metal1 nodes at each terminal and Metal2 track and Metal2 nodes at
the inner Metal2 tracks, and repeats the nets that still come too close to
each other, with a growing cost on shared nodes, for at most 150 rounds.
Metal2 also runs along the two diffusion contact rows, where Metal1 is taken
by the contacts, but takes no Via1 there. Each pin strip carries a Metal2
stub that no other net's Metal2 may approach, so that a block router reaches
the pin with a Via2 (muster Row Template, section 2). The five best
placements are grouped by width, and the placements of one width take their
negotiation rounds in turns of 25, so that a placement that routes in few
rounds is not kept behind one that never routes. Where several finish in the
same turn, the better ranked is taken. When no placement routes, every gate
pitch is widened by 20, 40, 80, 120 and then 240 nm and the placements are
tried again. `make layout` prints how many placements each cell tried, 10
for ELFF_NAND2, 9 for DDFF_ELM_NAND2 and 15 for ELFF_MUX2, and each cell is
as wide as when the placements were tried one after another.

The drawn cells are given in the table below, from `make layout` and
`signoff run signoff/elff.toml`.

| Cell | Devices | Gate columns | Width (um) | Sites | Area (um2) | Limit (um2) |
|---|---|---|---|---|---|---|
| ELFF_NAND2 | 35 | 21 | 15.36 | 32 | 51.610 | 44.906 |
| DDFF_ELM_NAND2 | 29 | 18 | 12.96 | 27 | 43.546 | none |
| ELFF_MUX2 | 39 | 24 | 18.24 | 38 | 61.286 | 53.071 |

No cell routes at the narrowest pitches. ELFF_NAND2 routes at its third
placement and DDFF_ELM_NAND2 at its fourth once the gate pitches are widened
by 20 nm, and ELFF_MUX2 at its fifth once they are widened by 40 nm. At the
narrowest pitches the placements are 31 (ELFF_NAND2) and 36 (ELFF_MUX2)
sites wide, so neither area goal can be met by routing alone. ELFF_NAND2
misses its goal by 5 sites and ELFF_MUX2 by 6, and each miss stands as a
pending row with the measured area. The cells are clean in the kit's DRC
deck, match their schematics in LVS and abut in rows, and the node X2 has a
single poly contact at the gate of MPM2.

## 6. Results on the Extracted Cell

The figures in the table below were printed by the bench elff_nand2 in
`signoff run signoff/elff.toml` (spec) on the netlist of `signoff extract` at
each corner, with CLK at 0.35 ns and the delay nMOS at L = 0.45 um, in the
CI run of faf02b0. The mismatch row comes from the bench elff_nand2_window,
which holds the window cell of elff_nand2 alone, in 30 samples at
typ_1p20V_25C.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| window ratio (window_margin) | 1.64 | 1.73 | at least 1.5 |
| lowest window ratio of 30 mismatch samples | 1.56 | not run | at least 1.2 |
| CLK to QN, falling (ps) | 444 | 678 | |
| CLK to QN, rising (ps) | 800 | 1255 | |
| chain hold margin (ps) | 167 | 277 | positive |
| QN excursion on a repeated capture (qn_glitch_frac) | 0.0060 | 0.0055 | at most 0.10 |
| QN after reset inside the window (reset_qn_frac) | 1.00 | 1.00 | at least 0.90 |
| X2 leakage balance (V) | 1.185 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.322 | 0.286 | |

The wiring of the drawn cell and the longer delay nMOS slow the CLK-to-QN
rise by about 30% against the schematic of Section 4.

## 7. ELFF_MUX2

### 7.1 Circuit

ELFF_MUX2 captures S ? D1 : D0 at the rising edge of CLK and drives Q with
the stored value. RN is an active-low asynchronous reset that forces Q low.
The cell is the ELFF of Section 1 with a two-way multiplexer as its logic
network, and its output driver follows QB instead of QK.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| D0, D1 | input | data, D0 captured while S is 0 and D1 while S is 1 |
| S | input | select |
| CLK | input | rising-edge clock |
| RN | input | asynchronous reset, active low |
| Q | output | stored value |
| VDD, VSS | supply | 1.2 V and ground |

The network has two branches in parallel between X1 and FOOT. MND0 (gate D0)
sits above MNS0 (gate SB), and MND1 (gate D1) above MNS1 (gate S). SB is made
inside the cell by the select inverter MNSI and MPSI, so the cell needs no
inverted select from outside. The devices of the network are given in the
table below, with the five devices or groups whose sizes differ from
ELFF_NAND2. All other devices and their sizes are those of ELFF_NAND2 in
Section 1, which gives the cell 39 devices. The sizes are the keys of
MUX2_SIZES in the cell builder, which is SIZES with the five changed keys, so
ELFF_NAND2 and DDFF_ELM_NAND2 keep theirs. Sections 7.3 and 7.4 give the
reasons.

| Part | Devices | Size key | W / L (um) |
|---|---|---|---|
| D0 branch | MND0 gate D0, MNS0 gate SB | network | 0.77 / 0.13 |
| D1 branch | MND1 gate D1, MNS1 gate S | network | 0.77 / 0.13 |
| select inverter, nMOS | MNSI | select_n | 0.30 / 0.13 |
| select inverter, pMOS | MPSI | select_p | 0.30 / 0.13 |
| precharge of X1 | MPM0, gate CLK | precharge | 0.40 / 0.13 (ELFF_NAND2 0.60 / 0.13) |
| clock delay, nMOS | MNC0, MNC1A, MNC1B, MNC2, MNC3 | delay_n | 0.30 / 0.50 (0.30 / 0.45) |
| X1 inverter, pMOS | MPK1 | x1_inverter_p | 1.16 / 0.13 (1.00 / 0.13) |
| QB pull-down | MNM4, gate X1B | write_n | 0.30 / 0.45 (0.30 / 0.13) |
| output driver, pMOS | MPO | driver_p | 1.12 / 0.30 (1.12 / 0.13) |

The clock-delay devices are named MNC0 to MNC3 and MPC0 to MPC3, and the
inner node of the clock-delay NAND is C1, so that no device or node of the
network (MND0, D1) shares a name with them. The figures of this section were
taken on a netlist with the same devices and nodes, written before that
renaming and renamed to these names for the runs.

### 7.2 Select Inverter

With S held, the select inverter only sets the level of SB, so it does not
enter the window, the glitch, the reset or the retention of X2. It sets how
much earlier than D0 the select must settle. A fall of S enables the D0
branch through a rise of SB, and a rise of S must pull SB low before X1 has
been committed, or the D0 branch discharges X1 together with the D1 branch.

Both devices are at the minimum of 0.30 / 0.13 um. The setup and hold times
with these sizes are given in the table below. Each comes from ngspice
capture runs of one schematic cell with a 0.35 ns CLK edge, a 0.1 ns data
edge and 5 fF on Q, in which the data edge was bisected to within 3 ps. A
negative setup time means that the input may still change after the CLK
rise.

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| S to SB, falling (ps) | 48 | 68 |
| S to SB, rising (ps) | 58 | 79 |
| setup of D0, rising (ps) | -273 | -398 |
| setup of S, falling (ps) | -211 | -314 |
| setup of S, rising (ps) | -179 | -252 |
| hold of D0, rising (ps) | 275 | 411 |
| hold of S, falling (ps) | 214 | 315 |

These figures were taken with the sizes of ELFF_NAND2, before the resizing
of Section 7.3, whose longer window moves the hold times up and the setup
times down. They have not been taken again on the schematic. The setup and
hold times of the drawn cell, from the characterisation of its extracted
netlist, are given in the ELFF_MUX2 Datasheet, section 4.

Every select edge may still come after the CLK rise. A wider MPSI of 0.60 um
moved the falling-S setup by 21 ps (typ_1p20V_25C) and 25 ps
(slow_1p08V_125C), and a wider MNSI of 0.50 um moved the rising-S setup by
5 ps at slow_1p08V_125C. Neither gain pays for the larger S pin load and area.

### 7.3 Results on the Schematic

The figures in the table below were printed by the signoff bench elff_mux2
(CLK at 0.35 ns) run in ngspice on the schematic at each corner. The deck
was run as tests/test_benches.py runs the ELFF_NAND2 bench: the corner's
model line, `.temp`, `.param vdd` and `.option seed=1`, then the subcircuit
of build/cdl/ELFF_MUX2.cdl (from `python -m muster.build --out build --view
cdl ELFF_MUX2`, with each M line read as an X line of the kit's subcircuit
models), then the deck without its title line. The window ratio is the
smaller of the two select paths, each with D0 and D1 at 1, so that the
unselected branch adds its inner node to the discharge of X1. CLK-to-Q is
measured with a 0.35 ns CLK edge. The first two columns are the ELFF_NAND2
sizes of that time (delay nMOS at L = 0.35 um) and the last two the
MUX2_SIZES of that time, with the delay nMOS at L = 0.41 um, each run in full
at both corners. Section 7.4 gives the final sizes on the extracted cell.

| Figure | typ, old sizes | slow, old sizes | typ | slow | Limit |
|---|---|---|---|---|---|
| window ratio, D0 path through SB | 1.49 | 1.57 | 1.59 | 1.68 | |
| window ratio, D1 path | 1.50 | 1.58 | 1.59 | 1.69 | |
| window ratio (window_margin) | 1.49 | 1.57 | 1.59 | 1.68 | at least 1.5 |
| CLK to Q, falling (ps) | 620 | 950 | 674 | 1033 | |
| CLK to Q, rising (ps) | 374 | 562 | 492 | 773 | |
| chain hold margin (chain_hold_margin_ps) | -27 | -41 | 48 | 99 | at least 10 ps |
| Q excursion on a repeated 1 (q_glitch_frac) | 0.012 | 0.010 | 0.023 | 0.020 | at most 0.10 |
| Q after reset inside the window (reset_q_frac) | 0.00001 | 0.00002 | 0.00001 | 0.00002 | at most 0.10 |
| X2 leakage balance (V) | 1.184 | 1.062 | 1.184 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.320 | 0.286 | 0.320 | 0.286 | |
| lowest clock rate (min_clock_khz) | bound 0.5 | bound 0.5 | bound 0.5 | bound 0.5 | at most 1000 kHz |

typ is typ_1p20V_25C and slow is slow_1p08V_125C. With the new sizes every
row passes at both corners. The X2 stage and the QB keeper are those of
ELFF_NAND2, and the balance and trip levels agree with Section 4 to the last
digit shown. The balance lies above the trip at both corners, so the bench
prints its search bound of 0.5 kHz as a bound.

With the ELFF_NAND2 sizes two rows missed. The window ratio was 1.49 at
typ_1p20V_25C, because the two drains on X1 and the inner node of the
unselected branch slow the discharge of X1 against ELFF_NAND2 (1.64 at the
same corner). The chain hold margin was negative at both corners. It is the
smaller of two separations in a two-cell chain, Q of the first cell driving
D0 of the second. The first is from the X1B rise of the second cell to the Q
fall of the first, and the second is from the CLKB fall of the second cell
to the Q rise of the first. The second separation was the negative one. Q
rises only two stages after X1B, through MNM4 and the output driver, so it
reached the second cell before that cell's window had closed. ELFF_NAND2 has
one more inverter on this path. X1 of the second cell fell to 0.87 V
(typ_1p20V_25C) and 0.81 V (slow_1p08V_125C) and recovered, and the second
cell kept its 0.

The hold separation is the Q rise less the window, and the Q rise is the X1
discharge plus the delay from X1B to Q. A ratio of r and a margin of m
therefore need an X1B-to-Q delay of at least (r - 1) times the discharge plus
m. With the old sizes that delay was about 105 ps (typ_1p20V_25C) against a
discharge of 269 ps, so the window and the hold cannot both be met by the
clock delay alone. Each size below was chosen from single changes and
then combinations of them, each run with the bench at both corners.

- MNM4 at L = 0.45 um and the driver pMOS MPO at L = 0.30 um slow the QB
  fall and the Q rise, and nothing else in the window. MNM4 at L = 0.25 um
  added 15 ps (typ_1p20V_25C) and 30 ps (slow_1p08V_125C) to the margin for a
  ratio loss of 0.013 from its larger gate on X1B. MPO at L = 0.20 um added
  18 ps and 26 ps with no change in the ratio, and at 0.30 um it added 39 ps
  and 58 ps. The delay is split between the two so that MNM4 stays well
  above the QB keeper pMOS, and MPO keeps most of the output drive.
- The clock-delay nMOS at L = 0.41 um lengthen the window. With the other
  final sizes, moving them from 0.40 um to 0.41 um raised the ratio by 0.018
  (typ_1p20V_25C) and 0.020 (slow_1p08V_125C) and lowered the margin by
  5 ps and 7 ps. Against the old sizes, narrowing the delay pMOS to 0.70 um
  shortened the window, lowered the ratio by 0.135 and raised the margin by
  36 ps (typ_1p20V_25C), about 2.7 ps of margin for each 0.01 of ratio.
- The X1 inverter pMOS at 1.16 um, the PMOS finger limit, raises the
  inverter threshold and moves X1B earlier. At 0.60 um the ratio fell by
  0.05.
- MPM0 at 0.40 um loads X1 less and fights the discharge less during the
  slow CLK rise, which raised the ratio by 0.018 (0.30 um: 0.031). MPM0 must
  still lift X1 past the X1 inverter's threshold against the X1 keeper nMOS
  stack when CLK falls after a captured 1. In a DC run of MPM0 against the
  two keeper nMOS, X1 reached 0.78 V (mos_tt) and 0.79 V (mos_ss, 1.08 V,
  125 C) at 0.40 um against an inverter threshold of 0.65 V and 0.59 V, but
  only 0.62 V and 0.60 V at 0.30 um. At 0.30 / 0.20 um the bench's resting
  cells held X1 low with CLK low and the run failed, so 0.40 um is the
  narrowest width kept.
- Two changes were tried and not kept. MNS0 and MNS1 above MND0 and MND1
  moved the unselected branch's inner node from X1 to FOOT and lowered the
  ratio by 0.03. An X2 pull-down of 0.30 um raised the ratio by 0.014 but
  made Q rise earlier and fall later.

The cost is in CLK-to-Q. The rise is 118 ps (typ_1p20V_25C) and 211 ps
(slow_1p08V_125C) later, and the fall is 54 ps and 83 ps later, from the
longer window and the larger MPO gate on QB. The rise stays below the fall
at both corners. MPO at L = 0.30 um has less drive than the old driver
pMOS, so the rising output slew of Q is larger at a given load. Q glitches
by 0.023 of VDD on a repeated 1, against 0.012 before. The select inverter,
the X2 stage, the keepers and the reset path are unchanged in size, and the
cell keeps its 39 devices.

### 7.4 Results on the Extracted Cell

The 37-site cell drawn before the pin stubs had 3.8 fF of extracted wiring
capacitance on X1, as ELFF_NAND2 had. That figure was not taken again on the
38-site cell of Section 5, whose bench figures are given below. A first drawn cell, whose placement strung X1 over
7.9 um, had 6.8 fF on X1 and an extracted window ratio of 1.24 at
typ_1p20V_25C. The placer now keeps X1 and X2 short (Section 5), and the
delay nMOS were lengthened from 0.41 um to 0.50 um on the extracted cell. A
placement drawn with 0.45 um gave a ratio of 1.52 at typ_1p20V_25C, which
leaves little room for the mismatch row, and the hold margin at 0.50 um
still passes.

The figures in the table below were printed by the signoff bench elff_mux2
in `signoff run signoff/elff.toml` (spec) on the netlist of `signoff extract`
at each corner, with CLK at 0.35 ns, in the CI run of faf02b0. The two
mismatch rows come from the benches elff_mux2_window, which holds the two
window cells of elff_mux2 alone, and elff_mux2_chain, which holds its two
chained cells alone.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| window ratio, D0 path through SB | 1.61 | 1.70 | |
| window ratio, D1 path | 1.62 | 1.71 | |
| window ratio (window_margin) | 1.61 | 1.70 | at least 1.5 |
| lowest window ratio of 30 mismatch samples | 1.50 | not run | at least 1.2 |
| CLK to Q, falling (ps) | 861 | 1349 | |
| CLK to Q, rising (ps) | 586 | 936 | |
| chain hold margin (chain_hold_margin_ps) | 75 | 151 | at least 10 ps |
| lowest chain hold margin of 30 mismatch samples (ps) | 54 | not run | at least 0 ps |
| Q excursion on a repeated 1 (q_glitch_frac) | 0.011 | 0.0094 | at most 0.10 |
| Q after reset inside the window (reset_q_frac) | 0.0004 | 0.0006 | at most 0.10 |
| X2 leakage balance (V) | 1.185 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.322 | 0.286 | |
| lowest clock rate (min_clock_khz) | bound 0.5 | bound 0.5 | at most 1000 kHz |

Every row passes. signoff ran the 30 mismatch samples at typ_1p20V_25C
only. The chain hold margin of the samples has a mean of 75.3 ps and a
standard deviation of 13.5 ps, so the mean less three deviations is 34.9 ps.
The trip level is found in steps of 2 mV. The X2 leakage balance lies above the MPM2 trip at both
corners, so X2 holds a stored 1 with CLK stopped low and the bench prints its
search bound. The datasheet of the cell gives the same levels from the
characterisation's own retention run.

