# muster Row Template

## 1. Design

Every muster cell is 3.36 um high, eight Metal1 tracks of 0.42 um, on the
site `MusterSite` of 0.48 x 3.36 um that `lef/site.lef` defines with SYMMETRY
Y. Rows alternate in orientation and share their rails. Cell widths are whole
sites. The values are derived in `muster/tech/template.py` from the rule table
`muster/tech/rules.py`, which cites the deck line that outputs each rule, and
from the Metal1 and Metal2 pitches of the kit's technology LEF.

## 2. Tracks and Rails

Metal1 tracks lie at y = 0.42 k um. Track 0 and track 8 carry the VSS and
VDD rails, which are centred on the cell edges, and signal wires use tracks 1
to 7. Metal2 tracks lie at x = 0.24 + 0.48 k um, on the site centres. The
rail is 0.30 um wide, the widest Metal1 that keeps the ordinary spacing of
M1.b (a wider shape needs the 0.22 um of M1.e). A 0.16 um wire on track 1
then lies 0.19 um from the rail, inside M1.b. Every signal pin is a Metal1
strip 0.21 um high on one of tracks 2 to 6, reaching over two neighbouring
Metal2 tracks, so the flow has two access points and 0.21 um is the width of
its Via1 landing (V1.a and V1.c). A cell routed on Metal2 also carries a
Metal2 stub of 0.72 x 0.20 um over each pin strip, centred on it and joined
to it by a Via1, which meets the Metal2 area rule (M2.d) by itself. No other
net's Metal2 comes within M2.b of the stub, so a block router that stays on
Metal3 and above can always land a Via2 on the pin.

A cell routed in the channel on Metal1 gives a pin without Metal2 of its own
a Metal2 riser instead. The riser is 0.20 um wide on the free site centre
nearest the middle of the pin strip, joined to the strip by a Via1, and it
spans the pin's track and the track on either side (1.13 um for a pin on
track 4). The A pin of INV_1 lies next to the cell side, so a mirrored INV_1
beside it puts its own A pin on the next Metal2 track. Two Via2 side by side
on one Metal3 track are 0.19 um apart and break M3.b, so the riser lets the
block router land the two Via2 on different tracks. The riser adds about
0.37 fF to the A pin of INV_1 (3.04 to 3.41 fF at typ_1p20V_25C in the
INV_1 datasheet, `make char`).

## 3. Device Rows

NMOS fingers start at the Activ edge nearest the VSS rail, and PMOS fingers
end at the Activ edge nearest the VDD rail. The NMOS edge keeps the GatPoly
end cap of a mirrored neighbour row clear (Gat.c and Gat.b). The PMOS Activ
stops 0.30 um below the cell top, so that the pSD of a lone cell encloses
every PFET gate (pSD.i). A finger is at most 0.77 um wide in the NMOS row and
1.16 um in the PMOS row, where its gate contact can still take track 3 or
track 4. Diffusion contacts sit on track 1 in the NMOS row and 0.15 um inside
the PMOS Activ top, so that any finger of 0.30 um or more holds one. The NWell
and pSD edges lie at the middle of the band that NW.c, NW.d, pSD.i and pSD.j
allow, and the NWell runs to the top edge of the cell.

## 4. Gate Pitch

Gates are straight GatPoly fingers on three pitches. A diffusion contact
between two gates needs 0.51 um (Gat.a, Cnt.a and Cnt.f). Two gates with no
contact between them need 0.395 um when each takes its own 0.30 um poly pad,
and 0.31 um when neither has a pad between them (Gat.b). Gates do not follow
the site grid, because the contacted pitch exceeds the site.

## 5. Taps

Row cells carry no ties. TAP is two sites wide and carries an ntap1 under VDD
and a ptap1 under VSS, each with two contacts. A pSD band 0.31 um high runs
along the VDD edge of TAP, so the pSD of a row stays whole where a TAP meets
cells across the rail, and the ntap1 ends 0.18 um below that band (pSD.d). The ptap1 pSD lies 0.155 um
inside every cell edge, so two abutted or mirrored TAP cells keep pSD.b. LU.a
and LU.b allow 20 um from any device to a tie. TAP cells may therefore lie
38.4 um apart in a row (80 sites), measured between their centres. The flow's
`tapcell -distance` argument is 19.2 um, half that pitch, because the command
spaces taps at twice its distance and starts each row at its distance.

## 6. Values

The table below gives each template value with the rules that bind it. A test
compares this table with the values that `muster/tech/template.py` derives.

| Item                         | Value (um) | Binding rules                       |
|------------------------------|------------|-------------------------------------|
| cell height                  |      3.360 | 8 x tech LEF Metal1 PITCH           |
| site width                   |      0.480 | tech LEF Metal2 PITCH               |
| Metal1 track pitch           |      0.420 | tech LEF Metal1 PITCH               |
| Metal2 track offset          |      0.240 | half the Metal2 PITCH               |
| rail width                   |      0.300 | M1.e width bound, M1.b to track 1   |
| signal wire width            |      0.160 | M1.a                                |
| Metal1 pin width             |      0.210 | V1.a, V1.c                          |
| NMOS Activ bottom            |      0.270 | Gat.c, Gat.b, Act.b across the rail |
| NMOS Activ top               |      1.040 | Cnt.e to the track 3 gate contact   |
| NMOS finger width, largest   |      0.770 | the two rows above                  |
| PMOS Activ bottom            |      1.900 | Cnt.e to the track 4 gate contact   |
| PMOS Activ top               |      3.060 | pSD.i to the cell top, Gat.c, Act.b |
| PMOS finger width, largest   |      1.160 | the two rows above                  |
| NWell edge                   |      1.470 | NW.c, NW.d                          |
| pSD edge                     |      1.470 | pSD.i, pSD.j, pSD.c, pSD.d          |
| gate contact row, NMOS side  |      1.260 | Metal1 track 3                      |
| gate contact row, PMOS side  |      1.680 | Metal1 track 4                      |
| gate pitch, contact between  |      0.510 | Gat.a, Cnt.a, Cnt.f                 |
| gate pitch, own pads         |      0.395 | Cnt.a, Cnt.d, Gat.b                 |
| gate pitch, no contact       |      0.310 | Gat.a, Gat.b                        |
| Activ to cell side           |      0.105 | Act.b                               |
| Metal1 to cell side          |      0.090 | M1.b                                |
| GatPoly to cell side         |      0.090 | Gat.b                               |
| pSD beyond cell side         |      0.075 | pSD.c                               |
| TAP pSD band at the VDD edge |      0.310 | pSD.a                               |
| TAP ntap top                 |      2.870 | pSD.d below that band               |
| NWell beyond cell side       |      0.310 | NW.c                                |
| tie inset from the rail edge |      0.185 | pSD.b, pSD.c1, Act.b                |
| TAP pitch in a row           |     38.400 | LU.a, LU.b                          |
| tapcell -distance            |     19.200 | LU.a, LU.b, half the pitch          |
