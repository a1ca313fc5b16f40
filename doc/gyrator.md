# Gyrator core

The gyrator turns node A of the amplifier into a parallel resonator. M4 (gate A, drain B) and M3 (gate C, source A, in an isolated p-well with its body on its source) form the loop, I1 feeds node B, the selector places one Rf leg between node B and node C, and R_A shunts node A to VRA. This page gives the first-cut sizes from the sizing study at the worst corners, and the figures that are met and not met with them. The study core (xschem/gyrator.sch) keeps the plan's first cut. The amplifier has since taken its own gyrator sizes and refitted the selector's legs (Amplifier, Circuit), and the hand analysis holds the first-cut legs, so the figures on this page describe the study core only. The sizes below meet the headroom gate and the trim reach but fail the |Z_A| window and Re(Y_A) > 0, and they shrink C_B to the smallest MIM, against the plan's intent for C_B (R5), so they wait for that review before they go into xschem/gyrator.sch and the selector's legs.

## Proposed sizes

| Part | In the study core | First cut |
|---|---|---|
| M3 | nfet_01v8_lvt W 20 µm, L 0.15 µm, nf 4 | nfet_01v8_lvt W 30 µm, L 0.15 µm, nf 4 |
| M4 | nfet_01v8_lvt W 20 µm, L 0.15 µm, nf 4 | nfet_01v8_lvt W 40 µm, L 0.15 µm, nf 4 |
| I1 (M5) | pfet_01v8 W 20 µm, L 0.5 µm, nf 4 | pfet_01v8 W 40 µm, L 0.2 µm, nf 8 |
| C_B | cap_mim_m3_1 10 µm × 10 µm | cap_mim_m3_1 1 µm × 1 µm (2.06 fF) |
| R_A | res_high_po_0p69 L 1 µm (997 Ω at tt) | unchanged |
| Leg 00 | 99.3 µm (the selector now draws 28.03 µm) | 24.87 µm |
| Leg 01 | 29.1 µm | 4.23 µm |
| Leg 10 | 19.1 µm | 1.48 µm |
| Leg 11 | 9.06 µm | not sized (kept at 9.06 µm in the study) |

Leg lengths are the model length l, as in the leg table of Band selector. The switch sizes were kept as they are, so you must rerun the switch sizing of the selector generator with these legs and then refit the legs once, because the switch of code 10 (878 Ω at tt) is now a large share of a 1.48 µm leg.

These sizes meet the headroom gate (R4) and the trim reach (R2) at every corner, and they fail the |Z_A| window (R3) and Re(Y_A) > 0 (R6), as described under Targets not met.

## Study bench

The bench (study/gyrator/bench.tcl) netlists the schematic's own gyrator, selector and decoder from build/spice/gyrator.spice and overrides only the sizes. Every load of node A is attached, and bias comes from bench sources as in the gyrator probe of the feasibility decks.

| Node or device | Bench element |
|---|---|
| RFIN | 50 Ω port through 100 pF, common-gate current 1.7 mA sunk by an ideal source |
| M2 | nfet_01v8 W 120 µm, L 0.3 µm, nf 10, gate at 1.2 V |
| node A feed | ideal source from VDD of 1.7 mA − I(M3), so I(M3) is set by the bench |
| node A | 500 fF to VSS, M6 through 1 pF |
| M6 | nfet_01v8 W 30 µm, L 0.15 µm, nf 10, gate at 1.4 V through 20 kΩ, 0.9 mA sink, 50 Ω load through 100 pF |
| VPB | diode-connected copy of I1 fed with 200 µA |
| VRA | follows V(A) through a 1 F low-pass, so R_A carries no bias current and VRA is an AC ground |
| BAND1, BAND0 | ideal sources at VSS or VDD |
| Z_A probe | 1 A AC current source into node A |

The centre of a code is the frequency of the largest |Z_A| between 0.5 GHz and 3.5 GHz, read from `.ac` with 1000 points a decade. An entry marked "edge" lies on a bound of that search. Re(Y_A) is searched from 0.1 GHz to 10 GHz. VDS − VDSAT comes from the `.op` vectors vds and vdsat of each device, as magnitudes for the pfet, at every band code, and the table gives the smallest over the codes. The selector switches and the decoder carry no bias current, so they are left out of the headroom table.

| Corner | FETs | R and C | Temperature | VDD |
|---|---|---|---|---|
| tt | tt | nominal | 27 °C | 1.8 V |
| ss_hot | ss | high | 85 °C | 1.62 V |
| ff_cold | ff | low | -40 °C | 1.98 V |
| ss_cold | ss | high | -40 °C | 1.62 V |
| ff_cold_rchigh | ff | high | -40 °C | 1.98 V |

The kit library has no section that pairs ss or ff FETs with high or low R and C. `spice::corner_header process res cap` in lib/spice.tcl composes one with the same includes, in the same order, as the kit's sections (SkyWater sky130 model library, sections ss and hh). Note that res_high_po takes a width bias from the FET corner's poly CD, so a resistor under ss with high R is not the resistor of the kit's hh section. tests/spice.test checks the composed tt, high, high header against section hh and the composed ss, high, high header against sections ss and hh.

I(M3) is swept from 90 µA to 378 µA (0.45 to 1.89 of the nominal 200 µA, the trim range of case S3 in Design review, Second review) in 30 equal ratios of 4.9%, with 200 µA added.

| Script | What it does | Runtime |
|---|---|---|
| `tclsh study/gyrator/sizing.tcl coarse` | fits the three legs at tt for 24 sizes, prints the gyrator's own conductance at each centre | 149 s |
| `tclsh study/gyrator/sizing.tcl fine` | the same for 36 sizes around the best coarse point | 204 s |
| `tclsh study/gyrator/corners.tcl N` | attempt N at the five corners, 96 points each, writes every table below | 23 s to 27 s |

Run them from the project root. They write build/study/gyrator, and they print their progress. Every figure on this page comes from runs made on 2026-12-23 on the working tree, with one ngspice run at a time.

## Headroom

Run `tclsh study/gyrator/corners.tcl 3`, 2026-12-23. VDS − VDSAT in mV, smallest over codes 00, 01 and 10.

| Corner | I(M3) (µA) | M2 | M3 | M4 | I1 | M6 | V(A) (V) | V(B) (V) | V(RFIN) (V) | I(I1) (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 90 | 116 | 1141 | 1051 | 493 | 1187 | 0.581 | 1.138 | 0.309 | 173.8 |
| tt | 200 | 113 | 1124 | 1089 | 455 | 1187 | 0.577 | 1.175 | 0.309 | 170.7 |
| tt | 378 | 110 | 1106 | 1125 | 421 | 1187 | 0.574 | 1.210 | 0.309 | 167.9 |
| ss_hot | 90 | 107 | 923 | 1094 | 234 | 1005 | 0.603 | 1.196 | 0.309 | 164.3 |
| ss_hot | 200 | 103 | 901 | 1140 | 190 | 1005 | 0.599 | 1.242 | 0.308 | 160.8 |
| ss_hot | 378 | 100 | 877 | 1182 | 149 | 1005 | 0.596 | 1.283 | 0.308 | 157.4 |
| ff_cold | 90 | 124 | 1374 | 963 | 801 | 1371 | 0.546 | 1.030 | 0.302 | 188.8 |
| ff_cold | 200 | 120 | 1363 | 992 | 773 | 1371 | 0.542 | 1.059 | 0.302 | 185.9 |
| ff_cold | 378 | 117 | 1350 | 1020 | 746 | 1371 | 0.538 | 1.087 | 0.302 | 183.3 |
| ss_cold | 90 | 256 | 907 | 1265 | 155 | 1087 | 0.655 | 1.325 | 0.278 | 134.1 |
| ss_cold | 200 | 253 | 894 | 1298 | 124 | 1087 | 0.653 | 1.357 | 0.278 | 131.2 |
| ss_cold | 378 | 251 | 879 | 1328 | 94 | 1087 | 0.650 | 1.387 | 0.278 | 128.3 |
| ff_cold_rchigh | 90 | 124 | 1374 | 963 | 801 | 1371 | 0.546 | 1.030 | 0.302 | 188.8 |
| ff_cold_rchigh | 200 | 120 | 1363 | 992 | 773 | 1371 | 0.542 | 1.059 | 0.302 | 185.9 |
| ff_cold_rchigh | 378 | 117 | 1350 | 1020 | 746 | 1371 | 0.538 | 1.087 | 0.302 | 183.3 |

The smallest entry is 94 mV (I1 at ss_cold, 378 µA), so R4 is met with these sizes. ff_cold_rchigh matches ff_cold because no bias current flows in a resistor.

Two caveats apply. I(I1) falls to 128 µA at ss_cold because the bench's diode-connected copy of I1 sits at a larger VSD than I1 itself, and the 0.2 µm length makes that difference count. The reference's own I1 leg will set this current, and the margin at 200 µA in I1 must be read again then. V(RFIN) of 0.28 V to 0.31 V is what is left for M1 under a bench gate voltage of 1.2 V on M2, and it must be checked when M1 is drawn.

## Centre and |Z_A| window

Run `tclsh study/gyrator/corners.tcl 3`, 2026-12-23. The window is 735 Ω to 1.25 kΩ, and "out" marks an entry outside it.

| Corner | I(M3) (µA) | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) | Z_A 00 (Ω) | Z_A 01 (Ω) | Z_A 10 (Ω) | R_A (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt | 90 | 0.685 | 1.148 | 1.368 | 587 (out) | 573 (out) | 444 (out) | 997 |
| tt | 200 | 0.899 | 1.500 | 1.803 | 679 (out) | 1136 | 731 (out) | 997 |
| tt | 378 | 1.076 | 1.803 | 2.183 | 733 (out) | 5401 (out) | 1588 (out) | 997 |
| ss_hot | 90 | 0.598 | 0.993 | 1.175 | 790 | 738 | 514 (out) | 1135 |
| ss_hot | 200 | 0.766 | 1.279 | 1.535 | 1073 | 1760 (out) | 811 | 1135 |
| ss_hot | 378 | 0.902 | 1.521 | 1.841 | 1296 (out) | 69423 (out) | 1421 (out) | 1135 |
| ff_cold | 90 | 0.655 | 1.054 | 1.279 | 413 (out) | 405 (out) | 383 (out) | 857 |
| ff_cold | 200 | 0.923 | 1.500 | 1.811 | 375 (out) | 468 (out) | 483 (out) | 857 |
| ff_cold | 378 | 1.159 | 1.892 | 2.291 | 339 (out) | 572 (out) | 673 (out) | 857 |
| ss_cold | 90 | 0.729 | 1.216 | 1.449 | 1040 | 1318 (out) | 745 | 1094 |
| ss_cold | 200 | 0.925 | 1.549 | 1.866 | 1474 (out) | 7492 (out) | 2291 (out) | 1094 |
| ss_cold | 378 | 1.072 | 1.811 | 2.208 | 1507 (out) | 1546 (out) | 7548 (out) | 1094 |
| ff_cold_rchigh | 90 | 0.597 | 0.995 | 1.225 | 467 (out) | 465 (out) | 442 (out) | 1127 |
| ff_cold_rchigh | 200 | 0.838 | 1.409 | 1.730 | 406 (out) | 533 (out) | 576 (out) | 1127 |
| ff_cold_rchigh | 378 | 1.047 | 1.774 | 2.178 | 350 (out) | 634 (out) | 846 | 1127 |

## Real part of Y_A

Run `tclsh study/gyrator/corners.tcl 3`, 2026-12-23. Least Re(Y_A) from 0.1 GHz to 10 GHz over the whole I(M3) sweep and codes 00 to 10.

| Corner | Least Re(Y_A) (mS) | At (GHz) | Code | I(M3) (µA) |
|---|---|---|---|---|
| tt | 0.090 | 1.585 | 01 | 378 |
| ss_hot | -0.215 | 1.233 | 01 | 378 |
| ff_cold | 1.415 | 2.559 | 10 | 378 |
| ss_cold | -1.206 | 1.352 | 01 | 378 |
| ff_cold_rchigh | 1.140 | 2.371 | 10 | 378 |

## Trim reach

Run `tclsh study/gyrator/corners.tcl 3`, 2026-12-23. For each corner the table gives the one I(M3) of the sweep that minimises the largest centring error over codes 00, 01 and 10. The full sweep is in build/study/gyrator/corners_attempt3.md.

| Corner | Best I(M3) (µA) | Ratio to nominal | fc 00 (GHz) | fc 01 (GHz) | fc 10 (GHz) | Worst error | Z_A 00/01/10 (Ω) | Within ±4% |
|---|---|---|---|---|---|---|---|---|
| tt | 200 | 1.00 | 0.899 | 1.500 | 1.803 | 0.2 % | 679/1136/731 | yes |
| ss_hot | 360 | 1.80 | 0.891 | 1.503 | 1.820 | 1.1 % | 1286/20927/1356 | yes |
| ff_cold | 194 | 0.97 | 0.912 | 1.479 | 1.786 | 1.4 % | 377/464/476 | yes |
| ss_cold | 176 | 0.88 | 0.893 | 1.493 | 1.799 | 0.7 % | 1407/349144/1727 | yes |
| ff_cold_rchigh | 234 | 1.17 | 0.889 | 1.500 | 1.837 | 2.0 % | 393/554/625 | yes |

One I(M3) brings the three binding codes within ±4% at every corner, so R2 is met for the centre alone. At that current every code lies within 2% of its target, because the trim acts through gm3 on every code. ss_hot needs 1.80 of nominal, one 4.9% step from the end of the range, so the range has almost no margin there. In this sweep one 4.9% step of I(M3) moves fc by 0.9% to 2.2%, the most at the low end. Sixteen equal-ratio trim codes over the same range would give steps of about 10% in I(M3) and 2% to 4.5% in fc, so the quantisation error of up to 2.2% would add to the 2% left here. The decoding of the trim bits (case S3) must keep the sum within ±4%.

## Node C capacitance

Node C carries the selector's far end and the gate of M3.

| Part | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Selector at node C, codes 00 to 10 (fF) | 39.4 to 40.6 | 41.5 to 42.8 | 37.4 to 38.6 | extracted selector with the first-cut legs (commit 49b9064, the estimate bench) |
| Cgg of M3 (fF) | 19.99 | 19.82 | 20.36 | `.op` of run `tclsh study/gyrator/corners.tcl 3`, 2026-12-23, at 200 µA |
| of which Cgs of M3, to node A (fF) | 16.09 | 15.66 | 16.99 | same run |

Node C therefore holds about 60 fF at tt with the first-cut M3, a third of it from M3. The selector figure belongs to the first-cut legs, and Band selector gives node C for the refitted legs. The proposed legs are much shorter, so the off-leg bodies on node C shrink and the generator's estimate must be taken again with the new legs. Cgs of M3 is partly bootstrapped by node A, so it does not load node C as a grounded capacitor would.

## Targets not met

### |Z_A| window (R3)

At the trimmed point of each corner |Z_A| spans 377 Ω (ff_cold, code 00) to 349 kΩ (ss_cold, code 01). The best figure over the three attempts at the nominal I(M3) and tt is 741, 1065 and 722 Ω (attempt 1). No attempt holds the window at any corner other than tt.

The spread does not come from R_A, which moves by only ±14% over the corners. It comes from the gyrator's own parallel conductance at the centre, which the sizing search found to swing by 0.4 mS to 1.2 mS between codes at tt alone, against a window 0.56 mS wide (from 0.80 mS to 1.36 mS of total conductance). Trimming I(M3) from 0.88 to 1.80 of nominal then moves that conductance further, because the negative part grows with gm3 faster than gm3 itself. A larger C_B deepens the negative conductance and pulls the centres down (3 µm × 3 µm already needs legs 30% to 50% shorter in the coarse search), so C_B went to the smallest cap_mim_m3_1 and node B is set by the selector, M4 and I1 rather than by a drawn capacitor. This departs from the plan's intent for C_B (R5) and must be reviewed with it.

| Attempt | Sizes (M3, M4, I1, C_B) | Legs 00/01/10 (µm) | Smallest VDS − VDSAT | Worst trim error | Z_A at trimmed point | Least Re(Y_A) |
|---|---|---|---|---|---|---|
| 1 | 8 µm, 20 µm, 20/0.5 µm, 1 × 1 µm | 59.7/13.58/6.55 | -220 mV (I1, ss_cold) | 39.6 % (ss_hot) | 247 Ω to 1065 Ω | 0.556 mS |
| 2 | 30 µm, 40 µm, 100/0.5 µm, 1 × 1 µm | 22.06/3.45/1.08 | 74 mV (I1, ss_cold) | 3.2 % (ff_cold) | 476 Ω to 48962 Ω | -2.218 mS |
| 3 | 30 µm, 40 µm, 40/0.2 µm, 1 × 1 µm | 24.87/4.23/1.48 | 94 mV (I1, ss_cold) | 2.0 % (ff_cold_rchigh) | 377 Ω to 349144 Ω | -1.206 mS |

Each row is run `tclsh study/gyrator/corners.tcl N`, 2026-12-23. Attempt 1 is the best point of the tt sizing search for the window. It fails R4 at both ss corners, where I1 leaves saturation and the centres fall 40% short with no I(M3) that recovers them. Attempt 2 widens M3, M4 and I1 to close R4. Attempt 3 shortens I1 to add conductance at node B, which damps the gyrator and roughly halves the worst negative Re(Y_A) of attempt 2.

Neither fallback alone closes this target. The R4 level shift would allow the narrow M3 and long I1 of attempt 1, which gave the best window at tt, while keeping the headroom. The R2 MIM bank at node B would let the trim hold I(M3) near nominal, so that the gyrator's conductance does not follow the trim. Attempt 3 at a fixed 200 µA still spans 375 Ω to 7492 Ω over the corners, so the window needs both, or a gyrator whose loss is set by drawn parts, and that is a change for review.

### Re(Y_A) > 0 (R6)

The best figure is -0.215 mS at ss_hot and -1.206 mS at ss_cold (attempt 3, code 01, 378 µA, at 1.2 GHz to 1.4 GHz). Both occur at the top of the trim range, and the trimmed points of those corners (360 µA and 176 µA) show |Z_A| of 21 kΩ and 349 kΩ on code 01, so code 01 sits at the edge of oscillation after trim. Attempt 1 kept Re(Y_A) positive everywhere (0.556 mS least) only because it failed R4. The same fallbacks as for the window apply.

## What was not run

The S21 estimate from node voltages was not built, so every centre is the peak of |Z_A|, not of S21. Code 11 was not sized. The legs were fitted with the present switch sizes and with the bench's ideal 500 fF at node A, so they move when the switches are resized and when node A is drawn. Noise, the servo and the crossings other than ss_cold and ff_cold_rchigh were not run. No extracted netlist was used.
