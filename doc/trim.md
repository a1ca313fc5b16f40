# Trim

Each part is trimmed once, at its corner, with two codes: the bias code on TRIM4 to TRIM0, which sets I3R in the reference and through the servo I(M3), and the gain code on GAIN1 and GAIN0, which picks the R_A leg of the loss trim. One pair of codes serves every band code, so the supply current does not change with the band.

## Trim routine

The routine is trim::search in trim/search.tcl. It takes an evaluation that runs one .ac of the bandamp at a pair of codes and returns fc and |Z_A| of band codes 00, 01 and 10, and a safety check that runs the kick at a gain code and bias code.

1. At gain code 1 it searches the bias code that gives the least worst |fc error| over the three bands, jumping along a log-log fit of fc against the trim ratio of trim::ratio and then stepping to the best neighbour.
2. It then takes, at that bias code, the gain code that puts |Z_A| of the three bands inside 375 Ω to 1.5 kΩ with the largest margin, and never a gain code whose kick fails at that corner.
3. If the chosen gain code moves fc, it searches the bias code again at that gain code.

It counts its .ac runs and stops with an error past 12, and it reports a bias code of 0 or 31 as out of range. The rf bench calls it at every corner before it measures, and prints trim_code, gain_code, trim_runs and trim_out_of_range.

`tclsh trim/run.tcl CORNER` runs the routine on the bandamp schematic at one corner outside signoff, and `tclsh trim/run.tcl --report tt ss_hot ff_cold` writes the committed report trim/codes.md from the saved results.

| Corner | Bias code | Ratio | Gain code | fc error 00, 01, 10 | .ac runs |
|---|---|---|---|---|---|
| tt | 10 | 1.021 | 3 | +0.53, -1.24, -1.68 % | 8 |
| ss_hot | 30 | 2.489 | 3 | -2.00, -0.96, +1.42 % | 7 |
| ff_cold | 2 | 0.729 | 3 | -0.48, +0.72, +0.04 % | 9 |

The table is trim/codes.md, from `tclsh trim/run.tcl` at the three corners on the schematics of the commit that adds this page. No gain code was unsafe at any corner, and every code lies inside the range.

## Decoding

The bias code is decoded as four thermometer segments (TRIM4 and TRIM3) of a factor of about 1.4 each, with three binary bits (TRIM2 to TRIM0) of 1/19 of the segment's current (doc/reference.md). The ratio runs from 0.660 at code 0 to 2.589 at code 31 of the nominal I3R of 17.7 µA. With 32 codes over 3.9 times, the largest current step is 5.26 %, against 4.5 % for an ideal geometric table over the same range.

## Reach

study/trim/reach.tcl runs .ac of all four band codes at every bias code and gain code at one corner, 512 sweeps in four ngspice runs of about 80 s together, and study/trim/report.tcl writes trim/reach.md from the five corners. fc is the peak of |S21| between 0.5 GHz and 3.5 GHz.

| Corner | Best pair in range | Worst fc error | Largest step (00, 01, 10) | Best pair over every code |
|---|---|---|---|---|
| tt | 14, gain 0 | -0.52 % | 1.78 % | 14, gain 0, -0.52 % |
| ss_hot | 30, gain 3 | -2.00 % | 1.75 % | 31, gain 2, +1.99 % |
| ff_cold | 2, gain 3 | +0.72 % | 2.24 % | 2, gain 3, +0.72 % |
| ss_cold | 30, gain 3 | -3.60 % | 1.58 % | 31, gain 3, -2.83 % |
| ff_cold_rchigh | 29, gain 0 | -0.37 % | 2.30 % | 29, gain 0, -0.37 % |

These figures are trim/reach.md, from `tclsh study/trim/reach.tcl CORNER` at the five corners and `tclsh study/trim/report.tcl tt ss_hot ff_cold ss_cold ff_cold_rchigh` on the schematics of the commit that adds this page.

At every corner one pair of codes inside the range brings band codes 00, 01 and 10 within ±4 %. ss_hot and ss_cold sit at code 30, one code below the top, so the range has one code of margin at the slow corners, and the reference's mismatch (a sigma of about 7 % in I3R, doc/reference.md) can push a part past it. ff_cold takes code 2.

The largest fc step is between codes 0 and 1 at every corner except tt, where the least bit is the largest share of the current. It is 2.24 % at ff_cold and 2.30 % at ff_cold_rchigh, above the 2 % of S3, so the quantisation error can reach 1.15 % there. At tt, ss_hot and ss_cold every step is below 1.8 %. A table with smaller steps at the low end needs more codes or a smaller range, and the range is already short at the slow corners.
