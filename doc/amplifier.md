# Amplifier

The amplifier is a common-gate input stage loaded by a gyrator active inductor at node A, with a flipped voltage follower driving RFOUT. A 2-bit band code picks one Rf leg of the band selector between node B and node C. A slow servo sets the gyrator follower current I(M3) from a trimmed reference current, and a 2-bit loss-trim code picks the R_A leg that sets |Z_A| at the centre. The schematics are xschem/amplifier.sch, xschem/losstrim.sch and xschem/bandamp.sch. The bandamp cell holds the amplifier and the reference (doc/reference.md), which drives the amplifier's six bias pins.

The figures on this page are schematic figures without wiring and without the transistors' junctions, because the schematic netlist that the testbenches run is written in the LVS format, which gives no drain or source areas. With the selector's extracted layout in place of its schematic, the band codes no longer separate the centres and no bias code in range trims bands 00, 01 and 10, so those rows fail there. The amplifier and the reference have not been laid out, so every row of the specification stays on the pending list.

## Ports

These are the pins of the amplifier cell. In the bandamp cell the six bias pins are inner nets driven by the reference, and the bandamp's own ports add TRIM4 to TRIM0.

| Port | Direction | Function |
|---|---|---|
| RFIN | input | 50 Ω input at the source of M2, AC coupled outside |
| RFOUT | output | 50 Ω output through the 8 Ω series resistor, AC coupled outside |
| BAND1, BAND0 | input | band code |
| GAIN1, GAIN0 | input | loss-trim code, leg 0 (about 450 Ω) for 00 to leg 3 (about 1500 Ω) for 11 |
| ICG | input | 54 µA into the diode of the M1 mirror (M1 at 24 times) |
| IG2 | input | 23 µA into the M2 gate replica |
| IBS | input | 12 µA into the M6 gate bias |
| I3R | input | servo reference, 17.7 µA times the bias-code ratio, so that I(M3) is about ten times I3R |
| IP1 | output | 40 µA out of the diode of the I1 mirror (I1 at eight times) |
| ISF | output | 20 µA out of the diode of the follower source mirror (Ms at 36 times) |
| VDD, VSS | supply | 1.8 V nominal |

The testbenches drive TRIM4 to TRIM0 with the bias code, and the reference scales I3R by the decoded table of trim::ratio in trim/search.tcl (0.653 to 2.674, doc/reference.md).

## Circuit

| Part | Devices | Size |
|---|---|---|
| M1, current sink at RFIN | nfet_01v8 mirror | 80/0.5 µm nf 8 from 3.33/0.5 µm, 2 pF MIM on the gate |
| M2, common-gate device | nfet_01v8 | 300/0.3 µm nf 25 |
| M2 gate bias | nfet_01v8 replica 6/0.3 µm on res_high_po 0.35 × 11.5 µm | 2 pF MIM on the gate |
| Mp, feed of node A | pfet_01v8_lvt | 240/3 µm nf 24, gate on the servo output with 0.8 pF to VDD |
| M3, gyrator follower | nfet_01v8_lvt, body on node A | 30/0.15 µm nf 10 |
| M4, gyrator common source | nfet_01v8_lvt | 60/0.15 µm nf 6 |
| I1 (M5) | pfet_01v8 mirror | 40/0.2 µm nf 8 from 5/0.2 µm, 1 pF on the gate |
| C_B | cap_mim_m3_1 | 1 × 1 µm |
| Rf | band selector | legs 28.03, 7.25, 4.06 and 1.41 µm of res_high_po 0.35 with pfet switches of 4, 14, 22 and 46 fingers at node B |
| servo replica | nfet_01v8_lvt, body on its source | 6/0.15 µm nf 2 (two fingers of M3), gate on node B through 50 µm of res_high_po 0.35, sunk by 8/1 µm nf 2 from 4/1 µm at I3R |
| servo amplifier | symmetrical OTA | pfet_01v8_lvt pair 32/2 µm, nfet mirrors 16/2 µm, pfet mirror 32/2 µm, tail 1/0.2 µm on the I1 gate line |
| loss trim | losstrim cell | C_RA 45 × 45 µm MIM (4.1 pF) with its top plate on node A, four res_high_po 1.41 legs of 0.75, 1.83, 4.00 and 5.30 µm, nfet switches 20/0.15 µm nf 4 at VSS, decoder and inverters |
| flipped voltage follower | M6, M7, Ms | M6 nfet_01v8 30/0.15 µm nf 10, M7 36/0.15 µm nf 18, Ms pfet_01v8 72/0.3 µm nf 36 |
| follower input | coupling cap and gate bias | 22 × 22 µm MIM, res_high_po 0.35 × 20 µm to a 36 µm res_high_po and diode stack |
| follower source decoupling | cap_mim_m3_1 | 15 × 15 µm from ISF to VDD |
| R_out | res_generic_po | 10/1.66 µm (about 8 Ω) |

The servo compares the source of a two-finger replica of M3, which carries I3R times two at its own source node AR with its gate on node B, against node A. When I(M3) is low, VGS3 is below the replica's, node A sits above AR, and the servo raises the gate of Mp so that less of M1's current is fed into node A and more flows through M3. The replica's drain is at VDD like M3's, because a diode-connected replica with a drain at VGS tracked M3 by a different ratio at each corner (DIBL at L = 0.15 µm). The OTA is a symmetrical one, because over the corners and bias codes the gate of Mp must swing above the tail node of a five-transistor stage, where that stage's output device leaves saturation (seen at ff_cold and the highest bias code with the first five-transistor servo). Mp and the servo pair are low-threshold pfets for the same headroom.

The primitive library does not draw pfet_01v8_lvt yet (mosrow knows nfet_01v8, nfet_01v8_lvt and pfet_01v8), so the layout of Mp and of the servo pair needs that device added first.

## Testbenches

The rf testbench (benches/rf/run.tcl, bench rf) runs at each corner on the bandamp netlist that signoff hands it. It first runs the trim search of trim/search.tcl, then measures at the chosen codes.

| Step | Analysis | Figures |
|---|---|---|
| trim search | one ngspice run per pair of codes: .ac from the port and .ac from a 1 A probe at node A for bands 00, 01 and 10 | trim_code, gain_code, trim_runs, trim_out_of_range |
| gain-code safety | kick transient at every band code for each gain code | kick_gainN |
| S-parameters | .sp from 0.1 GHz to 10 GHz at 1000 points a decade for every band | fc_XX, s21_XX, s11_XX, s22_XX, gamma_peak, gamma_gainN, unsafe_gainN |
| node voltages | .op, .ac with 50 Ω source and load, the node A probe, .noise at the centre | idd_max, idd_spread, s21gap_XX, zA_XX, nf_XX, follower_XX |
| kick | 100 µA for 1 ns into node A, ports terminated and open, every band | kick_ratio |
| compression | sine at the centre of band 01, -54 dBm to -15 dBm in 3 dB steps | ip1db_01 |

The centre of a band is the largest |S21| from .sp between 0.5 GHz and 3.5 GHz, refined by a parabola in log frequency. S21 from node voltages is 2 V(p2) / V(src). The noise figure counts every device's output noise over that of the 50 Ω source at 290 K, and the testbench prints each device's share of F - 1. The kick ratio is the peak-to-peak of V(A) from 30 ns to 40 ns after the end of the kick over that from 0 ns to 10 ns. A gain code is unsafe at a corner when its kick ratio reaches 0.1 or its largest reflection reaches 0 dB, and the trim search never picks an unsafe code.

Every deck of the rf and bias testbenches sets `.options pivrel=1e-2`. With ngspice's default pivot threshold, .sp and .ac of the .sp port circuit gave S21 of band 10 at tt 0.28 dB below .ac with source and load, .sp with KLU, and .sp with this threshold, which all agree to 0.001 dB. KLU cannot run .noise in ngspice-45.

The bias testbench (benches/bias.tcl, bench bias) runs .op at bias codes 0 and 31 and every gain code and prints the least VDS - VDSAT over the analog transistors of the amplifier and the reference (the switches and logic are left out, and the reference's trim legs count at code 31 only, where they are on), I(M3) at bias code 11, and the servo's response to a step of the bias code from 16 to 18 (I3R up by 2/19). Its 40 mismatch samples at tt give the spread of I(M3), with the reference's mismatch now included.

In CI's `signoff run` of commit 02e3487 on 8 cores, the spec group, which runs the rf testbench at the three corners in parallel and the bias testbench with its 40 samples, took 154 s, and the faults group, mostly the cg_half_width rerun of the rf testbench, took 284 s.

## Results per corner

From `signoff sim signoff/bandamp.toml rf` on the bandamp schematic with the reference, on the commit that adds the reference's final sizes. The window for |Z_A| is 375 Ω to 1.5 kΩ.

| Corner | Bias code | Gain code | Band | fc (GHz) | Error | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | \|Z_A\| (Ω) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 3 | 00 | 0.915 | +1.7 % | 13.85 | -15.47 | -6.99 | 8.93 | 417 |
| tt | 11 | 3 | 01 | 1.496 | -0.3 % | 16.32 | -12.10 | -6.20 | 9.19 | 562 |
| tt | 11 | 3 | 10 | 1.788 | -0.7 % | 16.01 | -12.09 | -5.97 | 9.37 | 548 |
| tt | 11 | 3 | 11 | 2.382 | -0.8 % | 13.57 | -12.91 | -5.98 | 9.71 | 425 |
| ss_hot | 29 | 3 | 00 | 0.883 | -1.9 % | 11.92 | -15.29 | -8.25 | 11.48 | 368 |
| ss_hot | 29 | 3 | 01 | 1.488 | -0.8 % | 13.99 | -12.77 | -7.18 | 11.79 | 478 |
| ss_hot | 29 | 3 | 10 | 1.834 | +1.9 % | 13.64 | -12.52 | -6.79 | 11.95 | 467 |
| ss_hot | 29 | 3 | 11 | 2.512 | +4.6 % | 12.62 | -11.73 | -6.19 | 12.26 | 433 |
| ff_cold | 2 | 3 | 00 | 0.896 | -0.5 % | 13.38 | -18.12 | -6.29 | 7.52 | 365 |
| ff_cold | 2 | 3 | 01 | 1.512 | +0.8 % | 14.85 | -15.17 | -5.98 | 7.60 | 438 |
| ff_cold | 2 | 3 | 10 | 1.802 | +0.1 % | 15.03 | -14.44 | -5.81 | 7.72 | 450 |
| ff_cold | 2 | 3 | 11 | 2.351 | -2.0 % | 13.16 | -14.63 | -5.80 | 8.02 | 369 |

Every binding row holds on the schematic at the three corners. fc is within ±5 % (worst -1.9 % at ss_hot on band 00), S21 is 11.92 dB or more, S11 is -12.09 dB or less and NF is 11.95 dB or less. The supply is 2.460 mA to 2.761 mA. The margin of NF at ss_hot on band 10 is 0.05 dB. Two changes recovered it: the follower source got its decoupling capacitor, because the reference's ISF leg had added 0.055 to F - 1 through the follower's current source, and ICG was raised by 7 %. S21 from node voltages agrees with .sp within 0.017 dB (s21gap_XX). S22 misses its stretch limit of -6 dB on bands 01, 10 and 11 at ff_cold (-5.80 dB to -5.98 dB) and on bands 10 and 11 at tt (-5.97 dB and -5.98 dB). It held at -6.25 dB or less with bench currents and without the decoupling capacitor (rf run on commit 01d8907), and the two changes were not run apart. NF of code 11 is 12.26 dB at ss_hot, above 12 dB. The kick ratio is at most 1.1e-3 at every gain code, and gamma_peak at most -5.51 dB.

With the reference, every corner trims inside the range: tt at bias code 11, ss_hot at 29 and ff_cold at 2 (doc/trim.md). With the bench currents of the first runs, ss_hot had needed code 31 and ff_cold code 0 of a 0.7 to 2.2 table. The constant-gm core runs 2 % high at ss_hot and 6 % low at ff_cold against tt, which moves the span that the trim must cover, and the decoded table was widened to 0.653 to 2.674.

The trim always chooses gain code 3 (the 1500 Ω leg), because the gyrator's own conductance at the centre keeps |Z_A| between 360 Ω and 582 Ω with that leg, the lower half of the window. At ff_cold, bands 00 and 11 sit at 360 Ω and 369 Ω, below the 375 Ω floor, yet S21 is 13.1 dB there. Band 01 has the highest |Z_A| at every corner (582 Ω at tt against 429 Ω and 567 Ω), so it is the first band to lose S11 (E3), and S11 of band 01 is the worst binding S11 at tt and ss_hot. No equalising shunt is needed at these margins.

## Output stage

The follower's gain from node A to the 50 Ω load (follower_XX, V(p2) / V(A) at the centre) comes from the same rf run on commit 01d8907.

| Corner | 00 (dB) | 01 (dB) | 10 (dB) | 11 (dB) |
|---|---|---|---|---|
| tt | -4.99 | -5.10 | -5.18 | -5.36 |
| ss_hot | -5.55 | -5.70 | -5.82 | -6.10 |
| ff_cold | -4.59 | -4.67 | -4.72 | -4.84 |

The follower runs at 0.70 mA, below the 0.85 mA of the plan, so it loses 0.2 dB to 0.5 dB more than the 4.3 dB to 5.5 dB of the output-stage probe at the low bands.

## Supply current

From `tclsh study/amplifier/supply.tcl CORNER CODE 3` at the chosen codes, band 00, on commit b49436d, with the six bias pins fed by bench currents before the reference was drawn. The reference pins are those six currents. The supply of the whole bandamp with its reference, at the corners and the crossings, is in doc/reference.md.

| Branch | tt (mA) | ss_hot (mA) | ff_cold (mA) |
|---|---|---|---|
| M1, common-gate branch (fed by Mp and M3) | 1.283 | 1.286 | 1.287 |
| of which Mp | 1.104 | 0.887 | 1.169 |
| of which M3 | 0.179 | 0.399 | 0.118 |
| I1 | 0.272 | 0.252 | 0.292 |
| Ms, follower | 0.698 | 0.695 | 0.697 |
| M3 replica | 0.035 | 0.077 | 0.024 |
| servo amplifier | 0.014 | 0.012 | 0.015 |
| reference pins | 0.167 | 0.188 | 0.161 |
| total from VDD | 2.474 | 2.514 | 2.482 |

The typical total of 2.474 mA is 24 µA above the 2.45 mA that D3 allows when every branch follows the constant-gm core. The common-gate branch was kept at 1.28 mA rather than 1.15 mA, because at 1.19 mA (ICG of 50 µA, a run of the rf testbench on the same amplifier that was not committed) the noise figure at ss_hot rose to 12.06 dB on band 10 and S11 at tt to -11.04 dB. The reference must therefore feed the common-gate and follower branches from a bias that moves less than the core over the crossings, which is the other way D3 allows. The supply does not change with the band code (idd_spread of at most 0.0004%), because the band code only switches the selector and its static decoder.

## Headroom

Least VDS - VDSAT in mV over bias codes 0 and 31 and every gain code, from `signoff sim signoff/bandamp.toml bias` on commit b49436d (headroom_mv, printed as the least entry).

| Device | tt | ss_hot | ff_cold |
|---|---|---|---|
| M1 | 65 | 61 | 71 |
| I1 (M5) | 367 | 90 | 688 |
| M2 | 202 | 166 | 227 |
| servo tail | 416 | 215 | 622 |
| M6 | 331 | 230 | 432 |
| M7 | 279 | 328 | 240 |
| Mp | 639 | 383 | 925 |
| M3 | 1102 | 873 | 1346 |
| M4 | 1079 | 1126 | 997 |

Every transistor keeps more than 50 mV. M1 is the closest, because the RFIN level of about 0.3 V that leaves M2 its gm·ro is also M1's VDS. I1 falls to 90 mV at ss_hot at bias code 31, where node B rises with VGS3. ss_cold, which D4 names as the worst case for I1, is a crossing and was not run.

## Stability

No gain code is unsafe at any corner. The kick ratio at the chosen bias code, worst over the four bands with the ports terminated, is at most 1.06e-3 (ff_cold, gain code 0), and the largest reflection from 0.1 GHz to 10 GHz is -5.59 dB or less at every gain code (kick_gainN and gamma_gainN in the rf run on commit 01d8907). With the ports terminated and open, the kick ratio at the chosen codes is at most 9.8e-4 (kick_ratio).

The least Re(Y_A) from 0.1 GHz to 10 GHz over bands 00, 01 and 10 stays positive over all 32 bias codes at every gain code and corner, from `tclsh study/amplifier/stability.tcl CORNER` on commit 01d8907.

| Corner | Gain code 0 | Gain code 1 | Gain code 2 | Gain code 3 |
|---|---|---|---|---|
| tt | codes 0 to 31, least 2.330 mS | 0 to 31, 1.657 mS | 0 to 31, 1.117 mS | 0 to 31, 0.961 mS |
| ss_hot | 0 to 31, 1.672 mS | 0 to 31, 1.091 mS | 0 to 31, 0.627 mS | 0 to 31, 0.493 mS |
| ff_cold | 0 to 31, 3.868 mS | 0 to 31, 3.066 mS | 0 to 31, 2.421 mS | 0 to 31, 2.234 mS |

The least value lies at bias code 31 at tt and ss_hot and at code 0 at ff_cold. The servo settles a 10% step of I3R to 1% in 0.35 µs to 0.50 µs with no overshoot at the three corners (servo_settle_us and servo_overshoot_pct from `signoff sim signoff/bandamp.toml bias` on commit b49436d).

## Noise

NF at the centre and each part's share of F - 1 on band 10, from the rf run on commit 01d8907. A share is the part's output noise power over the source's.

| Corner | NF 00 / 01 / 10 (dB) | M2 | M3 | M4 | I1 with its reference | M1 with its reference | Mp | selector legs and switches | R_A legs and switches | follower and its bias |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.99 / 9.25 / 9.43 | 2.19 | 1.23 | 0.90 | 0.24 | 0.89 | 0.80 | 1.12 | 0.14 | 0.25 |
| ss_hot | 11.45 / 11.77 / 11.93 | 2.99 | 2.77 | 1.98 | 0.57 | 0.97 | 0.89 | 3.76 | 0.16 | 0.48 |
| ff_cold | 7.53 / 7.62 / 7.75 | 1.46 | 0.74 | 0.38 | 0.09 | 0.80 | 0.65 | 0.49 | 0.11 | 0.23 |

At ss_hot the selector's legs (the on leg and, through their switches' capacitance, the off legs) and M2 and M3 carry most of the noise. The mirror gates of M1, M2 and I1 are decoupled with 2 pF, 2 pF and 1 pF, so their references add less than 0.1 each.

The drawn bias devices Mp and M1, and M2, set the attempts below, run with `tclsh study/amplifier/noise.tcl N ss_hot` on commit 01d8907. Each attempt sets all three and trims again without the kick.

| Attempt | Mp | M1 | M2 | NF 00 / 01 / 10 at ss_hot (dB) | S11 worst (dB) |
|---|---|---|---|---|---|
| 1 | pfet_01v8 240/0.5 | 240/0.3 | 240/0.3 | 12.43 / 12.65 / 12.77 | -11.44 |
| 2 | pfet_01v8_lvt 240/1.5 | 120/0.5 | 240/0.3 | 11.73 / 11.98 / 12.11 | -11.69 |
| 3 | pfet_01v8_lvt 240/2 | 120/0.5 | 240/0.3 | 11.71 / 11.97 / 12.10 | -11.69 |
| 4 | pfet_01v8_lvt 240/3 | 80/0.5 | 240/0.3 | 11.60 / 11.88 / 12.02 | -12.23 |
| 5 | pfet_01v8_lvt 240/3 | 80/0.5 | 240/0.4 | 12.24 / 12.54 / 12.69 | -10.52 |
| 6 | pfet_01v8_lvt 240/3 | 80/0.5 | 300/0.3 | 11.45 / 11.77 / 11.93 | -11.70 |

Attempt 6 is the design. In attempt 1 the gate of the standard-threshold Mp reaches the servo amplifier's lower limit at the low bias codes, so its figures do not belong to a regulating servo. A longer M2 (attempt 5) raised the noise and lost S11. The margin at ss_hot is 0.07 dB on band 10, before any wiring at node A.

## Node A capacitance

The plan budgets 300 fF at node A, wiring included. The schematic's own devices already hold about 124 fF without their junctions (M2 78 fF, M4 39 fF, Mp 6 fF, from the operating point), and the generators' estimates of the terminals on node A add 372 fF, for 495 fF in all at tt, from `tclsh study/amplifier/node_a.tcl tt 10 3` on commit b49436d.

| Terminal on node A | Generator estimate (fF) |
|---|---|
| M2 drain (mosrow, 25 fingers of 12 µm) | 57.7 |
| M4 gate | 3.0 |
| M3 source | 8.3 |
| M3 body, its isolated p-well | 12.0 |
| Mp drain (estimated as pfet_01v8, see Circuit) | 56.6 |
| C_RA top plate (four 22.5 µm units) | 188.7 |
| coupling capacitor top plate | 45.1 |
| total | 371.5 |

The budget is not met. The largest single term is the plate of the 4 pF C_RA, which D1 sized for the 450 Ω leg. The slope of Im(Y_A) at the centre gives 433 fF to 631 fF over the corners (the same run), which counts the gyrator's own reactance too and is not a budget figure. The schematic figures above hold none of this wiring, so the extracted block will resonate lower, the legs will be refitted, and the noise figure at ss_hot, which grows with C_A (E2), will rise. Shrinking C_RA to what the legs that the trim actually picks need, and narrowing M2 and Mp where noise allows, are the levers for the layout.

## Servo current spread

The 40 mismatch samples at tt give a sigma over mean of I(M3) of 12.8% (i3_spread, stretch limit 5%), from the bias run on commit b49436d. The other attempts were measured on copies of commit 01d8907 with the sizes changed and not committed, each with `signoff sim signoff/bandamp.toml bias --corner tt`.

| Attempt | Change from the design | I(M3) sigma over mean |
|---|---|---|
| 1 | servo pair 8/1 µm, mirrors 4/1 µm and 8/1 µm (the first cut) | 20.4 % |
| 2 | as 1, with the replica at 12/0.15 µm nf 4 and twice its current | 18.9 % |
| 3 | servo amplifier at four times the area of 1 (the design) | 12.8 % |
| 4 | as 3, with the replica's sink mirror at four times the area | 12.4 % |
| 5 | as 3, with the replica at 12/0.15 µm nf 4 and twice its current | 10.6 % |

The remaining spread comes mostly from the L = 0.15 µm replica against M3, which must keep M3's length to track it. The trim absorbs the spread part by part, so it is charged to the trim range. The reference Monte Carlo run (refmc) varies the reference's devices alone and does not count it (Reference, Monte Carlo). The row stays unmet.

With the reference in the bandamp, its own mismatch adds to this, although its I3R varies by only 2.0 % (doc/reference.md). The bias run (`signoff sim signoff/bandamp.toml bias` on the commit that adds the reference's final sizes) gave I(M3) at bias code 11 of 182.7 µA at tt, 197.3 µA at ss_hot and 164.5 µA at ff_cold, and a sigma over mean of 12.5 % over the 40 samples at tt. The least headroom is 62.7 mV (ff_cold) and the servo settles in 0.35 µs to 0.48 µs with no overshoot.

## Planted fault

cg_half_width halves M2 to 150/0.3 µm nf 13 in the schematic (tests/faults/cg_half_width.patch). On the schematic at the three corners, S11 then stays at -11.93 dB or less on every binding band (worst band 10 at ss_hot), so the fault is not caught by S11, which is the R9 case. Its [[fault]] names s11_10 and stays listed in signoff/pending. The halved device does move other rows: at ff_cold the trim cannot bring bands 00 and 01 down to their targets (0.980 GHz and 1.657 GHz at bias code 0), and NF on band 10 at ss_hot reaches 12.09 dB. These are not named as the fault's row, because the first depends on the trim range that the reference will set again and the second on 0.16 dB of noise margin. The figures come from `signoff sim signoff/bandamp.toml rf` on a copy of commit 01d8907 with the patch applied.

## What fails or was not run

The crossings fail. At ss_hot_rclow the trim runs below its range and the supply exceeds 3.5 mA, and at the hot fast crossings S11 is above -10 dB and S21 of band 00 below 10 dB. The servo's open-loop gain was not run, and the servo was checked by its step response only.
