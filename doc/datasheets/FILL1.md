# FILL1 One-Site Filler

## 1. Function

FILL1 fills a one-site gap in a row. It continues the VDD and VSS rails, the
NWell and the pSD of its neighbours, so that a gap of one site between two
cells leaves no NWell or pSD space that NW.b or pSD.b would refuse. The flow
places it as the filler after routing. The cell has no signal pins, no devices
and no logic function.

## 2. Pins

The cell has the two supply pins below, both on the Metal1 rails.

| Pin | Direction | Use | Layer |
|---|---|---|---|
| VDD | inout | power | Metal1 rail at the top edge |
| VSS | inout | ground | Metal1 rail at the bottom edge |

## 3. Layout

FILL1 is one site wide (0.48 x 3.36 um, 1.6128 um2). It holds the two 0.30 um
Metal1 rails, the NWell over the PMOS half from 1.47 um to the top edge, and
the pSD over the same band, both reaching beyond the cell sides as in every
logic cell. It holds no Activ and no GatPoly. The LEF class is CORE SPACER,
and the Liberty marks the cell `dont_touch` and `dont_use`.

## 4. Sign-off

The figures below come from `signoff run signoff/elff.toml` in `.ci/run`.
The kit DRC deck finds no violation in the cell alone and in the abutment
arrays that signoff builds. LVS matches two ports and no device. The routed
core block of the library places FILL1 in every one-site gap.
