<!-- ELFF_NAND2.md  written by muster.views.datasheet from the characterisation results -->
# ELFF_NAND2 Datasheet

## 1. Function

The register stores A&B at the rising edge of CLK, and the output QN is the inverse of the stored value (IQN). RN is an asynchronous clear, active low. It sets the stored value to 0 whatever CLK does, so QN goes high.

The cell is 28 sites wide, 45.1584 um2.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Use |
|---|---|---|
| A | input | signal |
| B | input | signal |
| CLK | input | signal |
| RN | input | signal |
| QN | output | signal |
| VDD | inout | power |
| VSS | inout | ground |

Input capacitance is charge over swing at the point of section 3.

| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |
|---|---|---|---|---|
| A | typ_1p20V_25C | 1.287 | 1.334 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A | slow_1p08V_125C | 1.283 | 1.324 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| B | typ_1p20V_25C | 0.963 | 0.999 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| B | slow_1p08V_125C | 0.962 | 1.003 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK | typ_1p20V_25C | 5.998 | 5.700 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK | slow_1p08V_125C | 5.864 | 5.564 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| RN | typ_1p20V_25C | 7.466 | 7.825 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| RN | slow_1p08V_125C | 7.205 | 7.564 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 3. Delay and Energy

Delays, slews and energies are read at an input slew of 0.1 ns and a load of 0.01 pF. For each output edge, CLK to QN gives the slower of two captures. RN to QN is the edge that the clear forces. Energy is internal energy per output edge, from the supply less leakage and, on a rise, the load's charge.

| Arc | Output edge | Corner | Delay (ps) | Slew (ps) | Energy (fJ) | Run |
|---|---|---|---|---|---|---|
| CLK to QN | rise | typ_1p20V_25C | 748.9 | 58.3 | 37.132 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK to QN | fall | typ_1p20V_25C | 371.8 | 47.1 | 43.217 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| RN to QN | rise | typ_1p20V_25C | 590.0 | 57.8 | 49.047 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK to QN | rise | slow_1p08V_125C | 1222.7 | 90.0 | 29.417 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK to QN | fall | slow_1p08V_125C | 600.4 | 76.6 | 35.079 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| RN to QN | rise | slow_1p08V_125C | 925.5 | 89.4 | 38.933 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 4. Timing Checks

Setup and hold of each data pin are taken to the rising edge of CLK, and recovery and removal of RN to the CLK rise. The Liberty view holds each check as a 5 x 2 table over the input slew (0.0186, 0.1, 0.35, 1, 2.5 ns, up to the pin's max_transition) and the CLK slew (0.0186 and 0.35 ns), with the rising and falling data edges apart. The table below gives the worse data edge at a CLK slew of 0.0186 ns, with the input edge at 0.0186 ns and at 2.5 ns. A negative time means that the input may change after the CLK rise.

| Check | Pin | Corner | Time at 0.0186 ns (ps) | Time at 2.5 ns (ps) | Run |
|---|---|---|---|---|---|
| Setup | A | typ_1p20V_25C | -46.9 | 1423.4 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Setup | B | typ_1p20V_25C | -40.6 | 1332.8 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Setup | A | slow_1p08V_125C | -76.6 | 1396.9 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| Setup | B | slow_1p08V_125C | -67.2 | 1339.1 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| Hold | A | typ_1p20V_25C | 253.1 | 1623.4 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Hold | B | typ_1p20V_25C | 246.9 | 1492.2 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Hold | A | slow_1p08V_125C | 403.1 | 1717.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| Hold | B | slow_1p08V_125C | 393.8 | 1614.1 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| Recovery | RN | typ_1p20V_25C | 201.6 | 628.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Recovery | RN | slow_1p08V_125C | 334.4 | 970.3 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| Removal | RN | typ_1p20V_25C | -137.5 | -567.2 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| Removal | RN | slow_1p08V_125C | -237.5 | -885.9 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 5. Clock Energy

The table below gives the energy of one whole CLK cycle at a CLK slew of 0.1 ns while the output stays, once with the data storing 0 again and once storing 1 again. It is the sum of the CLK rise and fall energies of the Liberty's CLK power groups, from the supply less leakage. Energy per output edge is given in section 3.

| Stored value | Data | Corner | Energy per cycle (fJ) | Run |
|---|---|---|---|---|
| 0 | A = 0, B = 1 | typ_1p20V_25C | 33.8 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| 0 | A = 0, B = 1 | slow_1p08V_125C | 27.0 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| 1 | A = 1, B = 1 | typ_1p20V_25C | 69.6 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| 1 | A = 1, B = 1 | slow_1p08V_125C | 53.3 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 6. Pulse Widths

The minimum pulse widths below are found with the pin's edges at the sharpest slew and at its max_transition. The CLK widths are the worse of a stored 0 and a stored 1.

| Pulse | Pin | Corner | Edge slew (ns) | Width (ps) | Run |
|---|---|---|---|---|---|
| high | CLK | typ_1p20V_25C | 0.0186 | 542.4 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| high | CLK | typ_1p20V_25C | 0.35 | 768.8 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| high | CLK | slow_1p08V_125C | 0.0186 | 907.8 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| high | CLK | slow_1p08V_125C | 0.35 | 1158.9 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| low | CLK | typ_1p20V_25C | 0.0186 | 273.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| low | CLK | typ_1p20V_25C | 0.35 | 518.0 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| low | CLK | slow_1p08V_125C | 0.0186 | 446.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| low | CLK | slow_1p08V_125C | 0.35 | 573.7 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| low | RN | typ_1p20V_25C | 0.0186 | 407.8 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| low | RN | typ_1p20V_25C | 2.5 | 1777.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| low | RN | slow_1p08V_125C | 0.0186 | 638.6 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| low | RN | slow_1p08V_125C | 2.5 | 2280.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 7. Leakage

Leakage power in each input state is given below. The states with RN high leave out the gate leakage that the input drivers give.

| State | Corner | Leakage (pW) | Run |
|---|---|---|---|
| A=0 B=0 CLK=0 RN=0 | typ_1p20V_25C | 422.5 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=0 B=0 CLK=1 RN=0 | typ_1p20V_25C | 468.2 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=0 B=1 CLK=0 RN=0 | typ_1p20V_25C | 424.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=0 B=1 CLK=1 RN=0 | typ_1p20V_25C | 469.3 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=1 B=0 CLK=0 RN=0 | typ_1p20V_25C | 422.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=1 B=0 CLK=1 RN=0 | typ_1p20V_25C | 468.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=1 B=1 CLK=0 RN=0 | typ_1p20V_25C | 424.6 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=1 B=1 CLK=1 RN=0 | typ_1p20V_25C | 478.0 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=0 RN=1 QN=1 | typ_1p20V_25C | 429.5 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=0 RN=1 QN=1 | typ_1p20V_25C | 372.5 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=1 RN=1 QN=1 | typ_1p20V_25C | 429.5 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=1 RN=1 QN=1 | typ_1p20V_25C | 370.3 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=0 RN=1 QN=1 | typ_1p20V_25C | 429.3 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=0 RN=1 QN=1 | typ_1p20V_25C | 373.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=1 RN=1 QN=1 | typ_1p20V_25C | 446.1 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=1 RN=1 QN=1 | typ_1p20V_25C | 387.0 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=0 RN=1 QN=0 | typ_1p20V_25C | 431.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=0 RN=1 QN=0 | typ_1p20V_25C | 432.8 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=1 RN=1 QN=0 | typ_1p20V_25C | 431.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=1 RN=1 QN=0 | typ_1p20V_25C | 430.6 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=0 RN=1 QN=0 | typ_1p20V_25C | 431.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=0 RN=1 QN=0 | typ_1p20V_25C | 434.2 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=1 RN=1 QN=0 | typ_1p20V_25C | 431.9 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=1 RN=1 QN=0 | typ_1p20V_25C | 447.3 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| greatest | typ_1p20V_25C | 478.0 | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| A=0 B=0 CLK=0 RN=0 | slow_1p08V_125C | 1281.7 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=0 B=0 CLK=1 RN=0 | slow_1p08V_125C | 1398.8 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=0 B=1 CLK=0 RN=0 | slow_1p08V_125C | 1287.6 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=0 B=1 CLK=1 RN=0 | slow_1p08V_125C | 1412.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=1 B=0 CLK=0 RN=0 | slow_1p08V_125C | 1287.6 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=1 B=0 CLK=1 RN=0 | slow_1p08V_125C | 1411.3 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=1 B=1 CLK=0 RN=0 | slow_1p08V_125C | 1301.3 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| A=1 B=1 CLK=1 RN=0 | slow_1p08V_125C | 1495.1 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=0 RN=1 QN=1 | slow_1p08V_125C | 1463.9 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=0 RN=1 QN=1 | slow_1p08V_125C | 2241.4 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=1 RN=1 QN=1 | slow_1p08V_125C | 1475.1 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=1 RN=1 QN=1 | slow_1p08V_125C | 2253.0 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=0 RN=1 QN=1 | slow_1p08V_125C | 1477.0 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=0 RN=1 QN=1 | slow_1p08V_125C | 2255.1 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=1 RN=1 QN=1 | slow_1p08V_125C | 1563.8 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=1 RN=1 QN=1 | slow_1p08V_125C | 2340.5 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=0 RN=1 QN=0 | slow_1p08V_125C | 1824.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=0 RN=1 QN=0 | slow_1p08V_125C | 2795.6 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=0 B=1 RN=1 QN=0 | slow_1p08V_125C | 1824.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=0 B=1 RN=1 QN=0 | slow_1p08V_125C | 2807.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=0 RN=1 QN=0 | slow_1p08V_125C | 1824.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=0 RN=1 QN=0 | slow_1p08V_125C | 2809.3 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=1 A=1 B=1 RN=1 QN=0 | slow_1p08V_125C | 1824.2 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| CLK=0 A=1 B=1 RN=1 QN=0 | slow_1p08V_125C | 2894.7 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |
| greatest | slow_1p08V_125C | 2894.7 | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

## 8. X2 Retention

While CLK is low, X2 floats with a stored 1 and is moved only by leakage, through the off MPM1 towards VDD and through the MNM3, MNM5 and MNM6 stack towards VSS. The leakage balance is the level that X2 reaches after 10 ms of CLK low from a stored 1. The trip level is the X2 level at which MPM2 drives QB past mid-rail against the QB keeper. Both are given below for each corner.

| Corner | X2 leakage balance (V) | MPM2 trip level (V) | Lowest clock rate | Run |
|---|---|---|---|---|
| typ_1p20V_25C | 1.181 | 0.320 | none | make char, typ_1p20V_25C, build/extracted/ELFF_NAND2.spice |
| slow_1p08V_125C | 1.062 | 0.286 | none | make char, slow_1p08V_125C, build/extracted/ELFF_NAND2.spice |

At slow_1p08V_125C the X2 leakage balance of 1.062 V lies above the MPM2 trip level of 0.286 V, so X2 holds a stored 1 with CLK stopped low and the cell has no lowest clock rate.

At the fs corner at 125 C, X2 leaks below the MPM2 trip level with CLK stopped low and a stored 1 is lost, so the cell has a lowest clock rate there. It is not characterised.
