# Reference

The reference biases every branch of the amplifier from one constant-gm core. It also sets the servo's reference current I3R from the 5-bit bias code on TRIM4 to TRIM0. The schematic is xschem/reference.sch, and xschem/bandamp.sch places it beside the amplifier. The figures on this page are schematic figures. The reference has not been laid out.

## Ports

| Port | Direction | Function |
|---|---|---|
| TRIM4 to TRIM0 | input | bias code, CMOS levels, TRIM4 is the top bit |
| ICG | output | 58 µA into the diode of the M1 mirror |
| IG2 | output | 24 µA into the M2 gate replica |
| IBS | output | 12 µA into the follower gate bias |
| I3R | output | servo reference, 11.6 µA at code 0 to 46.8 µA at code 31 at tt |
| IP1 | output | 40 µA out of the diode of the I1 mirror |
| ISF | output | 20 µA out of the diode of the follower source mirror |
| VDD, VSS | supply | 1.8 V nominal |

## Core

The core is a beta multiplier with a ratio of eight.

| Part | Device | Size |
|---|---|---|
| MN1, diode | nfet_01v8 | 4/4 µm in eight fingers of 0.5 µm |
| MN2 | nfet_01v8 | 32/4 µm in 64 fingers of 0.5 µm, source on RS |
| RS | res_high_po 0.35 | four legs of 16.6 µm, two in series twice in parallel |
| MP1, MP2 | pfet_01v8 | 160/4 µm nf 16 |

The core runs at about 10 µA a branch with about 180 mV across RS. Every nfet that mirrors N1 is drawn in the same 0.5 µm fingers and at L = 4 µm, like MN1, because trim legs in 0.5 µm fingers against a core in 4 µm fingers drifted 8 % apart at ss_hot in a one-off .op sweep of a first draft. The pfet pair is long and wide because its mismatch set most of the spread of I3R (see Monte Carlo). RS is four legs rather than one so that its area is four times larger at the same value and the same resistor corner. A single res_high_po 1.41 leg of 75 µm gave less spread but moved I3R by -3 % at ss_hot against tt (a one-off .op sweep of the reference, not kept), and the rf run with it trimmed out of range at both ends (ss_hot at code 31, ff_cold at code 0, a `signoff sim signoff/bandamp.toml rf` run that was not committed).

The fixed pfet legs mirror a diode of their own, MPD (pfet_01v8 40/1 µm nf 4), which a copy of MN1 (MNP) feeds. The legs are therefore short and small against the long core pair. ICG, IG2 and IBS come from pfet_01v8 legs of 236, 97 and 48 µm at L = 1 µm. IP1 and ISF come from nfet_01v8 legs of 33 and 16 fingers at L = 4 µm. ICG is set about 7 % above the 54 µA of the first design, because nf_10 at ss_hot was at 12.00 dB to 12.07 dB with the lower current. IG2 is 5 % above its first value, which lifts RFIN and gives M1 back the headroom that the larger current took (M1 fell to 49.9 mV at tt without it, in a `signoff sim signoff/bandamp.toml bias` run of those sizes that was not committed). The live currents of the startup bench at bias code 11 (`signoff sim signoff/bandamp.toml startup`) are:

| Output | tt (µA) | ss_hot (µA) | ff_cold (µA) |
|---|---|---|---|
| ICG | 58.05 | 59.30 | 54.73 |
| IG2 | 23.73 | 24.21 | 22.40 |
| IBS | 11.82 | 11.96 | 11.24 |
| I3R | 18.26 | 18.60 | 17.24 |
| IP1 | 40.75 | 42.13 | 37.95 |
| ISF | 19.61 | 20.25 | 18.29 |

## Start-up

MSU, a pfet_01v8 of 0.42/20 µm with its gate at VSS, pulls the sense node SU up. While the core is off, SU turns on MST (nfet_01v8 1/1 µm), which draws current out of N2 and so starts both pfets. Once the core runs, MSD (nfet_01v8 2/1 µm, gate on N1) holds SU near VSS and turns MST off. The start-up path then draws only the current of MSU, below 0.2 µA.

The startup testbench (benches/startup.sp, bench startup) ramps VDD from 0 V to the corner's supply over 100 µs at bias code 11. It compares every output with its live operating point at the same corner and code. The .op starts from a nodeset on N1 and N2, so it finds the running state even without MST, and benches/startup.tcl fails a live current below half of its design value. Every output was inside 1 % of its live value before the end of the ramp, so settle_us is 0 at tt, ss_hot and ff_cold.

The pin loads of the testbench ramp with the supply. With the loads held at their full voltages from time zero, the pins sat above VDD early in the ramp, and a first draft of the core started without MST at tt and ss_hot (startup bench runs with fixed loads on the patched copy, not committed).

The fault startup_removed deletes MST. signoff judges a planted fault only against binding rows, and startup is a stretch row, so signoff cannot catch this fault. It stays on signoff/pending with a tool reason. tests/startup_fault.test runs the same testbench on the patched copy at tt instead. There the outputs never leave zero, and settle_us reads 100, the whole window after the ramp, against the 10 µs row.

## Bias trim

The trim sets I3R in two mirror stages.

1. **First stage.** It mirrors N1 into the diode MD2 through a base leg of 12 fingers and three segment legs of 7, 11 and 17 fingers (nfet_01v8 0.5/4 µm a finger). TRIM4 and TRIM3 switch the segment legs as a thermometer, so the stage carries 12, 19, 30 or 47 fingers.
2. **Second stage.** It mirrors MD2 (28 fingers of pfet_01v8 2/2 µm) into I3R. Its base leg has 22, 19, 17 or 16 fingers in segments 0 to 3: 16 fixed fingers, plus legs of 1, 2 and 3 fingers that the segment bits switch off one by one. TRIM2 to TRIM0 add binary legs of 1, 2 and 4 fingers.

The ratio of a code with segment s and low bits n is

ratio = 0.653 · F(s) · (B(s) + n) / (12 · 22)

with F = 12, 19, 30, 47 and B = 22, 19, 17, 16. trim::ratio in trim/search.tcl computes it. The ratio runs from 0.653 at code 0 to 2.674 at code 31 of the nominal 17.7 µA.

The least bit is 1/22 of the current at the bottom of segment 0 and 1/16 at the bottom of segment 3. The steps are finest at the low codes, where fc moves most with I(M3): at ff_cold and ff_cold_rchigh, fc rises by 0.39 to 0.41 of the relative current step at the lowest codes and by 0.24 to 0.27 at the highest (trim reach, doc/trim.md). A segment starts at the product of its stage-one ratio (19/12, 30/19, 47/30) and the change in base fingers, which keeps the step across a segment boundary between 3.2 % and 4.4 %.

The drawn I3R at tt lies within 1.2 % of the table at every code. It is 11.57 µA at code 0 and 46.79 µA at code 31 (refmc without mismatch, `signoff sim signoff/bandamp.toml refmc --corner tt --samples 0`).

The segment switches are nfets (4/0.15 µm) at the drain side of their legs, where their drop does not move the leg current. With 1 µm switches the top segment leg kept only 36 mV of VDS - VDSAT at ss_hot and code 31 (the same uncommitted bias run). The second-stage switches are pfets at the VDD side, because at the drain side (near 0.8 V) a pfet with its gate at VSS does not turn on. Every second-stage switch is sized at 0.21 µm per µm of its leg, and MD2 has an always-on switch of the same density, so the drops cancel. The single-finger legs need 2 µm fingers for that: with 1 µm fingers the least bit's switch was twice as dense as the others, and in the refmc run of commit 2e87f8e without mismatch the step from code 0 to code 1 was 5.6 % against 5.26 % in the table.

The decoder is static CMOS and draws no static current. It has an inverter for each of TRIM2 to TRIM0, a NOR with an inverter for TRIM4 or TRIM3, and a NAND with an inverter for TRIM4 and TRIM3.

The steps and the reach over five corners are in doc/trim.md. The largest fc step of bands 00, 01 and 10 is 2.00 % at ff_cold_rchigh and at most 1.85 % elsewhere, so S3 holds. With the first table, whose least bit was 1/19 in every segment, steps reached 2.24 % and 2.30 % at the ff corners.

## Supply

The whole bandamp draws the following at gain code 3 and band code 00 (`tclsh study/amplifier/supply.tcl CORNER CODE 3`). By hand from the finger counts, the reference itself draws about 45 µA at code 0 and 90 µA at code 31. The rest of the rise with the code is I3R and the servo replica's current, twice I3R.

| Corner | Bias code 0 (mA) | Bias code 31 (mA) |
|---|---|---|
| tt | 2.594 | 2.731 |
| ss_hot | 2.636 | 2.772 |
| ff_cold | 2.458 | 2.588 |
| ss_cold | 1.825 | 1.922 |
| ff_hot_lowv | 3.305 | 3.478 |
| ss_hot_rclow | 4.561 | 4.739 |
| ff_cold_rchigh | 1.555 | 1.637 |
| sf_hot | 2.821 | 2.966 |
| fs_cold | 2.195 | 2.312 |

The limit of 3.5 mA (D3) is not met at ss_hot_rclow. Every branch follows the constant-gm core, whose current rises by about 75 % there against tt while it stays within +2 % and -6 % at the three signed-off corners. ff_hot_lowv comes within 22 µA of the limit at code 31. The common-gate and follower branches, 2.2 mA of the total, must be fed from a bias that moves less over the crossings. But the same branches set the noise figure at ss_hot, which has a margin of 0.05 dB. A bias whose current falls with R at ss_hot, where R is high, would fail that row. A first attempt with a VGS/R core (an nfet's VGS across res_high_po) moved -16 % at ss_hot and +23 % at ff_cold, and it did not reach its operating point at ss_cold at 1.62 V with nfet_01v8 or nfet_01v8_lvt stacks, so it was not drawn. A core with the devices in weak inversion (MN1 40/1 µm) moved -13 % at ss_hot and +7 % at ss_hot_rclow, which has the same fault. Both were single .op sweeps of the core alone, run outside the project's studies and not kept.

## Monte Carlo

The refmc testbench (benches/refmc.sp, bench refmc) runs .op at all 32 codes for each of 40 fixed-seed mismatch samples at tt. benches/refmc.tcl prints iref_ua and in_range. iref_ua is I3R at bias code 11, the code that the trim routine picks at tt. in_range is 1 when, in this sample, the codes nearest to the I3R that ss_hot and ff_cold need both lie inside 1 to 30. Those needs are the nominal tt currents of the codes chosen there: codes 29 and 2, or 42.77 µA and 12.62 µA.

The sigma of I3R at code 11 over the 40 samples came down over six sizes of the core, each run with `signoff sim signoff/bandamp.toml refmc --corner tt --samples 40` on a copy of the schematics:

| Attempt | Change | Sigma of I3R | in_range |
|---|---|---|---|
| 1 | first design: MN1 4/2 µm, ratio 4, RS 8.2 µm, pfets 40/1 µm | 7.2 % | 0.45 |
| 2 | MN1 4/4 µm, ratio 8, RS 16 µm, second stage in 2 µm fingers | 6.0 % | 0.73 |
| 3 | as 2, pfet pair and fixed legs at 160/4 µm | 2.9 % | 0.93 |
| 4 | as 2, pfet pair 160/4 µm, fixed legs on their own diode at L = 1 µm, second stage at L = 2 µm | 2.9 % | 0.95 |
| 5 | as 4, RS as one res_high_po 1.41 leg of 75 µm | 2.3 % | 1.00 |
| 6 | as 4, RS as four 0.35 × 16.6 µm legs (the design) | 2.0 % | 1.00 |

The in_range of attempts 2 to 5 used needs from an earlier trim (42.23 µA and 12.52 µA). Attempt 1 used its own trim in CI's `signoff run` of commit 2e87f8e. The design, with its own trim, gives an I3R sigma of 0.36 µA on 18.19 µA (1.97 %). The code that ss_hot needs spans 28 to 30 over the samples and the code that ff_cold needs spans 1 to 3, so in_range is 1.00 against the row's 0.95 (`signoff sim signoff/bandamp.toml refmc --corner tt --samples 40` on the commit that adds this page). The fixed legs vary by 1.8 % (IP1) to 2.7 % (IBS) in sigma.

The in_range figure counts the reference's mismatch alone. With the amplifier's mismatch as well, mostly the servo replica against M3 (Amplifier, Servo current spread), parts at ff_cold need a code below the range and parts at ss_hot need the top code.
