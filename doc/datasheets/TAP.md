# TAP Well and Substrate Tie

## 1. Function

TAP ties the NWell to VDD and the substrate to VSS. Row cells carry no ties
of their own, so every row holds a TAP at least every 38.4 um (80 sites),
measured between TAP centres. The flow places them with `tapcell -distance
19.2`. The cell has no signal pins and no logic function.

## 2. Pins

The cell has the two supply pins below, both on the Metal1 rails.

| Pin | Direction | Use | Layer |
|---|---|---|---|
| VDD | inout | power | Metal1 rail at the top edge |
| VSS | inout | ground | Metal1 rail at the bottom edge |

## 3. Layout

TAP is two sites wide (0.96 x 3.36 um, 3.2256 um2). An ntap1 of 0.30 x 0.64 um
Activ with two contacts lies under the VDD rail inside the NWell, and a ptap1
of the same size inside pSD lies under the VSS rail. The ptap1 pSD stays
0.155 um inside every cell edge, so abutted and mirrored TAP cells keep the
pSD spacing. The LEF class is CORE WELLTAP.

## 4. Sign-off

The figures below come from `signoff run signoff/elff.toml` in `.ci/run`.
The kit DRC deck finds no violation in the cell alone and in the abutment
arrays that signoff builds. LVS matches two ports and no device, because the
ties are wires to LVS. The ties to the wells are judged only in a routed
block, which is not built yet.
