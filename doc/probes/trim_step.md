# Trim step probe

This probe measures how far one step of a four-bit linear trim moves the gyrator's resonance at the low end of the trim range. It checks case S3 of the second review (Design review, Second review). The circuit is the gyrator probe of the feasibility probes (Feasibility probes, Gyrator probe) with its ideal bias, so the figures describe the gyrator alone and not the amplifier.

## Trim codes

The case assumes a linear DAC whose codes 1 to 14 span 0.45 to 1.89 of the nominal I(M3) of 200 µA in 13 equal steps, with codes 0 and 15 held as out of range. Code k then gives I(M3) = 200 µA · (0.45 + (k - 1) · 1.44 / 13).

| Code | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| I(M3) (µA) | 90.00 | 112.15 | 134.31 | 156.46 | 178.62 | 200.77 | 222.92 | 245.08 | 267.23 | 289.38 | 311.54 | 333.69 | 355.85 | 378.00 |

## What was run

The probe script and its corner library were copied from the feasibility probes into a scratch folder and run there with the kit's init, as the script itself arranges. The unchanged script was run once to confirm the copy against the feasibility table (1.862 GHz and 0.730 GHz):

```
./gyrator-probe.sh tt 27 1.8 "i3=100u" "10k 100k"
```

It printed 1.862 GHz and 0.730 GHz. Its .ac grid of 300 points per decade is 0.77% wide, which is too coarse for steps of a few percent, so a copy named gyrator-probe-fine.sh was made with a ten times finer grid and one more printed digit of fc, and nothing else changed:

```
sed -e 's/ac dec 300 1e8 1e10/ac dec 3000 1e8 1e10/' \
    -e 's/f=%6.3f GHz/f=%7.4f GHz/' gyrator-probe.sh > gyrator-probe-fine.sh
```

The copy printed 1.8592 GHz and 0.7272 GHz for the same check. Every other parameter kept the script's default (ra of 1e9, so no R_A shunt at node A). The sweep ran the codes of the table and the nominal 200 µA one after another, first at the fast cold corner and then at tt:

```
for i3 in 90.00 112.15 134.31 156.46 178.62 200.77 222.92 245.08 \
          267.23 289.38 311.54 333.69 355.85 378.00 200; do
  ./gyrator-probe-fine.sh fflo -40 1.98 "i3=${i3}u" "10k 100k"
done
```

The tt sweep used `tt 27 1.8` in place of `fflo -40 1.98`. All runs were made on 2026-12-22 with ngspice-45. fflo is ff with low R and C in the corner library, and with -40 °C and 1.98 V it matches ff_cold. Note that Rf, C_A, C_B and C_C are ideal elements in this probe, so the low R and C sections do not act on them and only the transistors move with the corner.

## Results

fc is the frequency of maximum S21. A step is the change of fc from the code before, and k is the local exponent ln(fc ratio) / ln(I ratio) of that step.

| Code | fflo 10k (GHz) | step | k | fflo 100k (GHz) | step | k | tt 10k (GHz) | step | tt 100k (GHz) | step |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.9084 | | | 0.7156 | | | 1.7892 | | 0.6982 | |
| 2 | 2.0701 | 8.47% | 0.370 | 0.7786 | 8.80% | 0.383 | 1.9379 | 8.31% | 0.7592 | 8.74% |
| 3 | 2.2063 | 6.58% | 0.353 | 0.8324 | 6.91% | 0.371 | 2.0638 | 6.50% | 0.8110 | 6.82% |
| 4 | 2.3245 | 5.36% | 0.342 | 0.8790 | 5.60% | 0.357 | 2.1727 | 5.28% | 0.8557 | 5.51% |
| 5 | 2.4266 | 4.39% | 0.325 | 0.9204 | 4.71% | 0.347 | 2.2681 | 4.39% | 0.8954 | 4.64% |
| 6 | 2.5196 | 3.83% | 0.322 | 0.9572 | 4.00% | 0.335 | 2.3532 | 3.75% | 0.9304 | 3.91% |
| 7 | 2.6022 | 3.28% | 0.308 | 0.9908 | 3.51% | 0.330 | 2.4285 | 3.20% | 0.9624 | 3.44% |
| 8 | 2.6771 | 2.88% | 0.299 | 1.0209 | 3.04% | 0.316 | 2.4965 | 2.80% | 0.9908 | 2.95% |
| 9 | 2.7458 | 2.57% | 0.293 | 1.0487 | 2.72% | 0.311 | 2.5586 | 2.49% | 1.0170 | 2.64% |
| 10 | 2.8076 | 2.25% | 0.280 | 1.0740 | 2.41% | 0.299 | 2.6142 | 2.17% | 1.0407 | 2.33% |
| 11 | 2.8664 | 2.09% | 0.281 | 1.0982 | 2.25% | 0.302 | 2.6669 | 2.02% | 1.0625 | 2.09% |
| 12 | 2.9197 | 1.86% | 0.268 | 1.1194 | 1.93% | 0.278 | 2.7144 | 1.78% | 1.0823 | 1.86% |
| 13 | 2.9694 | 1.70% | 0.263 | 1.1402 | 1.86% | 0.286 | 2.7585 | 1.62% | 1.1015 | 1.77% |
| 14 | 3.0153 | 1.55% | 0.254 | 1.1588 | 1.63% | 0.268 | 2.7990 | 1.47% | 1.1186 | 1.55% |
| 200 µA | 2.5157 | | | 0.9565 | | | 2.3496 | | 0.9297 | |

The largest centring error that a step leaves is (f2 - f1) / (f2 + f1), for a target midway between two adjacent codes. It is largest at the bottom of the range:

| Figure | fflo 10k | fflo 100k | Case S3 by hand |
|---|---|---|---|
| fc step from code 1 to code 2 | 8.47% | 8.80% | 7.1% |
| local exponent of that step | 0.370 | 0.383 | 0.313 |
| largest centring error (codes 1 and 2) | 4.06% | 4.22% | 3.5% |
| centring error between codes 4 and 5 | 2.15% | 2.30% | |
| exponent over codes 1 to 14 | 0.319 | 0.336 | 0.313 |

The case holds, and the probe is worse than the hand figures. The exponent of 0.313 is right on average over the range, but the local exponent falls from about 0.38 at 90 µA to about 0.26 at 378 µA, as expected when M3 moves toward weak inversion at low current (M3's operating point was not printed). The lowest step is therefore 8.5 to 8.8% in fc, and it leaves up to 4.2% of centring error, which uses most of the ±5% window and exceeds the ±4% that the trim-reach run of Design review of the plan, R2, asks for. At fflo the steps are 3.8 to 4.0% around the nominal current and 1.6% at code 14.

## Where ff_cold lands in this probe

With the nominal 200 µA, fflo raised fc by 7.1% on the 10k leg and by 2.9% on the 100k leg against tt. Taking tt at 200 µA as the target, code 4 leaves -1.1% and -5.5% on the two legs and code 5 leaves +3.3% and -1.0%, so the best single code is 5 with 3.3% on the 10k leg. In this probe ff_cold therefore uses codes 4 and 5, where the steps are 4.4 to 5.6%, and not the lowest codes. The plan's +17 to +22% at ff_cold came from other probes. Rf and the node capacitors are ideal here, so the resistor and capacitor corners that the drawn block will see are absent, and where the drawn block lands at ff_cold is not settled by this probe. Note also that the two legs shift by different amounts with the corner, so one code for three bands leaves an error that is not due to the step size alone.

For comparison, 13 equal-ratio steps over the same range of 4.2 would be 11.7% each in current, or about 4.3% in fc at the low-end exponent of 0.38 (hand arithmetic, not simulated).

## Other observation

At tt the 10k leg reached S11 above 0 dB at its peak from code 11 upward (+1.47 dB at 311.54 µA, +11.22 dB with S21 of 34.79 dB at 378 µA), with no R_A shunt at node A. This is the negative input resistance of Design review of the plan, R6. The fflo runs stayed between -23.7 dB and -6.3 dB on both legs.
