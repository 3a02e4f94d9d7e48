<!-- ELFF_MUX2.md  written by muster.views.datasheet from the characterisation results -->
# ELFF_MUX2 Datasheet

## 1. Function

The register stores (S&D1)|(!S&D0) at the rising edge of CLK, and the output Q is the stored value (IQ). RN is an asynchronous clear, active low. It sets the stored value to 0 whatever CLK does, so Q goes low.

The cell is 38 sites wide, 61.2864 um2.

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
| D0 | typ_1p20V_25C | 1.320 | 1.320 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0 | slow_1p08V_125C | 1.314 | 1.314 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D1 | typ_1p20V_25C | 1.471 | 1.539 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D1 | slow_1p08V_125C | 1.466 | 1.530 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| S | typ_1p20V_25C | 3.646 | 3.742 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| S | slow_1p08V_125C | 3.603 | 3.704 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK | typ_1p20V_25C | 11.051 | 11.048 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK | slow_1p08V_125C | 10.661 | 10.658 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| RN | typ_1p20V_25C | 12.001 | 11.970 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| RN | slow_1p08V_125C | 11.545 | 11.513 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 3. Delay and Energy

Delays, slews and energies are read at an input slew of 0.1 ns and a load of 0.01 pF. For each output edge, CLK to Q gives the slower of two captures. RN to Q is the edge that the clear forces. Energy is internal energy per output edge, from the supply less leakage and, on a rise, the load's charge.

| Arc | Output edge | Corner | Delay (ps) | Slew (ps) | Energy (fJ) | Run |
|---|---|---|---|---|---|---|
| CLK to Q | rise | typ_1p20V_25C | 543.7 | 137.4 | 55.760 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | fall | typ_1p20V_25C | 795.7 | 59.9 | 42.210 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| RN to Q | fall | typ_1p20V_25C | 705.2 | 56.7 | 60.684 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | rise | slow_1p08V_125C | 906.5 | 213.9 | 45.122 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK to Q | fall | slow_1p08V_125C | 1285.7 | 95.9 | 33.201 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| RN to Q | fall | slow_1p08V_125C | 1112.5 | 91.5 | 48.083 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 4. Timing Checks

Setup and hold of each data pin are taken to the rising edge of CLK, and recovery and removal of RN to the CLK rise. The Liberty view holds each check as a 2 x 2 table over the input slew and the CLK slew (0.0186 ns and 0.35 ns), with the rising and falling data edges apart. The table below gives the worse data edge with both slews at 0.0186 ns. A negative time means that the input may change after the CLK rise.

| Check | Pin | Corner | Time (ps) | Run |
|---|---|---|---|---|
| Setup | D0 | typ_1p20V_25C | -75.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | D1 | typ_1p20V_25C | -62.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | S | typ_1p20V_25C | 0.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Setup | D0 | slow_1p08V_125C | -125.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Setup | D1 | slow_1p08V_125C | -112.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Setup | S | slow_1p08V_125C | 0.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | D0 | typ_1p20V_25C | 275.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | D1 | typ_1p20V_25C | 275.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | S | typ_1p20V_25C | 275.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Hold | D0 | slow_1p08V_125C | 450.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | D1 | slow_1p08V_125C | 450.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Hold | S | slow_1p08V_125C | 437.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Recovery | RN | typ_1p20V_25C | 387.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Recovery | RN | slow_1p08V_125C | 650.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| Removal | RN | typ_1p20V_25C | -265.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| Removal | RN | slow_1p08V_125C | -468.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 5. Clock Energy

The table below gives the energy of one whole CLK cycle at a CLK slew of 0.1 ns while the output stays, once with the data storing 0 again and once storing 1 again. It is the sum of the CLK rise and fall energies of the Liberty's CLK power groups, from the supply less leakage. Energy per output edge is given in section 3.

| Stored value | Data | Corner | Energy per cycle (fJ) | Run |
|---|---|---|---|---|
| 0 | D0 = 0, D1 = 0, S = 0 | typ_1p20V_25C | 51.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| 0 | D0 = 0, D1 = 0, S = 0 | slow_1p08V_125C | 40.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| 1 | D0 = 1, D1 = 0, S = 0 | typ_1p20V_25C | 106.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| 1 | D0 = 1, D1 = 0, S = 0 | slow_1p08V_125C | 81.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 6. Pulse Widths

The minimum pulse widths below are found with the pin's edges at the sharpest slew and at its max_transition. The CLK widths are the worse of a stored 0 and a stored 1.

| Pulse | Pin | Corner | Edge slew (ns) | Width (ps) | Run |
|---|---|---|---|---|---|
| high | CLK | typ_1p20V_25C | 0.0186 | 619.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| high | CLK | typ_1p20V_25C | 0.35 | 824.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| high | CLK | slow_1p08V_125C | 0.0186 | 1004.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| high | CLK | slow_1p08V_125C | 0.35 | 1242.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | CLK | typ_1p20V_25C | 0.0186 | 465.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | CLK | typ_1p20V_25C | 0.35 | 713.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | CLK | slow_1p08V_125C | 0.0186 | 773.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | CLK | slow_1p08V_125C | 0.35 | 824.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | RN | typ_1p20V_25C | 0.0186 | 542.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | RN | typ_1p20V_25C | 2.5 | 2028.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| low | RN | slow_1p08V_125C | 0.0186 | 850.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| low | RN | slow_1p08V_125C | 2.5 | 2699.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 7. Leakage

Leakage power in each input state is given below.

| State | Corner | Leakage (pW) | Run |
|---|---|---|---|
| D0=0 D1=0 S=0 CLK=0 RN=0 | typ_1p20V_25C | 731.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=1 RN=0 | typ_1p20V_25C | 766.8 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=0 RN=0 | typ_1p20V_25C | 743.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=1 RN=0 | typ_1p20V_25C | 779.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=0 RN=0 | typ_1p20V_25C | 731.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=1 RN=0 | typ_1p20V_25C | 766.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=0 RN=0 | typ_1p20V_25C | 744.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=1 RN=0 | typ_1p20V_25C | 788.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=0 RN=0 | typ_1p20V_25C | 732.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=1 RN=0 | typ_1p20V_25C | 775.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=0 RN=0 | typ_1p20V_25C | 743.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=1 RN=0 | typ_1p20V_25C | 779.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=0 RN=0 | typ_1p20V_25C | 732.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=1 RN=0 | typ_1p20V_25C | 775.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=0 RN=0 | typ_1p20V_25C | 744.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=1 RN=0 | typ_1p20V_25C | 788.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 642.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 761.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 645.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 760.8 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 642.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 761.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 661.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 777.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 655.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=0 | typ_1p20V_25C | 771.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 644.8 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=0 | typ_1p20V_25C | 760.6 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 655.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=0 | typ_1p20V_25C | 771.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 661.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=0 | typ_1p20V_25C | 777.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 650.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 743.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 648.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 743.0 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 651.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 743.4 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 648.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 760.1 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 667.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=1 | typ_1p20V_25C | 753.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 648.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=1 | typ_1p20V_25C | 742.8 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 667.2 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=1 | typ_1p20V_25C | 753.7 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 648.5 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=1 | typ_1p20V_25C | 759.9 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| greatest | typ_1p20V_25C | 788.3 | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=0 RN=0 | slow_1p08V_125C | 4350.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=0 CLK=1 RN=0 | slow_1p08V_125C | 3602.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=0 RN=0 | slow_1p08V_125C | 4419.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=0 S=1 CLK=1 RN=0 | slow_1p08V_125C | 3671.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=0 RN=0 | slow_1p08V_125C | 4351.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=0 CLK=1 RN=0 | slow_1p08V_125C | 3605.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=0 RN=0 | slow_1p08V_125C | 4432.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=0 D1=1 S=1 CLK=1 RN=0 | slow_1p08V_125C | 3753.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=0 RN=0 | slow_1p08V_125C | 4363.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=0 CLK=1 RN=0 | slow_1p08V_125C | 3684.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=0 RN=0 | slow_1p08V_125C | 4420.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=0 S=1 CLK=1 RN=0 | slow_1p08V_125C | 3674.6 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=0 RN=0 | slow_1p08V_125C | 4364.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=0 CLK=1 RN=0 | slow_1p08V_125C | 3685.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=0 RN=0 | slow_1p08V_125C | 4433.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| D0=1 D1=1 S=1 CLK=1 RN=0 | slow_1p08V_125C | 3754.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 4076.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 4289.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 4141.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 4354.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 4080.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 4293.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 4229.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 4441.3 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 4161.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=0 | slow_1p08V_125C | 4373.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 4145.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=0 | slow_1p08V_125C | 4358.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 4162.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=0 | slow_1p08V_125C | 4373.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 4229.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=0 | slow_1p08V_125C | 4441.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 3134.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 3690.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 3198.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 3755.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 3134.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 3693.8 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=0 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 3198.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=0 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 3841.9 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 3134.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=0 RN=1 Q=1 | slow_1p08V_125C | 3774.0 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 3198.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=0 S=1 RN=1 Q=1 | slow_1p08V_125C | 3759.1 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 3134.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=0 RN=1 Q=1 | slow_1p08V_125C | 3774.5 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=1 D0=1 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 3198.2 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| CLK=0 D0=1 D1=1 S=1 RN=1 Q=1 | slow_1p08V_125C | 3842.4 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |
| greatest | slow_1p08V_125C | 4441.7 | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

## 8. X2 Retention

While CLK is low, X2 floats with a stored 1 and is moved only by leakage, through the off MPM1 towards VDD and through the MNM3, MNM5 and MNM6 stack towards VSS. The leakage balance is the level that X2 reaches after 10 ms of CLK low from a stored 1. The trip level is the X2 level at which MPM2 drives QB past mid-rail against the QB keeper. Both are given below for each corner.

| Corner | X2 leakage balance (V) | MPM2 trip level (V) | Lowest clock rate | Run |
|---|---|---|---|---|
| typ_1p20V_25C | 1.181 | 0.320 | none | make char, typ_1p20V_25C, build/extracted/ELFF_MUX2.spice |
| slow_1p08V_125C | 1.062 | 0.286 | none | make char, slow_1p08V_125C, build/extracted/ELFF_MUX2.spice |

At slow_1p08V_125C the X2 leakage balance of 1.062 V lies above the MPM2 trip level of 0.286 V, so X2 holds a stored 1 with CLK stopped low and the cell has no lowest clock rate.
