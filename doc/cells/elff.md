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
| CLK stage | MNC0, MPC0 | clki_n, clki_p | 0.30 / 0.13, 0.30 / 0.13 |
| CLKN stage, nMOS | MNC1A, MNC1B | clkn_n | 0.30 / 0.13 |
| CLKN stage, pMOS | MPC1A (gate CLKI), MPC1B (gate RN) | clkn_p | 0.30 / 0.45 |
| CLKB stage | MNC2, MPC2 | clkb_n, clkb_p | 0.30 / 0.80, 0.30 / 0.13 |
| CLKD stage | MNC3, MPC3 | clkd_n, clkd_p | 0.30 / 0.13, 0.60 / 0.13 |
| X1 inverter | MNK1, MPK1 | x1_inverter_n, x1_inverter_p | 0.30 / 0.13, 1.00 / 0.13 |
| X1 keeper, nMOS | MNK2A, MNK2B | x1_keeper_n | 0.30 / 0.13 |
| X1 keeper, pMOS | MPK2A, MPK2B | x1_keeper_p | 0.30 / 0.35 |
| QB keeper, nMOS | MNK4A, MNK4B | keeper_n | 0.30 / 0.13 |
| QB keeper, pMOS | MPK4A, MPK4B | keeper_p | 0.30 / 0.35 |
| X2 pull-up | MPM1, gate X1 | x2_pullup | 0.30 / 0.13 |
| X2 pull-down | MNM3 gate CLK, MNM5 gate CLKD, MNM6 gate X1 | x2_pulldown | 0.40 / 0.13 |
| QB pull-up | MPM2, gate X2 | write_p | 0.70 / 0.13 |
| QB pull-down | MNM4, gate X1B | write_n | 0.30 / 0.13 |
| QB inverter | MNK3, MPK3 | qb_inverter_n, qb_inverter_p | 0.50 / 0.13, 0.80 / 0.13 |
| output driver | MNO, MPO | driver_n, driver_p | 0.74 / 0.13, 1.12 / 0.13 |

The clock delay (the window generator) is an inverter from CLK, a NAND of
that inverter's output with RN, and two more inverters, which give CLKB and
CLKD. The window is the CLKI fall, the CLKN rise and the CLKB fall, so only
MPC1A and MNC2 carry long channels, and the devices of the opposite edges and
of the CLK and CLKD stages are at the minimum (Section 8). In DDFF_ELM_NAND2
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

This section and the next record the first sizing of the cells. The window
generator was resized by the study of Section 8, and Sections 1, 5 and 6
give the cells as drawn now.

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

An exact placer stands beside the beam search. Column order, the pairing of
any NMOS with any PMOS on one gate net or a device alone, flips and diffusion
breaks are the variables of one constraint model, solved with OR-Tools
CP-SAT (`muster/layout/placer.py`, class `Exact`). The spans of X1, X1B and
X2 are hard constraints, no longer than in the cells drawn on main e865618
(`muster/circuits/elff.py`), because their capacitance sets the window. A
private net, which joins only two neighbouring devices, must share its
diffusion, so that splitting it keeps its cost. The solve has two stages.
The width stage minimises the width alone, hinted with the best beam
placement that keeps the spans, and prints the solver's status, the width
and the proven lower bound. The shape stage keeps that width and minimises
the channel density, at 1000 nm of span per net across a gap, plus the spans
of every net, and hands its four best column orders to the router. The
solver runs with one worker, seed 7 and a limit of deterministic time, 10
solver seconds for the width stage and 3 for the shape stage, so every build
gives the same placement. A width that is not proven narrowest is printed
with its bound and is never called optimal.

The shape stage was first run at the narrowest width and at one and two
sites more. At the wider widths it returned only orders that are drawn at
the narrowest width again, because a placement is drawn from its order,
pairing and flips at the least pitches, so only the narrowest width is
solved. The exact placer places and routes in a process of its own beside
the beam search, and a third process routes the beam search's second spread
ahead of time, which is dropped where the first spread routes. The narrower
cell is kept, the exact placer's where both are as wide.

The layout stage of CI, `make -j8 layout` from an empty build folder, was
timed on one 8-core machine, twice for main e865618 and twice for this
change, in turns. It took 58.0 and 60.8 s on main e865618 and 50.7 and
63.8 s with this change. The CPU time that the exact placer adds to each
cell is given in the muster Characterisation document, section 9.5.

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
placements of each pairing are grouped by width, and the placements of one width take their
negotiation rounds in turns of 25, so that a placement that routes in few
rounds is not kept behind one that never routes. Where several finish in the
same turn, the better ranked is taken. When no placement routes, every gate
pitch is widened by 20, 40, 80, 120 and then 240 nm and the placements are
tried again. `make layout` prints how many placements each cell tried, 5
for ELFF_NAND2, 16 for DDFF_ELM_NAND2 and 22 for ELFF_MUX2, the exact
placer's and the second spread's included. For each cell it also prints the exact placer's width
with its status and bound, the narrowest placement that routed, and the
narrowest that did not, with the router's error.

A Via1 pad is drawn in one of two shapes. The first takes its 50 nm end caps
of M2.c1 along the Metal2 track, 290 by 200 nm. The second, the upright pad,
takes them across the track, 200 by 290 nm, which M2.c1 allows on either
pair of opposite sides. Two pads along the track on neighbouring site
centres, 480 nm apart, leave 190 nm of Metal2 between them, under the
210 nm of M2.b, while two upright pads leave 280 nm. An upright end cap
comes within 175 nm of a wire on the next Metal2 track, so the maze search
holds the Metal2 nodes above and below an upright pad for its net, unless
the net's own riser covers that side. It prices both shapes at every via
site and takes the upright pad only where it costs less. A Metal1 piece
under the area rule M1.d that has no room along its track grows across it,
up to M1.b from the neighbouring tracks' shapes and the rails.

The router was changed where its own error pointed. The order search's
35-site ELFF_MUX2 order stopped on main e865618 with net CLKI still shared
after 150 rounds. The router of e865618 and the router of this change were
run on that order and on the placements of the exact placer's shape stage
that did not route, and the nodes that were still shared in the last round
were counted by the shape that holds them, one count for each net at a
node. The probe that counted them is not kept in the repository. Its counts
are given in the table below.

| Placement | Router | Net named | Shared nodes | Via1 pads | Metal1 wires, strips and contacts | Metal2 wires and stubs | Gate pads |
|---|---|---|---|---|---|---|---|
| DDFF_ELM_NAND2, exact, 23 sites, first | e865618 | QK | 4 | 2 | 2 | 0 | 0 |
| DDFF_ELM_NAND2, exact, 23 sites, first | this change | routed | 0 | 0 | 0 | 0 | 0 |
| DDFF_ELM_NAND2, exact, 23 sites, second | e865618 | CLK | 4 | 2 | 2 | 0 | 0 |
| DDFF_ELM_NAND2, exact, 23 sites, second | this change | CLK | 4 | 2 | 2 | 0 | 0 |
| ELFF_MUX2, exact, 35 sites, first | e865618 | CLK | 23 | 8 | 13 | 4 | 2 |
| ELFF_MUX2, exact, 35 sites, first | this change | QK | 16 | 4 | 9 | 5 | 2 |
| ELFF_MUX2, exact, 35 sites, second | e865618 | SB | 2 | 2 | 0 | 0 | 0 |
| ELFF_MUX2, exact, 35 sites, second | this change | FOOT | 11 | 3 | 5 | 6 | 0 |
| ELFF_MUX2, order search, 35 sites | e865618 | CLKI | 30 | 5 | 26 | 10 | 0 |
| ELFF_MUX2, order search, 35 sites | this change | CLK | 34 | 12 | 26 | 9 | 2 |

The resource that ran short in the near misses is the Via1 site. Each of
the four runs that ended with 4 shared nodes or fewer held two Via1 pads on
neighbouring site centres of one Metal2 track, and the second ELFF_MUX2
placement failed on that clash alone. The upright pad
routes the first DDFF_ELM_NAND2 placement, so that cell is drawn at 23 sites
instead of 24. The other clash of the near misses is a pin strip on Metal1
track 2 that crosses the column of a bottom diffusion contact, which reaches
the maze only through track 2. The 35-site placements of ELFF_MUX2 end with
shared nodes on every kind of shape and on most lines, so no single rule
holds them, and the negotiation takes a different course on every change.
With this change the second ELFF_MUX2 placement ends with 11 shared nodes
instead of 2. Two further changes were run on the same placements and not
kept. Turning Via1 pads at the last shared nodes of a round routed no
further placement. Keeping pins off tracks 2 and 6 routed the 28-site exact
placement of ELFF_NAND2 and the second DDFF_ELM_NAND2 placement, but lost
the first and routed no ELFF_MUX2 placement, so no cell grew narrower.

The width of every cell before and after the exact placer and the upright
Via1 pad is given in sites in the table below. The before column is the
placement record of `make layout` on main e865618, and the after column,
with the exact placer's width and bound, is `make layout` on this change.
The exact placer does not place TAP and FILL1, which hold no transistor.

| Cell | Before | After | Exact placer | Proven lower bound | Limit |
|---|---|---|---|---|---|
| INV_1 | 3 | 3 | 3 | 3 | none |
| TAP | 2 | 2 | none | none | none |
| FILL1 | 1 | 1 | none | none | none |
| ELFF_NAND2 | 28 | 28 | 28 | 25 | 27 |
| DDFF_ELM_NAND2 | 24 | 23 | 23 | 23 | none |
| ELFF_MUX2 | 37 | 37 | 35 | 31 | 32 |

The router change redraws ELFF_NAND2 and ELFF_MUX2 at their old widths with
other wiring, so the window rows were run again on the new layouts. The spec
check of `signoff run signoff/elff.toml` on this change gave the figures in
the table below, each the lowest of its values, all at typ_1p20V_25C.

| Row | Figure | Limit |
|---|---|---|
| nand2_window | 1.792 | at least 1.5 |
| nand2_window_mismatch, lowest of 30 samples | 1.672 | at least 1.2 |
| mux2_window | 1.623 | at least 1.5 |
| mux2_window_mismatch, lowest of 30 samples | 1.490 | at least 1.2 |
| mux2_chain_hold | 65.39 ps | at least 10 ps |
| mux2_chain_hold_mismatch, lowest of 30 samples | 46.21 ps | at least 0 ps |

The drawn cells are given in the table below, from `make layout` and
`signoff run signoff/elff.toml`.

| Cell | Devices | Gate columns | Width (um) | Sites | Area (um2) | Limit (um2) |
|---|---|---|---|---|---|---|
| ELFF_NAND2 | 35 | 21 | 13.44 | 28 | 45.158 | 44.906 |
| DDFF_ELM_NAND2 | 29 | 18 | 11.04 | 23 | 37.094 | none |
| ELFF_MUX2 | 39 | 24 | 17.76 | 37 | 59.674 | 53.071 |

The placer pairs the NMOS and PMOS of one gate net by the diffusion nets
that they share, the best pairs first. An earlier rule took each NMOS in
netlist order and gave NM2 the PMOS of the CLKD inverter, whose own NMOS
then stood alone. The layout search now tries the placements of both
pairings, because in ELFF_MUX2 only the older pairing routes at 37 sites.
The new pairing took ELFF_NAND2 from 31 to 29 sites and DDFF_ELM_NAND2 from
26 to 25, but its placement put the CLK inverter of the generator at the far
end of the cell, and the window ratio of ELFF_NAND2 rose from 1.669 to
1.877 at typ_1p20V_25C. MNC2 was therefore shortened, and the spec check
(`signoff run signoff/elff.toml --only spec`) gave the window ratios below
for each length of MNC2, with the width of the cell that each length drew.

| MNC2 length (um) | ELFF_NAND2 sites | DDFF_ELM_NAND2 sites | Window ratio, typ | Lowest of 30 samples |
|---|---|---|---|---|
| 0.80 | 29 | 25 | 1.877 | 1.708 |
| 0.60 | 28 | 24 | 1.788 | 1.630 |
| 0.58 | 28 | 24 | 1.771 | 1.652 |
| 0.56 | 29 | 24 | 1.726 | 1.590 |
| 0.55 | 29 | 25 | 1.718 | 1.581 |
| 0.52 | 29 | 25 | 1.694 | 1.590 |
| 0.45 | 30 | 24 | 1.428 | 1.359 |
| 0.35 | 30 | 24 | 1.230 | 1.152 |

MNC2 is drawn at 0.30 / 0.58 um, the shortest length that still draws 28
sites. Against the 31-site cell the window is longer, so the slow
Liberty's shortest CLK-high pulse at 0.35 ns grows from 1131.0 to 1158.9 ps,
CLK to QN rise at typ_1p20V_25C from 716.3 to 744.3 ps and the hold of A
from 237.5 to 250.0 ps, while the CLK pin capacitance falls from 7.08 to
5.98 fF (the datasheets of `make char`). ELFF_MUX2 keeps its own generator
sizes and its layout.

ELFF_NAND2 misses its area goal by 1 site and ELFF_MUX2 by 5, and each miss
stands as a pending row with the measured area. The cells are clean in the kit's DRC
deck, match their schematics in LVS and abut in rows, and the node X2 has a
single poly contact at the gate of MPM2.

The area report (muster Area and Transistor Count, section 3) takes each
drawn width apart by placing the cell's column order again with one change
at a time. Its parts for the two ELFF cells, from `make reports`, are given
in sites in the table below.

| Part (sites) | ELFF_NAND2 | ELFF_MUX2 |
|---|---|---|
| gate columns at 0.13 um with shared contacts, sides included | 21.94 | 25.12 |
| diffusion breaks, 5 and 9 gaps | 2.36 | 5.79 |
| long-channel devices | 3.41 | 4.65 |
| gate pitches spread for routing | 0 | 0.96 |
| rounding up to a whole site | 0.29 | 0.48 |
| drawn width | 28 | 37 |

The narrowest placement of ELFF_NAND2 routes at 28 sites, and the exact
placer proves no width below 25. The narrowest of ELFF_MUX2 is 35 sites from
both placers, with a proven bound of 31, and no placement of 35 or 36 sites
routes, so it draws 37. The columns alone at the shortest length take 22
and 25 sites, within both limits. The breaks and the long-channel devices
of the window generator and the keepers hold the cells above their limits,
and of the 5 sites that ELFF_MUX2 must lose, 2 are the narrower placement
that the router does not finish.

## 6. Results on the Extracted Cell

The figures in the table below were printed by the bench elff_nand2 in
`signoff run signoff/elff.toml` (spec) on the netlist of `signoff extract` at
each corner, with CLK at 0.35 ns and the generator of Section 8, in the
run of `python -m muster.study.sizing --extracted build/extracted` on
fc00d68. The mismatch row comes from the bench elff_nand2_window,
which holds the window cell of elff_nand2 alone, in 30 samples at
typ_1p20V_25C.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| window ratio (window_margin) | 1.67 | 1.82 | at least 1.5 |
| lowest window ratio of 30 mismatch samples | 1.53 | not run | at least 1.2 |
| CLK to QN, falling (ps) | 430 | 655 | |
| CLK to QN, rising (ps) | 767 | 1232 | |
| chain hold margin (ps) | 161 | 267 | positive |
| QN excursion on a repeated capture (qn_glitch_frac) | 0.0063 | 0.0053 | at most 0.10 |
| QN after reset inside the window (reset_qn_frac) | 1.00 | 1.00 | at least 0.90 |
| X2 leakage balance (V) | 1.185 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.322 | 0.286 | |

The same bench in the spec check of `signoff run` gave 1.64 and 1.73 for
the window ratio and 800 ps and 1255 ps for the rising CLK to QN on the cell
drawn before the study (CI run of faf02b0).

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
MUX2_SIZES in the cell builder, which is SIZES with the six keys of these
groups changed, so ELFF_NAND2 and DDFF_ELM_NAND2 keep theirs. Sections 7.3 and 7.4 give the
reasons.

| Part | Devices | Size key | W / L (um) |
|---|---|---|---|
| D0 branch | MND0 gate D0, MNS0 gate SB | network | 0.77 / 0.13 |
| D1 branch | MND1 gate D1, MNS1 gate S | network | 0.77 / 0.13 |
| select inverter, nMOS | MNSI | select_n | 0.30 / 0.13 |
| select inverter, pMOS | MPSI | select_p | 0.30 / 0.13 |
| precharge of X1 | MPM0, gate CLK | precharge | 0.40 / 0.13 (ELFF_NAND2 0.60 / 0.13) |
| CLKB stage | MNC2, MPC2 | clkb_n, clkb_p | 0.30 / 0.90, 0.30 / 0.20 (0.30 / 0.80, 0.30 / 0.13) |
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
38-site cell drawn before the sizing study. The 37-site cell of Section 5
has 4.3 fF on X1 and 1.6 fF on X1B. A first drawn cell, whose placement strung X1 over
7.9 um, had 6.8 fF on X1 and an extracted window ratio of 1.24 at
typ_1p20V_25C. The placer now keeps X1 and X2 short (Section 5), and the
delay nMOS were lengthened from 0.41 um to 0.50 um on the extracted cell. A
placement drawn with 0.45 um gave a ratio of 1.52 at typ_1p20V_25C, which
leaves little room for the mismatch row, and the hold margin at 0.50 um
still passes.

The figures in the table below were printed by the signoff bench elff_mux2
in `signoff run signoff/elff.toml` (spec) on the netlist of `signoff extract`
at each corner, with CLK at 0.35 ns and the generator of Section 8, in the
run of `python -m muster.study.sizing --extracted build/extracted` on
fc00d68. The two mismatch rows come from the benches elff_mux2_window, which
holds the two
window cells of elff_mux2 alone, and elff_mux2_chain, which holds its two
chained cells alone.

| Figure | typ_1p20V_25C | slow_1p08V_125C | Limit |
|---|---|---|---|
| window ratio, D0 path through SB | 1.62 | 1.76 | |
| window ratio, D1 path | 1.63 | 1.77 | |
| window ratio (window_margin) | 1.62 | 1.76 | at least 1.5 |
| lowest window ratio of 30 mismatch samples | 1.49 | not run by signoff | at least 1.2 |
| CLK to Q, falling (ps) | 830 | 1333 | |
| CLK to Q, rising (ps) | 592 | 950 | |
| chain hold margin (chain_hold_margin_ps) | 66 | 117 | at least 10 ps |
| lowest chain hold margin of 30 mismatch samples (ps) | 47 | 89 | at least 0 ps |
| Q excursion on a repeated 1 (q_glitch_frac) | 0.018 | 0.015 | at most 0.10 |
| Q after reset inside the window (reset_q_frac) | 0.00005 | 0.00007 | at most 0.10 |
| X2 leakage balance (V) | 1.181 | 1.062 | |
| MPM2 trip level of X2 (V) | 0.322 | 0.286 | |
| lowest clock rate (min_clock_khz) | bound 0.5 | bound 0.5 | at most 1000 kHz |

Every row passes. signoff runs the 30 mismatch samples at typ_1p20V_25C
only, and the slow figure comes from the study's own samples. The mean less
three deviations of the chain hold samples is 32.4 ps at typ_1p20V_25C and
70.0 ps at slow_1p08V_125C (Section 8.4).
The trip level is found in steps of 2 mV. The X2 leakage balance lies above the MPM2 trip at both
corners, so X2 holds a stored 1 with CLK stopped low and the bench prints its
search bound. The datasheet of the cell gives the same levels from the
characterisation's own retention run.

## 8. Sizing Study

### 8.1 Method

The study sets several sizings of the window generator side by side. Each
sizing is run by `python -m muster.study.sizing` (`make study`) on the
schematic, and the cells as drawn are run by the same module with
`--extracted build/extracted` on the netlists of `signoff extract`. The
generator's pMOS (MPC0 to MPC3) take a supply of their own, and the pull-ups
of X1 and X1B (MPM0, MPK1, MPK2A and MPK2B) take another, so that the energy
of each part is read from its own source. Wiring capacitors of the extracted
netlist that end on VDD stay on the main supply.

The conditions of each figure are given in the table below.

| Figure | Conditions |
|---|---|
| energy per cycle, CLK pin capacitance | typ_1p20V_25C, 100 MHz, CLK edges of 50 ps, data held, 10 fF on the output, the last two of four cycles |
| F false, F true | every data pin at 0, or A = B = 1 (D0 = D1 = 1 with S = 0) |
| CLK pin capacitance | the CLK source's charge over a rise and over a fall, divided by VDD and averaged |
| CLK to output | 0.1 ns CLK and data edges, 10 fF on the output, at each corner |
| window ratio, chain hold margin, excursion, reset, X2 levels | the signoff benches elff_nand2 and elff_mux2 at each corner |
| lowest of 30 samples, 3 sigma | the benches elff_nand2_window, elff_mux2_window, elff_nand2_chain and elff_mux2_chain with the kit's mismatch models, seeds 1 to 30 |
| shortest CLK-high pulse | the characterisation's pulse search at slow_1p08V_125C with CLK at its max_transition of 0.35 ns |
| gate area | the sum of W times L over the cell's devices |

The bench elff_nand2_chain holds the two chained cells of the elff_nand2
bench alone, as elff_mux2_chain does for ELFF_MUX2. It is run by the study
only and is not a bench of the sign-off configuration. The extracted run of
the cells of 0abc29c gives every bench figure of the spec check of that
commit to the last digit shown, and its shortest CLK-high pulses (1131.0 ps
and 1242.5 ps) are the slow Liberty's min_pulse_width entries at 0.35 ns.

### 8.2 Sizings

The sizings differ only in the window generator. They are given in the table
below as W / L in um, with the stage devices named by the node that they
drive.

| Sizing | CLKI stage | CLKN stage, n / p | CLKB stage, n / p | CLKD stage |
|---|---|---|---|---|
| before | 0.30 / 0.45, 1.00 / 0.35 | 0.30 / 0.45, 1.00 / 0.35 | 0.30 / 0.45, 1.00 / 0.35 | 0.30 / 0.45, 1.00 / 0.35 |
| narrow pMOS | 0.30 / 0.45, 0.30 / 0.35 | 0.30 / 0.45, 0.30 / 0.35 | 0.30 / 0.45, 0.30 / 0.35 | 0.30 / 0.45, 0.30 / 0.35 |
| short CLK stage | 0.30 / 0.13, 0.30 / 0.13 | 0.30 / 0.60, 0.30 / 0.35 | 0.30 / 0.60, 0.30 / 0.35 | 0.30 / 0.60, 0.30 / 0.35 |
| skewed, long | 0.30 / 0.13, 0.30 / 0.13 | 0.30 / 0.13, 0.30 / 0.50 | 0.30 / 1.00, 0.30 / 0.13 | 0.30 / 0.13, 0.30 / 0.13 |
| drawn | 0.30 / 0.13, 0.30 / 0.13 | 0.30 / 0.13, 0.30 / 0.45 | 0.30 / 0.80, 0.30 / 0.13 | 0.30 / 0.13, 0.60 / 0.13 |

ELFF_MUX2 uses nMOS lengths of 0.50 um where ELFF_NAND2 uses 0.45 um in the
sizings before and narrow pMOS, and 0.60 um and 1.00 um in the skewed sizing
(CLKN pMOS and CLKB nMOS). Its drawn CLKB stage is 0.30 / 0.90 um and
0.30 / 0.20 um. Every other device keeps the sizes of Sections 1 and 7.1.

### 8.3 Results on the Schematic

The figures of ELFF_NAND2 on the schematic are given in the table below,
from `python -m muster.study.sizing --out build/study/schematic` run on
fc00d68. The figures of the drawn column of this table and the next were run
on the schematic only. Section 8.4 gives the drawn cells as extracted.

| Figure | before | narrow pMOS | short CLK stage | skewed, long | drawn |
|---|---|---|---|---|---|
| gate area (um2) | 4.384 | 3.159 | 3.177 | 2.832 | 2.781 |
| CLK pin capacitance (fF) | 8.308 | 5.534 | 4.001 | 3.995 | 3.995 |
| generator energy per cycle (fJ) | 41.2 | 21.7 | 23.6 | 19.5 | 19.4 |
| X1 and X1B energy per cycle, F false (fJ) | 0.433 | 0.446 | 0.445 | 0.445 | 0.432 |
| X1 and X1B energy per cycle, F true (fJ) | 28.6 | 28.6 | 28.6 | 28.6 | 28.6 |
| rest of the cell per cycle, F false (fJ) | 0.002 | 0.002 | 0.002 | 0.001 | 0.001 |
| rest of the cell per cycle, F true (fJ) | 0.868 | 0.865 | 0.860 | 0.903 | 0.895 |
| clock-only energy per cycle, F false (fJ) | 41.6 | 22.2 | 24.1 | 19.9 | 19.8 |
| clock-only energy per cycle, F true (fJ) | 70.8 | 51.3 | 53.2 | 49.1 | 49.0 |
| CLK to output, rise, typ (ps) | 631.6 | 603.1 | 642.0 | 601.8 | 539.5 |
| CLK to output, fall, typ (ps) | 312.1 | 311.9 | 311.9 | 311.6 | 311.5 |
| CLK to output, rise, slow (ps) | 1001.5 | 955.8 | 1010.5 | 965.2 | 858.0 |
| CLK to output, fall, slow (ps) | 493.7 | 493.3 | 493.0 | 492.6 | 492.3 |
| window ratio, typ | 1.831 | 1.495 | 1.690 | 1.690 | 1.501 |
| window ratio, slow | 1.954 | 1.663 | 1.803 | 1.870 | 1.648 |
| lowest window ratio of 30 samples, typ | 1.713 | 1.396 | 1.581 | 1.584 | 1.401 |
| chain hold margin, typ (ps) | 132.4 | 132.2 | 132.3 | 132.5 | 132.4 |
| chain hold margin, slow (ps) | 213.2 | 212.9 | 212.9 | 213.4 | 213.2 |
| lowest chain hold of 30 samples, typ (ps) | 108.4 | 108.4 | 108.5 | 108.8 | 108.6 |
| chain hold, mean less 3 sigma, typ (ps) | 99.6 | 99.6 | 99.6 | 99.9 | 99.8 |
| lowest chain hold of 30 samples, slow (ps) | 183.0 | 183.0 | 183.2 | 183.7 | 183.6 |
| chain hold, mean less 3 sigma, slow (ps) | 167.6 | 167.7 | 167.7 | 168.2 | 168.1 |
| output excursion on a repeated capture, slow | 0.009 | 0.009 | 0.009 | 0.009 | 0.009 |
| output after reset inside the window, slow | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| shortest CLK-high pulse, slow, 0.35 ns CLK (ps) | 991.7 | 908.1 | 991.7 | 935.9 | 824.5 |
| X2 leakage balance, slow (V) | 1.062 | 1.062 | 1.062 | 1.062 | 1.062 |
| PM2 trip level of X2, slow (V) | 0.286 | 0.286 | 0.286 | 0.286 | 0.286 |

The figures of ELFF_MUX2 on the schematic are given in the table below, from
the same run.

| Figure | before | narrow pMOS | short CLK stage | skewed, long | drawn |
|---|---|---|---|---|---|
| gate area (um2) | 5.019 | 3.794 | 3.737 | 3.452 | 3.392 |
| CLK pin capacitance (fF) | 8.134 | 5.358 | 3.678 | 3.671 | 3.673 |
| generator energy per cycle (fJ) | 42.2 | 22.6 | 23.7 | 20.1 | 20.3 |
| X1 and X1B energy per cycle, F false (fJ) | 0.225 | 0.237 | 0.231 | 0.227 | 0.229 |
| X1 and X1B energy per cycle, F true (fJ) | 46.5 | 46.5 | 46.5 | 46.7 | 46.7 |
| rest of the cell per cycle, F false (fJ) | 0.005 | 0.005 | 0.005 | 0.005 | 0.005 |
| rest of the cell per cycle, F true (fJ) | 0.841 | 0.837 | 0.833 | 0.376 | 0.429 |
| clock-only energy per cycle, F false (fJ) | 42.4 | 22.9 | 23.9 | 20.3 | 20.6 |
| clock-only energy per cycle, F true (fJ) | 89.6 | 70.0 | 70.9 | 66.6 | 67.0 |
| CLK to output, rise, typ (ps) | 463.3 | 463.1 | 462.9 | 462.8 | 462.3 |
| CLK to output, fall, typ (ps) | 663.6 | 635.2 | 648.1 | 644.3 | 577.6 |
| CLK to output, rise, slow (ps) | 762.0 | 761.6 | 760.8 | 761.0 | 760.0 |
| CLK to output, fall, slow (ps) | 1052.1 | 1004.8 | 1015.4 | 1030.4 | 915.1 |
| window ratio, typ | 1.755 | 1.456 | 1.533 | 1.675 | 1.480 |
| window ratio, slow | 1.867 | 1.605 | 1.627 | 1.846 | 1.619 |
| lowest window ratio of 30 samples, typ | 1.691 | 1.398 | 1.464 | 1.597 | 1.409 |
| chain hold margin, typ (ps) | 5.810 | 81.6 | 61.9 | 25.4 | 75.7 |
| chain hold margin, slow (ps) | 31.4 | 126.1 | 118.0 | 38.0 | 120.7 |
| lowest chain hold of 30 samples, typ (ps) | -18.5 | 55.9 | 33.6 | -3.495 | 47.7 |
| chain hold, mean less 3 sigma, typ (ps) | -26.0 | 50.0 | 23.7 | -13.4 | 37.7 |
| lowest chain hold of 30 samples, slow (ps) | -0.262 | 91.0 | 79.8 | -0.586 | 83.2 |
| chain hold, mean less 3 sigma, slow (ps) | -16.2 | 78.8 | 63.9 | -17.4 | 66.6 |
| output excursion on a repeated capture, slow | 0.020 | 0.020 | 0.020 | 0.020 | 0.019 |
| output after reset inside the window, slow | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| shortest CLK-high pulse, slow, 0.35 ns CLK (ps) | 1019.5 | 963.8 | 991.7 | 991.7 | 880.2 |
| X2 leakage balance, slow (V) | 1.062 | 1.062 | 1.062 | 1.062 | 1.062 |
| PM2 trip level of X2, slow (V) | 0.286 | 0.286 | 0.286 | 0.286 | 0.286 |

### 8.4 Results on the Extracted Cells

The figures of the cells as drawn before this study and as drawn now are
given in the tables below, from `python -m muster.study.sizing --extracted
build/extracted` run on the extractions of 0abc29c and of fc00d68. The table
below gives ELFF_NAND2.

| Figure | before, 0abc29c | drawn, fc00d68 |
|---|---|---|
| gate area (um2) | 4.384 | 2.781 |
| CLK pin capacitance (fF) | 10.5 | 6.243 |
| generator energy per cycle (fJ) | 47.2 | 31.0 |
| X1 and X1B energy per cycle, F false (fJ) | 0.348 | 0.408 |
| X1 and X1B energy per cycle, F true (fJ) | 36.9 | 34.4 |
| rest of the cell per cycle, F false (fJ) | 0.005 | -0.001 |
| rest of the cell per cycle, F true (fJ) | 0.462 | 0.460 |
| clock-only energy per cycle, F false (fJ) | 47.6 | 31.4 |
| clock-only energy per cycle, F true (fJ) | 84.6 | 65.9 |
| CLK to output, rise, typ (ps) | 737.9 | 716.2 |
| CLK to output, fall, typ (ps) | 378.9 | 364.7 |
| CLK to output, rise, slow (ps) | 1188.0 | 1165.6 |
| CLK to output, fall, slow (ps) | 613.2 | 589.5 |
| window ratio, typ | 1.641 | 1.669 |
| window ratio, slow | 1.732 | 1.823 |
| lowest window ratio of 30 samples, typ | 1.555 | 1.534 |
| chain hold margin, typ (ps) | 166.9 | 161.0 |
| chain hold margin, slow (ps) | 276.9 | 266.7 |
| lowest chain hold of 30 samples, typ (ps) | 145.1 | 139.8 |
| chain hold, mean less 3 sigma, typ (ps) | 137.6 | 132.1 |
| lowest chain hold of 30 samples, slow (ps) | 248.8 | 237.8 |
| chain hold, mean less 3 sigma, slow (ps) | 231.1 | 225.1 |
| output excursion on a repeated capture, slow | 0.006 | 0.005 |
| output after reset inside the window, slow | 1.000 | 1.000 |
| shortest CLK-high pulse, slow, 0.35 ns CLK (ps) | 1131.0 | 1131.0 |
| X2 leakage balance, slow (V) | 1.062 | 1.062 |
| PM2 trip level of X2, slow (V) | 0.286 | 0.286 |

The table below gives ELFF_MUX2.

| Figure | before, 0abc29c | drawn, fc00d68 |
|---|---|---|
| gate area (um2) | 5.019 | 3.392 |
| CLK pin capacitance (fF) | 10.5 | 6.879 |
| generator energy per cycle (fJ) | 51.5 | 31.1 |
| X1 and X1B energy per cycle, F false (fJ) | 0.055 | 0.153 |
| X1 and X1B energy per cycle, F true (fJ) | 57.0 | 53.0 |
| rest of the cell per cycle, F false (fJ) | 0.005 | -0.003 |
| rest of the cell per cycle, F true (fJ) | 0.490 | 0.451 |
| clock-only energy per cycle, F false (fJ) | 51.5 | 31.3 |
| clock-only energy per cycle, F true (fJ) | 109.0 | 84.0 |
| CLK to output, rise, typ (ps) | 552.9 | 558.8 |
| CLK to output, fall, typ (ps) | 795.7 | 780.5 |
| CLK to output, rise, slow (ps) | 922.0 | 937.6 |
| CLK to output, fall, slow (ps) | 1285.8 | 1269.8 |
| window ratio, typ | 1.614 | 1.623 |
| window ratio, slow | 1.698 | 1.758 |
| lowest window ratio of 30 samples, typ | 1.504 | 1.490 |
| chain hold margin, typ (ps) | 74.6 | 65.8 |
| chain hold margin, slow (ps) | 151.2 | 117.3 |
| lowest chain hold of 30 samples, typ (ps) | 53.5 | 46.6 |
| chain hold, mean less 3 sigma, typ (ps) | 34.9 | 32.4 |
| lowest chain hold of 30 samples, slow (ps) | 119.4 | 89.2 |
| chain hold, mean less 3 sigma, slow (ps) | 87.1 | 70.0 |
| output excursion on a repeated capture, slow | 0.009 | 0.015 |
| output after reset inside the window, slow | 0.001 | 0.000 |
| shortest CLK-high pulse, slow, 0.35 ns CLK (ps) | 1242.5 | 1214.6 |
| X2 leakage balance, slow (V) | 1.062 | 1.062 |
| PM2 trip level of X2, slow (V) | 0.286 | 0.286 |

A rest-of-cell energy below zero is the charge that the main supply takes
back through the leakage of the split supplies, and stands for zero.

### 8.5 Drawn Point

The window is the CLKI fall, the CLKN rise and the CLKB fall. Only MPC1A and
MNC2 are on it with a long channel, so only they carry one. The CLK stage at
the minimum takes 0.41 um2 of gate off the CLK pin, and the devices of the
opposite edges and of the CLKD stage at the minimum take most of the gate
area that each generator node charges. The CLKD stage's pMOS is 0.60 um wide,
because CLKD then rises 82 ps after the CLKB fall at typ_1p20V_25C and the shortest
CLK-high pulse does not grow.

On the schematic the skewed and drawn sizings give the lowest generator
energy at the lowest CLK load. The drawn cell's wiring lengthens the window
more than the schematic shows, because the generator's own gates are now a
small part of each node. A first drawn ELFF_NAND2 at the skewed sizing with
a 0.55 um MPC1A had an extracted window ratio of 1.95 and a shortest
CLK-high pulse of 1354 ps at slow_1p08V_125C, past the 1131 ps that the
Liberty allows. MPC1A and MNC2 were therefore shortened to 0.45 um and
0.80 um on the extracted cell, which brings the ratio to that of the cell
before and the pulse to the Liberty's value. ELFF_MUX2 keeps the chain hold
margin, so its window is held at the ratio before, with MNC2 at 0.90 um.

Drawn placements of ELFF_MUX2 with the skewed generator at 0.80 um and MPC2
at 0.13 um routed at 38 sites but put 4.8 fF on X1 and up to 7.5 fF on X1B,
and their X1B rose about 12% later than before, which took the window ratio
to 1.34 at typ_1p20V_25C. The placer now keeps X1B short in ELFF_MUX2 as it
does X1 and X2, and MPC2 is at 0.20 um in the placement that routed at 37
sites. Of 26 generator sizings drawn for ELFF_MUX2 in this search, 6 did
not route and 9 came out wider than 38 sites.

The drawn cells against the cells before, both as extracted, are summarised
below.

| Figure | ELFF_NAND2 | ELFF_MUX2 |
|---|---|---|
| width (sites) | 32 to 31 | 38 to 37 |
| CLK pin capacitance | 0.59 of before | 0.66 of before |
| clock-only energy, F false | 0.66 of before | 0.61 of before |
| clock-only energy, F true | 0.78 of before | 0.77 of before |
| CLK to output, rise and fall at typ | 3% and 4% shorter | 1% longer and 2% shorter |
| shortest CLK-high pulse at slow | equal | 28 ps shorter |
| chain hold margin at typ | 6 ps less | 9 ps less, above its 10 ps limit |

Section 5 gives a later change. When the placer's pairing changed, MNC2 of
ELFF_NAND2 and DDFF_ELM_NAND2 was shortened to 0.58 um to hold the window of
the new placement, and the figures of this section stay those of fc00d68.

Neither target of half is reached. With F false the generator is still
nearly all of the clock-only energy, and by the hand sum of Section 8.6 the
wiring is 1.2 to 3.7 fF of each generator node's 3.9 to 8.0 fF. With F true the discharge and precharge of
X1 and X1B (34 and 53 fJ) are most of the figure, and the study does not
change them. The window ratio and the window mismatch rows of both cells
stay above their limits, the lowest samples at 1.53 and 1.49 against 1.2.

### 8.6 Hand Check of the Generator Energy

The generator's energy per cycle is compared with the sum over CLKI, CLKN,
CLKB and CLKD of C times VDD squared by `tests/test_study.py`, within 20%.
Each node's C is the gate capacitance of the devices whose gate it drives
(W L over the model's oxide thickness, and two overlaps of the model's
overlap length), the junction capacitance of the drains on it (area,
perimeter less the gate edge and gate edge, each at its unit capacitance of
the kit's model card and scaled by the charge of a 0 to VDD reverse bias),
and the wiring capacitors of the extracted netlist that end on it. CLKI's
input gate is left out, because the CLK driver charges it. The figures at
typ_1p20V_25C are given in the table below.

| Cell | Hand sum (fJ) | Run (fJ) | Hand over run |
|---|---|---|---|
| ELFF_NAND2, 0abc29c | 55.8 | 47.2 | 1.18 |
| ELFF_MUX2, 0abc29c | 60.3 | 51.5 | 1.17 |
| ELFF_NAND2, fc00d68 | 33.0 | 31.0 | 1.06 |
| ELFF_MUX2, fc00d68 | 34.5 | 31.1 | 1.11 |

The hand sum runs high because the oxide capacitance of the model card is
taken for the whole swing, where the channel is formed only over part of it.

### 8.7 Shared Generator

A register of N ELFF_MUX2 bits can share one window generator, the four
stages C0 to C3 from CLK to CLKD. Each bit keeps its own precharge, network,
evaluation stack, keepers, X2 stage, output stage and driver, and takes CLK,
CLKB and CLKD from the register's row. The register was studied on the
schematic for N = 2 and N = 4, and N = 1 is the cell itself with no row wire,
as a control. No layout was drawn.

Every device keeps the drawn ELFF_MUX2 sizing of Sections 7.1 and 8.2. Only
the CLKB driver (stage C2, MNC2 and MPC2) and the CLKD driver (stage C3, MNC3
and MPC3) were scaled, each stage by one factor on the widths of both of its
devices, with the lengths kept. MNC2 therefore stays at L = 0.90 um. The CLK
stage and the CLKN stage, whose MPC1A sets the CLKN rise, are those of the
cell.

The generator sits at bit 0. CLK, CLKB and CLKD each run along the bits on
Metal2, one segment of one ELFF_MUX2 width per further bit, modelled as one
series resistor and one capacitor to VSS per segment. The values of the wire
estimate and their sources are given in the table below.

| Value | Figure | Source |
|---|---|---|
| segment length (um) | 17.76 | the width of ELFF_MUX2 in its LEF view (37 sites) |
| Metal2 resistance (ohm/um) | 2.535 | the Metal2 RC fit of the kit's LibreLane configuration |
| Metal2 capacitance (fF/um) | 0.169 | the same fit |
| wire per net, N = 2 (um, fF) | 17.76, 3.00 | one segment |
| wire per net, N = 4 (um, fF) | 53.28, 9.01 | three segments |

A bit of the register lacks the generator's columns, so a drawn bit will be
narrower than ELFF_MUX2 and the estimate is long. The fit is also 2.3 times
the area and fringe capacitance of a 0.2 um Metal2 wire in the kit's Magic
extraction rules, so the estimate errs towards a heavier wire.

The factors were found by a search at typ_1p20V_25C with CLK at its
max_transition of 0.35 ns. Each factor ran from 1 to 5 in steps of 0.5,
and the pair was taken whose CLK-to-CLKB-fall and CLKB-fall-to-CLKD-rise
delays at the farthest bit lie nearest the cell's, in the sum of the two
deviations. The delays of the cell, of each register with its drivers
unscaled and of each register as sized are given in the table below, from
`python -m muster.study.shared` (`make study`) run on a clean clone of
abf9d40.

| Figure | N = 1 | N = 2, unscaled | N = 2, sized | N = 4, unscaled | N = 4, sized |
|---|---|---|---|---|---|
| C2 and C3 width factors | 1, 1 | 1, 1 | 1.5, 1.5 | 1, 1 | 2, 3 |
| CLK to CLKB fall, farthest bit (ps) | 374.0 | 457.8 | 475.9 | 597.1 | 605.8 |
| CLKB fall to CLKD rise, farthest bit (ps) | 39.4 | 96.2 | 76.1 | 203.2 | 103.6 |

No pair of the search brings the window's end back to the cell's. The
earliest CLKB fall on the grid is 457.8 ps for N = 2, with C2 unscaled, and
573.9 ps for N = 4. A wider C2 loads CLKN, which the 0.30 / 0.45 um MPC1A
drives, so what C2 gains in its own stage is lost in the CLKN rise. The
sized C2 is 0.45 / 0.90 um and 0.45 / 0.20 um for N = 2, and 0.60 / 0.90 um
and 0.60 / 0.20 um for N = 4. The sized C3 is 0.45 / 0.13 um and
0.90 / 0.13 um for N = 2, and 0.90 / 0.13 um and 1.80 / 0.13 um for N = 4.

The figures of the registers as sized are given in the table below, from
the same run. The conditions are those of Section 8.1 with the following changes.
The energy is the charge of the one supply over two CLK-only cycles,
divided by N, and counts the wires, every bit's gate load and the resized
drivers. The CLK load is the CLK source's charge, divided by VDD and N, and
counts the CLK wire. The window ratio and the CLK-to-CLKB delays are read
at each bit's own gates. The chain hold margin is that of the bench
elff_mux2_chain with Q of bit k on D0 of bit k + 1 inside one register, and
the least of the N - 1 links is given. CLK to Q is the slower of the bits.
The pulse searches run on the nearest and the farthest bit, each followed by
a second search inside the first one's bracket, which gives a step of
0.44 ps, and the widest of both bits and both stored levels is given.

| Figure | N = 1 | N = 2 | N = 4 |
|---|---|---|---|
| gate area per bit (um2) | 3.392 | 3.067 | 2.878 |
| gate area saved per bit (um2) | 0 | 0.325 | 0.514 |
| energy per bit per cycle, data 0 (fJ) | 20.6 | 19.1 | 18.0 |
| energy per bit per cycle, data 1 (fJ) | 67.0 | 65.9 | 65.1 |
| CLK load per bit (fF) | 3.673 | 4.563 | 5.005 |
| window ratio, nearest bit, typ | 1.480 | 1.880 | 2.387 |
| window ratio, farthest bit, typ | 1.480 | 1.879 | 2.386 |
| window ratio, nearest bit, slow | 1.619 | 2.084 | 2.678 |
| window ratio, farthest bit, slow | 1.619 | 2.084 | 2.677 |
| chain hold margin, typ (ps) | 75.7 | -27.3 | -160.0 |
| chain hold margin, slow (ps) | 120.7 | -49.4 | -269.4 |
| CLK to Q, rise, typ (ps) | 462.3 | 462.7 | 464.1 |
| CLK to Q, fall, typ (ps) | 577.6 | 727.3 | 894.2 |
| CLK to Q, rise, slow (ps) | 760.0 | 760.6 | 762.0 |
| CLK to Q, fall, slow (ps) | 915.1 | 1166.6 | 1449.0 |
| CLK fall to CLKB rise, farthest bit, slow (ps) | 491.9 | 605.4 | 752.3 |
| shortest CLK-high pulse, slow, 0.35 ns CLK (ps) | 875.0 | 1119.7 | 1394.4 |
| shortest CLK-low pulse, slow, 0.35 ns CLK (ps) | 716.5 | 716.1 | 716.5 |

The wire delays the farthest bit's CLKB by under 2 ps against the nearest,
so both bits have the same window and the nearest bit is no better placed
than the farthest. The later window end raises the window ratio but takes
the chain hold margin below zero for both register sizes at both corners,
so Q of one bit reaches the next bit before that bit's window has closed. The
write of a 0 waits for CLKD and is 150 ps (N = 2) and 317 ps (N = 4) later
at typ_1p20V_25C, while the write of a 1 does not change. The shortest
CLK-high pulse follows CLKD in the same way and grows by 245 ps and 519 ps.
The shortest CLK-low
pulse is set by a stored 0 inside the bit and does not change. With a
stored 1 it grows from 385.6 ps to 495.8 ps and 705.2 ps, with the later
rise of CLKB after the CLK fall (check below).

Sharing saves 1.5 fJ (N = 2) and 2.6 fJ (N = 4) per bit with data 0, 7%
and 13% of the cell's clock-only energy, and 1.0 fJ and 1.8 fJ with data 1. The
generator alone takes 20.3 fJ in the cell (Section 8.3), so the wires, the
added gates and the resized drivers take most of what the sharing divides.
The CLK load per bit rises, because the row's CLK wire is counted. A row of
single cells needs CLK wiring too, which the cell's figure leaves out.

The control and the hand checks of the study are given in the table below.
N = 1 was run in the study's register decks and compared with the sizing
study's own decks on the plain cell within 2%. The row wire's share was
taken as the difference from the sized four-bit register run again without
its wire capacitors and resistors, and compared with C VDD^2 for CLKB and
CLKD and with C for CLK, within 15%. The growth of the stored-1 CLK-low
pulse from N = 1 was compared with the growth of the CLK-fall-to-CLKB-rise
delay of the farthest bit at slow_1p08V_125C, within 25%, with the
stored-1 CLK-high pulse as a witness that does not wait on CLKB. The 25%
bound was set after the figures of this run had been seen.

| Check | Study | Reference | Ratio |
|---|---|---|---|
| N = 1 against the sizing study's decks, every figure of the control | | | 1.000 |
| shortest CLK-high pulse, N = 1, first search, against Section 8.3 (ps) | 880.2 | 880.2 | 1.000 |
| row wire energy per cycle, CLKB and CLKD, N = 4 (fJ) | 26.9 | 26.0 | 1.04 |
| row wire on CLK, N = 4 (fF) | 9.016 | 9.011 | 1.00 |
| stored-1 CLK-low pulse growth against CLKB restore growth, N = 2 (ps) | 110.2 | 113.5 | 0.97 |
| stored-1 CLK-low pulse growth against CLKB restore growth, N = 4 (ps) | 319.6 | 260.4 | 1.23 |
| stored-1 CLK-high pulse growth, N = 2 and N = 4 (ps) | 0.44 | | |

The control covers the energies for both data values, the CLK pin
capacitance, both CLK-to-Q edges, the window ratio and the chain hold
margin at both corners and the shortest CLK-high pulse, and every figure
agreed to the digits of the table above. Without its wire the four-bit
register takes 11.3 fJ per bit with data 0 and loads CLK with 2.751 fF per
bit.

A multi-bit ELFF with a shared generator and only its CLKB and CLKD
drivers resized is not taken further. It fails the chain hold margin from
two bits on, lengthens the write of a 0 and the shortest CLK-high pulse,
and saves at most 13% of the clock-only energy and 0.51 um2 of gate per
bit. A later cell that shares the generator must also resize the window
stages, MPC1A and MNC2, for the bits and the wire, so that the window ends
at the cell's time, and that sizing has not been studied.
