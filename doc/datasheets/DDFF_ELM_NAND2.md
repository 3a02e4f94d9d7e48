<!-- DDFF_ELM_NAND2.md  written by muster.views.datasheet from the characterisation results -->
# DDFF_ELM_NAND2 Datasheet

## 1. Function

The register stores A&B at the rising edge of CLK, and the output QN is the inverse of the stored value (IQN). The cell has no clear.

The cell is 23 sites wide, 37.0944 um2.

At the fs corner at 25 C the cell fails: after a stored 1, MPM0 cannot precharge X1 against the keeper MNK2, and every later capture stores 1.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Use |
|---|---|---|
| A | input | signal |
| B | input | signal |
| CLK | input | signal |
| QN | output | signal |
| VDD | inout | power |
| VSS | inout | ground |

Input capacitance is charge over swing at the point of section 3.

| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |
|---|---|---|---|---|
| A | typ_1p20V_25C | 1.456 | 1.504 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| A | slow_1p08V_125C | 1.453 | 1.494 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| B | typ_1p20V_25C | 1.499 | 1.532 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| B | slow_1p08V_125C | 1.497 | 1.536 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK | typ_1p20V_25C | 6.312 | 6.154 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK | slow_1p08V_125C | 6.097 | 6.010 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 3. Delay and Energy

Delays, slews and energies are read at an input slew of 0.1 ns and a load of 0.01 pF. For each output edge, CLK to QN gives the slower of two captures. Energy is internal energy per output edge, from the supply less leakage and, on a rise, the load's charge.

| Arc | Output edge | Corner | Delay (ps) | Slew (ps) | Energy (fJ) | Run |
|---|---|---|---|---|---|---|
| CLK to QN | rise | typ_1p20V_25C | 784.5 | 56.1 | 46.189 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK to QN | fall | typ_1p20V_25C | 369.8 | 45.6 | 45.143 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK to QN | rise | slow_1p08V_125C | 1255.6 | 86.8 | 35.454 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK to QN | fall | slow_1p08V_125C | 596.4 | 73.8 | 36.744 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 4. Timing Checks

Setup and hold of each data pin are taken to the rising edge of CLK. The Liberty view holds each check as a 5 x 2 table over the input slew (0.0186, 0.1, 0.35, 1, 2.5 ns, up to the pin's max_transition) and the CLK slew (0.0186 and 0.35 ns), with the rising and falling data edges apart. The table below gives the worse data edge at a CLK slew of 0.0186 ns, with the input edge at 0.0186 ns and at 2.5 ns. A negative time means that the input may change after the CLK rise.

| Check | Pin | Corner | Time at 0.0186 ns (ps) | Time at 2.5 ns (ps) | Run |
|---|---|---|---|---|---|
| Setup | A | typ_1p20V_25C | -45.3 | 1426.6 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| Setup | B | typ_1p20V_25C | -37.5 | 1340.6 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| Setup | A | slow_1p08V_125C | -73.4 | 1412.5 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| Setup | B | slow_1p08V_125C | -62.5 | 1353.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| Hold | A | typ_1p20V_25C | 215.6 | 1625.0 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| Hold | B | typ_1p20V_25C | 217.2 | 1506.2 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| Hold | A | slow_1p08V_125C | 343.8 | 1721.9 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| Hold | B | slow_1p08V_125C | 350.0 | 1625.0 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 5. Clock Energy

The table below gives the energy of one whole CLK cycle at a CLK slew of 0.1 ns while the output stays, once with the data storing 0 again and once storing 1 again. It is the sum of the CLK rise and fall energies of the Liberty's CLK power groups, from the supply less leakage. Energy per output edge is given in section 3.

| Stored value | Data | Corner | Energy per cycle (fJ) | Run |
|---|---|---|---|---|
| 0 | A = 0, B = 1 | typ_1p20V_25C | 33.0 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| 0 | A = 0, B = 1 | slow_1p08V_125C | 27.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| 1 | A = 1, B = 1 | typ_1p20V_25C | 108.2 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| 1 | A = 1, B = 1 | slow_1p08V_125C | 79.0 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 6. Pulse Widths

The minimum pulse widths below are found with the pin's edges at the sharpest slew and at its max_transition. The CLK widths are the worse of a stored 0 and a stored 1.

| Pulse | Pin | Corner | Edge slew (ns) | Width (ps) | Run |
|---|---|---|---|---|---|
| high | CLK | typ_1p20V_25C | 0.0186 | 523.2 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| high | CLK | typ_1p20V_25C | 0.35 | 768.8 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| high | CLK | slow_1p08V_125C | 0.0186 | 869.4 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| high | CLK | slow_1p08V_125C | 0.35 | 1158.9 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| low | CLK | typ_1p20V_25C | 0.0186 | 388.5 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| low | CLK | typ_1p20V_25C | 0.35 | 796.6 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| low | CLK | slow_1p08V_125C | 0.0186 | 484.7 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| low | CLK | slow_1p08V_125C | 0.35 | 880.2 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 7. Leakage

Leakage power in each input state is given below. Every state leaves out the gate leakage that the input drivers give.

| State | Corner | Leakage (pW) | Run |
|---|---|---|---|
| CLK=1 A=0 B=0 QN=1 | typ_1p20V_25C | 429.5 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=0 QN=1 | typ_1p20V_25C | 370.6 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=1 QN=1 | typ_1p20V_25C | 429.5 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=1 QN=1 | typ_1p20V_25C | 368.4 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=0 QN=1 | typ_1p20V_25C | 429.3 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=0 QN=1 | typ_1p20V_25C | 372.1 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=1 QN=1 | typ_1p20V_25C | 446.1 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=1 QN=1 | typ_1p20V_25C | 385.2 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=0 QN=0 | typ_1p20V_25C | 426.9 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=0 QN=0 | typ_1p20V_25C | 428.4 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=1 QN=0 | typ_1p20V_25C | 426.9 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=1 QN=0 | typ_1p20V_25C | 426.2 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=0 QN=0 | typ_1p20V_25C | 426.9 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=0 QN=0 | typ_1p20V_25C | 429.9 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=1 QN=0 | typ_1p20V_25C | 426.9 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=1 QN=0 | typ_1p20V_25C | 443.0 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| greatest | typ_1p20V_25C | 446.1 | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=0 QN=1 | slow_1p08V_125C | 1463.9 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=0 QN=1 | slow_1p08V_125C | 2172.2 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=1 QN=1 | slow_1p08V_125C | 1475.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=1 QN=1 | slow_1p08V_125C | 2183.9 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=0 QN=1 | slow_1p08V_125C | 1477.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=0 QN=1 | slow_1p08V_125C | 2185.9 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=1 QN=1 | slow_1p08V_125C | 1563.8 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=1 QN=1 | slow_1p08V_125C | 2271.3 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=0 QN=0 | slow_1p08V_125C | 1669.3 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=0 QN=0 | slow_1p08V_125C | 2649.0 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=0 B=1 QN=0 | slow_1p08V_125C | 1669.3 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=0 B=1 QN=0 | slow_1p08V_125C | 2660.6 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=0 QN=0 | slow_1p08V_125C | 1669.3 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=0 QN=0 | slow_1p08V_125C | 2662.7 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=1 A=1 B=1 QN=0 | slow_1p08V_125C | 1669.3 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| CLK=0 A=1 B=1 QN=0 | slow_1p08V_125C | 2748.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |
| greatest | slow_1p08V_125C | 2748.1 | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

## 8. X2 Retention

While CLK is low, X2 floats with a stored 1 and is moved only by leakage, through the off MPM1 towards VDD and through the MNM3, MNM5 and MNM6 stack towards VSS. The leakage balance is the level that X2 reaches after 10 ms of CLK low from a stored 1. The trip level is the X2 level at which MPM2 drives QB past mid-rail against the QB keeper. Both are given below for each corner.

| Corner | X2 leakage balance (V) | MPM2 trip level (V) | Lowest clock rate | Run |
|---|---|---|---|---|
| typ_1p20V_25C | 1.181 | 0.150 | none | make char, typ_1p20V_25C, build/extracted/DDFF_ELM_NAND2.spice |
| slow_1p08V_125C | 1.062 | 0.147 | none | make char, slow_1p08V_125C, build/extracted/DDFF_ELM_NAND2.spice |

At slow_1p08V_125C the X2 leakage balance of 1.062 V lies above the MPM2 trip level of 0.147 V, so X2 holds a stored 1 with CLK stopped low and the cell has no lowest clock rate.
