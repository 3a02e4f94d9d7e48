<!-- INV_1.md  written by muster.views.datasheet from the characterisation results -->
# INV_1 Datasheet

## 1. Function

The output is Y = !A.

The cell is 3 sites wide, 4.8384 um2.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Use |
|---|---|---|
| A | input | signal |
| Y | output | signal |
| VDD | inout | power |
| VSS | inout | ground |

Input capacitance is charge over swing at the point of section 3.

| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |
|---|---|---|---|---|
| A | typ_1p20V_25C | 3.412 | 3.408 | make char, typ_1p20V_25C, build/extracted/INV_1.spice |
| A | slow_1p08V_125C | 3.294 | 3.289 | make char, slow_1p08V_125C, build/extracted/INV_1.spice |

## 3. Delay and Energy

Delays and energies are read at an input slew of 0.1 ns and a load of 0.01 pF. Energy is internal energy per output edge, from the supplies less leakage and the load's charge.

| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Rise energy (fJ) | Fall energy (fJ) | Run |
|---|---|---|---|---|---|---|
| A to Y | typ_1p20V_25C | 80.4 | 74.9 | 4.231 | -0.619 | make char, typ_1p20V_25C, build/extracted/INV_1.spice |
| A to Y | slow_1p08V_125C | 104.1 | 97.2 | 3.421 | -0.351 | make char, slow_1p08V_125C, build/extracted/INV_1.spice |

## 4. Leakage

Leakage power in each input state is given below.

| State | Corner | Leakage (pW) | Run |
|---|---|---|---|
| A=0 | typ_1p20V_25C | 37.5 | make char, typ_1p20V_25C, build/extracted/INV_1.spice |
| A=1 | typ_1p20V_25C | 78.5 | make char, typ_1p20V_25C, build/extracted/INV_1.spice |
| greatest | typ_1p20V_25C | 78.5 | make char, typ_1p20V_25C, build/extracted/INV_1.spice |
| A=0 | slow_1p08V_125C | 131.9 | make char, slow_1p08V_125C, build/extracted/INV_1.spice |
| A=1 | slow_1p08V_125C | 475.0 | make char, slow_1p08V_125C, build/extracted/INV_1.spice |
| greatest | slow_1p08V_125C | 475.0 | make char, slow_1p08V_125C, build/extracted/INV_1.spice |
