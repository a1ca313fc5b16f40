# Trim

Each part is trimmed at its corner with two codes. The bias code on TRIM4 to TRIM0 sets I3R in the reference, and through the servo I(M3). The gain code on GAIN1 and GAIN0 picks the R_A leg of the loss trim. One pair of codes serves every band code, so the supply current does not change with the band. A code holds only at the temperature and supply at which it is picked, because at a fixed code fc moves with both. A part trimmed at room temperature misses the band rows when it runs hot at low supply.

## Trim routine

The routine is trim::search in trim/search.tcl. It takes two procedures: an evaluation that runs one .ac of the bandamp at a pair of codes and returns fc and |Z_A| of band codes 00, 01 and 10, and a safety check that runs the kick at a gain code and bias code.

1. At gain code 1 it searches the bias code that gives the least worst |fc error| over the three bands. It jumps along a log-log fit of fc against the ratio of trim::ratio, then steps to the better neighbour.
2. At that bias code it takes the gain code that puts |Z_A| of the three bands inside 375 Ω to 1.5 kΩ with the largest margin. It never takes a gain code whose kick fails at that corner.
3. If the chosen gain code moves fc, it searches the bias code again at that gain code.

The routine counts its .ac runs and stops with an error past 12. It reports a bias code of 0 or 31 as out of range. The rf bench calls it at every corner before it measures, and prints trim_code, gain_code, trim_runs and trim_out_of_range.

`tclsh trim/run.tcl CORNER` runs the routine on the bandamp schematic at one corner outside signoff. `tclsh trim/run.tcl --report tt ss_hot ff_cold` then writes the committed report trim/codes.md from the saved results.

| Corner | Bias code | Ratio | Gain code | fc error 00, 01, 10 | .ac runs |
|---|---|---|---|---|---|
| tt | 11 | 1.034 | 3 | +1.66, -0.26, -0.65 % | 8 |
| ss_hot | 29 | 2.441 | 3 | -1.87, -0.99, +1.87 % | 9 |
| ff_cold | 2 | 0.712 | 3 | -0.49, +0.78, +0.12 % | 9 |

The table is trim/codes.md, from `tclsh trim/run.tcl` at the three corners on the schematics of the commit that adds this page. No gain code was unsafe at any corner, and every code lies inside the range with two codes to spare at each end.

## Decoding

The bias code is decoded as four thermometer segments (TRIM4 and TRIM3) and three binary bits (TRIM2 to TRIM0) (doc/reference.md, Bias trim). The least bit is 1/22 of the current in segment 0, 1/19 in segment 1, 1/17 in segment 2 and 1/16 in segment 3. The ratio runs from 0.653 at code 0 to 2.674 at code 31 of the nominal I3R of 17.7 µA, 4.1 times over 32 codes.

The steps are finer at the low codes because fc moves more with I(M3) there. At ff_cold and ff_cold_rchigh, fc rises by about 0.4 of the relative current step at the lowest codes and by about 0.25 at the highest. At ss_hot and ss_cold it rises by about 0.3 at the lowest codes and 0.2 at the highest (trim reach, the fc step over the step of trim::ratio). A first table had a least bit of 1/19 in every segment over 0.66 to 2.59, and its steps reached 2.24 % at ff_cold and 2.30 % at ff_cold_rchigh, both between codes 0 and 1 (trim reach on the schematics of commit 2e87f8e).

## Reach

study/trim/reach.tcl runs .ac of all four band codes at every bias code and gain code at one corner. That is 512 sweeps in four ngspice runs, about 80 s in all. study/trim/report.tcl writes trim/reach.md from the five corners. fc is the peak of |S21| between 0.5 GHz and 3.5 GHz.

| Corner | Best pair in range | Worst fc error | Largest step (00, 01, 10) | Largest step (11) |
|---|---|---|---|---|
| tt | 14, gain 0 | -0.72 % | 1.56 % | 1.71 % |
| ss_hot | 29, gain 3 | -1.87 % | 1.62 % | 1.63 % |
| ff_cold | 2, gain 3 | +0.78 % | 1.85 % | 1.89 % |
| ss_cold | 29, gain 3 | +0.69 % | 1.42 % | 1.66 % |
| ff_cold_rchigh | 30, gain 0 | -0.47 % | 2.00 % | 2.06 % |

These figures are trim/reach.md, from `tclsh study/trim/reach.tcl CORNER` at the five corners and `tclsh study/trim/report.tcl tt ss_hot ff_cold ss_cold ff_cold_rchigh` on the schematics of the commit that adds this page.

At every corner, one pair of codes inside the range brings band codes 00, 01 and 10 within ±4 %. At every corner and gain code, no step between adjacent bias codes moves fc of those bands by more than 2 % (S3). The largest step, 1.9997 % at ff_cold_rchigh on band 00 from code 16 to code 17, is the first least bit of segment 2 (1/17), so that corner has no margin left. Band code 11, a stretch band, steps by up to 2.06 % there. The best pair over every code is the same as the best pair in range at every corner.
