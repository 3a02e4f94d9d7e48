<!-- ELFF_MUX2.md  written by muster.views.datasheet from the characterisation results -->
# ELFF_MUX2 Datasheet

## 1. Function

The register stores (S&D1)|(!S&D0) at the rising edge of CLK, and the output Q is the stored value (IQ). RN is an asynchronous clear, active low. It sets the stored value to 0 whatever CLK does, so Q goes low.

The cell is 37 sites wide, 59.6736 um2.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Use |
|---|---|---|
| D0 | input | signal |
| D1 | input | signal |
| S | input | signal |
| CLK | input | signal |
| RN | input | signal |
| Q | output | signal |
| VDD | inout | power |
| VSS | inout | ground |

Input capacitance is charge over swing at the point of section 3.

| Pin | Corner | Rise capacitance (fF) | Fall capacitance (fF) | Run |
|---|---|---|---|---|
| D0 | typ_1p20V_25C | 1.439 | 1.438 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0 | slow_1p08V_125C | 1.432 | 1.432 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D1 | typ_1p20V_25C | 1.393 | 1.448 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D1 | slow_1p08V_125C | 1.389 | 1.439 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| S | typ_1p20V_25C | 2.684 | 2.697 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| S | slow_1p08V_125C | 2.636 | 2.653 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK | typ_1p20V_25C | 8.376 | 8.160 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK | slow_1p08V_125C | 8.244 | 8.030 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| RN | typ_1p20V_25C | 8.864 | 8.870 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| RN | slow_1p08V_125C | 8.605 | 8.610 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 3. Delay and Energy

Delays, slews and energies are read at an input slew of 0.1 ns and a load of 0.01 pF. For each output edge, CLK to Q gives the slower of two captures. RN to Q is the edge that the clear forces. Energy is internal energy per output edge, from the supply less leakage and, on a rise, the load's charge.

| Arc | Output edge | Corner | Delay (ps) | Slew (ps) | Energy (fJ) | Run |
|---|---|---|---|---|---|---|
| CLK to Q | rise | typ_1p20V_25C | 549.7 | 130.4 | 48.038 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | fall | typ_1p20V_25C | 779.8 | 59.3 | 37.123 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| RN to Q | fall | typ_1p20V_25C | 703.4 | 54.5 | 56.730 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | rise | slow_1p08V_125C | 921.7 | 205.8 | 38.961 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | fall | slow_1p08V_125C | 1268.8 | 95.1 | 29.081 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| RN to Q | fall | slow_1p08V_125C | 1108.2 | 88.1 | 44.868 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 4. Timing Checks

Setup and hold of each data pin are taken to the rising edge of CLK, and recovery and removal of RN to the CLK rise. The Liberty view holds each check as a 5 x 2 table over the input slew (0.0186, 0.1, 0.35, 1, 2.5 ns, up to the pin's max_transition) and the CLK slew (0.0186 and 0.35 ns), with the rising and falling data edges apart. The table below gives the worse data edge at a CLK slew of 0.0186 ns, with the input edge at 0.0186 ns and at 2.5 ns. A negative time means that the input may change after the CLK rise.

| Check | Pin | Corner | Time at 0.0186 ns (ps) | Time at 2.5 ns (ps) | Run |
|---|---|---|---|---|---|
| Setup | D0 | typ_1p20V_25C | -79.7 | 1312.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | D1 | typ_1p20V_25C | -73.4 | 1328.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | S | typ_1p20V_25C | -3.1 | 1210.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | D0 | slow_1p08V_125C | -131.2 | 1268.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Setup | D1 | slow_1p08V_125C | -120.3 | 1278.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Setup | S | slow_1p08V_125C | -9.4 | 1200.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | D0 | typ_1p20V_25C | 268.8 | 1614.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | D1 | typ_1p20V_25C | 265.6 | 1610.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | S | typ_1p20V_25C | 271.9 | 1465.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | D0 | slow_1p08V_125C | 428.1 | 1726.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | D1 | slow_1p08V_125C | 421.9 | 1732.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | S | slow_1p08V_125C | 434.4 | 1593.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Recovery | RN | typ_1p20V_25C | 234.4 | 660.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Recovery | RN | slow_1p08V_125C | 375.0 | 1007.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Removal | RN | typ_1p20V_25C | -171.9 | -595.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Removal | RN | slow_1p08V_125C | -281.2 | -914.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 5. Clock Energy

The table below gives the energy of one whole CLK cycle at a CLK slew of 0.1 ns while the output stays, once with the data storing 0 again and once storing 1 again. It is the sum of the CLK rise and fall energies of the Liberty's CLK power groups, from the supply less leakage. Energy per output edge is given in section 3.

| Stored value | Data | Corner | Energy per cycle (fJ) | Run |
|---|---|---|---|---|
| 0 | D0 = 0, D1 = 0, S = 0 | typ_1p20V_25C | 30.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| 0 | D0 = 0, D1 = 0, S = 0 | slow_1p08V_125C | 24.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| 1 | D0 = 1, D1 = 0, S = 0 | typ_1p20V_25C | 80.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| 1 | D0 = 1, D1 = 0, S = 0 | slow_1p08V_125C | 62.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 6. Pulse Widths

The minimum pulse widths below are found with the pin's edges at the sharpest slew and at its max_transition. The CLK widths are the worse of a stored 0 and a stored 1.

| Pulse | Pin | Corner | Edge slew (ns) | Width (ps) | Run |
|---|---|---|---|---|---|
| high | CLK | typ_1p20V_25C | 0.0186 | 561.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| high | CLK | typ_1p20V_25C | 0.35 | 796.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| high | CLK | slow_1p08V_125C | 0.0186 | 946.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| high | CLK | slow_1p08V_125C | 0.35 | 1214.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | CLK | typ_1p20V_25C | 0.0186 | 311.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | CLK | typ_1p20V_25C | 0.35 | 685.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | CLK | slow_1p08V_125C | 0.0186 | 484.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | CLK | slow_1p08V_125C | 0.35 | 796.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | RN | typ_1p20V_25C | 0.0186 | 542.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | RN | typ_1p20V_25C | 2.5 | 2028.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | RN | slow_1p08V_125C | 0.0186 | 850.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | RN | slow_1p08V_125C | 2.5 | 2699.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 7. Leakage

Leakage power in each input state is given below. The states with RN high leave out the gate leakage that the input drivers give.

| State | Corner | Leakage (pW) | Run |
|---|---|---|---|
| D0=0 D1=0 S=0 CLK=0 RN=0 | typ_1p20V_25C | 559.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=1 RN=0 | typ_1p20V_25C | 608.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=0 RN=0 | typ_1p20V_25C | 571.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=1 RN=0 | typ_1p20V_25C | 620.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=0 RN=0 | typ_1p20V_25C | 559.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=1 RN=0 | typ_1p20V_25C | 607.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=0 RN=0 | typ_1p20V_25C | 572.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=1 RN=0 | typ_1p20V_25C | 629.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=0 RN=0 | typ_1p20V_25C | 560.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=1 RN=0 | typ_1p20V_25C | 617.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=0 RN=0 | typ_1p20V_25C | 571.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=1 RN=0 | typ_1p20V_25C | 620.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=0 RN=0 | typ_1p20V_25C | 560.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=1 RN=0 | typ_1p20V_25C | 617.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=0 RN=0 | typ_1p20V_25C | 572.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=1 RN=0 | typ_1p20V_25C | 629.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 572.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 456.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 574.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 455.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 572.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 455.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 591.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 472.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 585.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 466.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 574.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 455.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 585.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 466.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 591.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 472.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 579.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 438.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 578.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 437.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 581.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 438.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 578.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 454.8 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 596.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 448.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 578.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 437.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 596.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 448.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 578.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 454.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| greatest | typ_1p20V_25C | 629.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=0 RN=0 | slow_1p08V_125C | 2219.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=1 RN=0 | slow_1p08V_125C | 2345.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=0 RN=0 | slow_1p08V_125C | 2288.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=1 RN=0 | slow_1p08V_125C | 2414.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=0 RN=0 | slow_1p08V_125C | 2220.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=1 RN=0 | slow_1p08V_125C | 2349.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=0 RN=0 | slow_1p08V_125C | 2302.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=1 RN=0 | slow_1p08V_125C | 2497.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=0 RN=0 | slow_1p08V_125C | 2233.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=1 RN=0 | slow_1p08V_125C | 2428.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=0 RN=0 | slow_1p08V_125C | 2289.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=1 RN=0 | slow_1p08V_125C | 2418.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=0 RN=0 | slow_1p08V_125C | 2233.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=1 RN=0 | slow_1p08V_125C | 2428.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=0 RN=0 | slow_1p08V_125C | 2302.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=1 RN=0 | slow_1p08V_125C | 2497.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 2411.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 3262.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 2476.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 3327.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 2415.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 3265.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 2564.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 3413.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 2496.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 3345.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 2480.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 3331.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 2497.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 3346.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 2565.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 3414.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 1469.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 2662.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 1533.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 2727.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 1469.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 2666.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 1533.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 2814.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 1469.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 2746.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 1533.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 2731.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 1469.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 2746.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 1533.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 2814.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| greatest | slow_1p08V_125C | 3414.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 8. X2 Retention

While CLK is low, X2 floats with a stored 1 and is moved only by leakage, through the off MPM1 towards VDD and through the MNM3, MNM5 and MNM6 stack towards VSS. The leakage balance is the level that X2 reaches after 10 ms of CLK low from a stored 1. The trip level is the X2 level at which MPM2 drives QB past mid-rail against the QB keeper. Both are given below for each corner.

| Corner | X2 leakage balance (V) | MPM2 trip level (V) | Lowest clock rate | Run |
|---|---|---|---|---|
| typ_1p20V_25C | 1.181 | 0.320 | none | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| slow_1p08V_125C | 1.062 | 0.286 | none | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

At slow_1p08V_125C the X2 leakage balance of 1.062 V lies above the MPM2 trip level of 0.286 V, so X2 holds a stored 1 with CLK stopped low and the cell has no lowest clock rate.

At the fs corner at 125 C, X2 leaks below the MPM2 trip level with CLK stopped low and a stored 1 is lost, so the cell has a lowest clock rate there. It is not characterised.
