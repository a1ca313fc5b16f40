# Reference

The reference biases every branch of the amplifier from one constant-gm core and sets the servo's reference current I3R from the 5-bit bias code on TRIM4 to TRIM0. The schematic is xschem/reference.sch, and xschem/bandamp.sch places it beside the amplifier. The figures on this page are schematic figures. The reference has not been laid out.

## Ports

| Port | Direction | Function |
|---|---|---|
| TRIM4 to TRIM0 | input | bias code, CMOS levels, TRIM4 is the top bit |
| ICG | output | 54 µA into the diode of the M1 mirror |
| IG2 | output | 23 µA into the M2 gate replica |
| IBS | output | 12 µA into the follower gate bias |
| I3R | output | servo reference, 11.5 µA at code 0 to 44.4 µA at code 31 at tt |
| IP1 | output | 40 µA out of the diode of the I1 mirror |
| ISF | output | 20 µA out of the diode of the follower source mirror |
| VDD, VSS | supply | 1.8 V nominal |

## Core

The core is a beta multiplier. MN1 (nfet_01v8 4/2 µm in eight 0.5 µm fingers) is a diode, MN2 is four times MN1 with its source on RS (res_high_po 0.35 × 8.2 µm), and the pfet pair MP1 and MP2 (40/1 µm nf 4) closes the loop. The core runs at about 10 µA a branch at tt. Every nfet that mirrors N1 is drawn in the same 0.5 µm fingers as MN1, because the stage-one trim legs in 0.5 µm fingers and the core in 4 µm fingers drifted 8 % apart at ss_hot in a first draft.

The fixed legs mirror N2 into ICG, IG2 and IBS (pfet_01v8 216, 92 and 48 µm, L = 1 µm) and N1 into IP1 and ISF (nfet_01v8 16 and 8 µm, L = 2 µm). At tt their currents are 54.9, 23.2, 12.1, 40.4 and 19.9 µA with the outputs held at the amplifier's pin voltages (refmc without mismatch, `signoff sim signoff/bandamp.toml refmc --corner tt --samples 0`, kept as tests/cases/refmc/nominal.txt).

## Start-up

MSU, a pfet_01v8 of 0.42/20 µm with its gate at VSS, pulls the sense node SU up. While the core is off, SU turns on MST (nfet_01v8 1/1 µm), which draws current out of N2 and so starts both pfets. Once the core runs, MSD (nfet_01v8 2/1 µm, gate on N1) holds SU within about 20 mV of VSS, and MST is off. The start-up path then draws the current of MSU alone, below 0.2 µA.

The startup testbench (benches/startup.sp, bench startup) ramps VDD from 0 V to the corner's supply over 100 µs at bias code 11 and compares every output with its live operating point at the same corner and code. The .op starts from a nodeset on N1 and N2, so that it finds the running state even without MST, and benches/startup.tcl fails a live current below half of its design value. Every output was inside 1 % of its live value before the end of the ramp, so settle_us is 0 at tt, ss_hot and ff_cold (`signoff sim signoff/bandamp.toml startup`, three corners, about 2 s each).

The pin loads of the testbench ramp with the supply. With the loads held at their full voltages from time zero, the pins sat above VDD early in the ramp, and the core started without MST at tt and ss_hot.

The fault startup_removed deletes MST. signoff judges a planted fault against binding rows only, and startup is a stretch row, so signoff cannot catch it, and the fault stays on signoff/pending with a tool reason. tests/startup_fault.test runs the same testbench on the patched copy at tt instead. There the outputs never leave zero, and settle_us reads 100, the whole window after the ramp, against the 10 µs row.

## Bias trim

The trim sets I3R in two mirror stages. The first stage mirrors N1 into the diode MD2 through a base leg of 15 fingers and three segment legs of 6, 9 and 13 fingers (nfet_01v8 0.5/2 µm a finger). TRIM4 and TRIM3 switch the segment legs as a thermometer, so the first stage carries 15, 21, 30 or 43 fingers. The second stage mirrors MD2 (31 fingers of pfet_01v8 1/1 µm) into I3R through a base leg of 19 fingers and binary legs of 1, 2 and 4 fingers that TRIM2 to TRIM0 switch. The ratio of a code is therefore

ratio = 0.66 · (fingers of the first stage / 15) · (1 + (TRIM2..0) / 19)

which trim::ratio in trim/search.tcl computes. It runs from 0.660 at code 0 to 2.589 at code 31 of the nominal 17.7 µA. Each least bit is 5.26 % of the current at the bottom of a segment, and no step between codes is larger. At tt the drawn I3R sits 1.4 % below the table at code 0 (11.52 µA) and 3.2 % below it at code 31 (44.36 µA), from the same refmc run without mismatch.

The segment switches are nfets at the drain side of their legs, where their drop does not move the leg current. The second-stage switches are pfets at the VDD side, because at the drain side (near 0.8 V) a pfet with its gate at VSS does not turn on. Each second-stage switch is sized in proportion to its leg, and MD2 has an always-on switch of the same density, so the drops cancel.

The decoder is static CMOS: one inverter for each of TRIM2 to TRIM0, a NOR with an inverter for TRIM4 or TRIM3, and a NAND with an inverter for TRIM4 and TRIM3. It draws no static current.

The trim steps and the reach over the corners are in doc/trim.md. S3 asks for no fc step above 2 % at any corner. The largest step is 2.24 % at ff_cold and 2.30 % at ff_cold_rchigh, both between codes 0 and 1, so S3 is not met at the ff corners.

## Supply

The whole bandamp draws the following at gain code 3 and band code 00 (`tclsh study/amplifier/supply.tcl CORNER CODE 3` at codes 0 and 31, which gave equal totals to 1 µA). The reference itself draws 40 to 75 µA of it.

| Corner | Supply (mA) |
|---|---|
| tt | 2.643 |
| ss_hot | 2.717 |
| ff_cold | 2.375 |
| ss_cold | 1.745 |
| ff_hot_lowv | 3.098 |
| ss_hot_rclow | 4.389 |
| ff_cold_rchigh | 1.567 |
| sf_hot | 2.699 |
| fs_cold | 2.325 |

The limit of 3.5 mA (D3) is not met at ss_hot_rclow. Every branch follows the constant-gm core, and the core current rises by 58 % there against tt, while it stays within +4 % and -7 % at the three signed-off corners. The common-gate and follower branches, 2.1 mA of the total, must be fed from a bias that moves less over the crossings. A first attempt with a VGS/R core (an nfet's VGS across res_high_po) moved -16 % at ss_hot and +23 % at ff_cold and did not reach its operating point at ss_cold at 1.62 V with nfet_01v8 or nfet_01v8_lvt stacks, so it was not drawn.

## Monte Carlo

The refmc testbench (benches/refmc.sp, bench refmc) runs .op at all 32 codes for each of 40 fixed-seed mismatch samples at tt. benches/refmc.tcl prints iref_ua, I3R at bias code 10 (the code that the trim routine picks at tt), and in_range. in_range is 1 when the codes nearest, in this sample, to the I3R that ss_hot and ff_cold need (the nominal tt current of their chosen codes 30 and 2, 42.44 µA and 12.72 µA) both lie inside 1 to 30.

With a first table (tt code 11, 38 µA and 12 µA) the 40 samples gave I3R at code 11 of 18.78 µA mean with a sigma of 7.2 %, and in_range 0.55 against the 0.95 row (`signoff sim signoff/bandamp.toml refmc --corner tt --samples 40`). The fixed legs vary by 6.1 % to 7.4 %, so most of the spread comes from the core. The core's MN1 and MN2 run with about 75 mV across RS, so a few millivolts of threshold mismatch move the current by several percent. A larger voltage across RS (longer MN1 and MN2 at a higher overdrive) is the next step. With the committed table (tt code 10, 42.44 µA and 12.72 µA), in_range was 0.45 over the 40 samples in CI's `signoff run` of commit 2e87f8e, so the trim_in_range row is missed. The slow corners use code 30, one code below the top, and a sigma of 7 % is about one and a half codes.
