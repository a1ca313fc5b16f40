# Primitive library

Every primitive is a Tcl generator in layout/primitives that draws with Magic's paint, box and label commands from the sky130 rule values. A generator has a `geometry` procedure that computes the shapes in plain Tcl, a `draw` procedure that paints them into a Magic cell, and an `estimate_for` procedure that returns the wiring capacitance of every net, in fF, as Magic will extract it. The estimate needs no Magic, so a cell script or a bench can size a cell before it is drawn.

| Generator | Draws | Call |
|---|---|---|
| mosrow | a row of nfet_01v8, nfet_01v8_lvt or pfet_01v8 fingers with a gate strap and dummies, or an nfet in an isolated p-well over deep n-well | `assora::mosrow::draw device w l fingers dummies ?iso?` |
| guardring | a p-tap ring, an n-tap ring in an n-well, or the n-tap ring of an isolated p-well | `assora::guardring::draw ptap\|ntap\|iso x1 y1 x2 y2 ?clearance? ?width?` |
| mirror | an nfet_01v8 or pfet_01v8 current mirror with an integer ratio in one row, in its guard ring | `assora::mirror::draw name device w l units ratio ?dummies?` |
| pair | a matched pair, interdigitated (abab), common-centroid in one row (abba) or 2 by 2 (2x2), in its guard ring | `assora::pair::draw name device w l units pattern ?dummies?` |
| resarray | res_high_po legs with pfet_01v8 series switches and dummy legs | `assora::resarray::draw name legs fingers side` |
| mimcap | a cap_mim_m3_1 capacitor of unit cells with its bottom plate on its own terminal | `assora::mimcap::draw units_x units_y unit_w unit_l` |

Lengths are in nm on the 5 nm grid. The mirror and pair generators draw their devices into a subcell named after the cell with `_mirror` or `_pair` added, and the guard ring around it in the cell itself, which is what the guard-ring check looks for.

## Sample cells

Each generator has sample cells in layout/cells, listed in signoff/bandamp.toml, from the smallest legal size to a large finger or unit count, with at least one odd ratio or pattern. Every sample passes signoff's drc, lvs with sizes, and pex in CI.

| Generator | Samples |
|---|---|
| mosrow | sample_nfet_min, sample_nfet_16f, sample_lvt_8f, sample_pfet_1f, sample_pfet_3f, sample_pfet_4f, sample_iso_lvt_min, sample_iso_lvt_8f |
| guardring | sample_ptap_min, sample_ptap_wide, sample_ntap_min, sample_ntap_wide |
| mirror | sample_mirror_min (1:1), sample_mirror_large (4 units at 1:4), sample_mirror_odd (1:3), sample_mirror_pfet, sample_mirror_pfet_odd |
| pair | sample_pair_min, sample_pair_large, sample_pair_abab, sample_pair_abba, sample_pair_2x2, sample_pair_pfet |
| resarray | sample_resarray_min, sample_resarray_3b |
| mimcap | sample_mim_min, sample_mim_4x4, sample_mim_3x1 |

## Parasitic estimates

Every estimate goes through layout/primitives/wiring.tcl, a plain-Tcl copy of the way Magic extracts wiring capacitance from the kit's sky130A.tech values: area capacitance shielded by the nearest layer below, fringe shares that fall off with distance, sidewall coupling within an 8 µm halo, the p-well and contact cuts that Magic rebuilds when it reads a GDS back, and a substrate that is either tied by a p-tap ring or left untied. A generator lists the shapes it draws with their nets, and the model returns the capacitance of each net to every other net. The figure compared is the sum of a net's Cw capacitors in the extracted netlist.

The table holds every sample cell and signal net. The extracted netlists come from `make extracted` (`signoff extract signoff/bandamp.toml` on every sample), and the comparison is the one that tests/estimate_samples.test and the estimate bench of `signoff run signoff/bandamp.toml` make, run on 2026-12-22 from the sources of commit 360216d.

| Cell | Net: estimate / extracted in fF (error) | Worst |
|---|---|---|
| sample_iso_lvt_8f | D 10.2 / 10.2 (-0.0 %), G 2.95 / 2.93 (+0.5 %), S 10.7 / 10.7 (+0.0 %), B 13.3 / 13.1 (+1.0 %), NW 25.7 / 25.7 (+0.0 %) | +1.0 % |
| sample_iso_lvt_min | D 0.365 / 0.365 (-0.0 %), G 0.265 / 0.264 (+0.5 %), S 0.264 / 0.264 (-0.0 %), B 3.1 / 3.01 (+2.9 %), NW 8.84 / 8.84 (-0.0 %) | +2.9 % |
| sample_lvt_8f | D 9.81 / 9.83 (-0.2 %), G 2.89 / 2.89 (-0.0 %), S 10.5 / 10.5 (+0.0 %), B 3.42 / 3.44 (-0.6 %) | -0.6 % |
| sample_mim_3x1 | TOP 14.6 / 14.6 (+0.0 %), BOT 16.8 / 16.8 (+0.0 %) | +0.0 % |
| sample_mim_4x4 | TOP 171 / 171 (+0.0 %), BOT 195 / 195 (+0.0 %) | +0.0 % |
| sample_mim_min | TOP 1.06 / 1.06 (+0.0 %), BOT 1.24 / 1.24 (+0.0 %) | +0.0 % |
| sample_mirror_large | IN 8.95 / 8.95 (-0.0 %), OUT 5.74 / 5.75 (-0.0 %), S 6.46 / 6.46 (-0.0 %) | -0.0 % |
| sample_mirror_min | IN 0.777 / 0.777 (-0.0 %), OUT 0.546 / 0.547 (-0.2 %), S 0.313 / 0.313 (-0.0 %) | -0.2 % |
| sample_mirror_odd | IN 1.39 / 1.39 (-0.0 %), OUT 1.32 / 1.32 (-0.2 %), S 1.02 / 1.02 (-0.0 %) | -0.2 % |
| sample_mirror_pfet | IN 2.78 / 2.78 (+0.0 %), OUT 2.47 / 2.47 (-0.0 %), S 3.65 / 3.65 (-0.0 %) | +0.0 % |
| sample_mirror_pfet_odd | IN 1.48 / 1.48 (+0.0 %), OUT 1.5 / 1.5 (-0.0 %), S 1.17 / 1.17 (-0.0 %) | +0.0 % |
| sample_nfet_16f | D 5.45 / 5.46 (-0.1 %), G 3.91 / 3.91 (+0.0 %), S 5.7 / 5.7 (-0.0 %), B 4.28 / 4.28 (-0.1 %) | -0.1 % |
| sample_nfet_min | D 0.55 / 0.551 (-0.3 %), G 0.265 / 0.265 (-0.0 %), S 0.449 / 0.449 (+0.0 %), B 0.827 / 0.829 (-0.2 %) | -0.3 % |
| sample_ntap_min | D 0.37 / 0.37 (-0.0 %), G 0.269 / 0.269 (-0.0 %), S 0.271 / 0.271 (-0.0 %), B 2.6 / 2.6 (-0.0 %) | -0.0 % |
| sample_ntap_wide | D 0.331 / 0.331 (-0.0 %), G 0.252 / 0.252 (-0.0 %), S 0.23 / 0.23 (-0.0 %), B 6.13 / 6.13 (-0.0 %) | -0.0 % |
| sample_pair_2x2 | GA 3.58 / 3.58 (-0.1 %), GB 3.72 / 3.72 (-0.1 %), DA 5.83 / 5.83 (+0.0 %), DB 5.72 / 5.72 (-0.0 %), S 6.39 / 6.39 (+0.0 %) | -0.1 % |
| sample_pair_abab | GA 2.71 / 2.71 (-0.0 %), GB 2.87 / 2.87 (+0.0 %), DA 2.85 / 2.85 (-0.1 %), DB 2.78 / 2.78 (-0.1 %), S 3.3 / 3.3 (-0.0 %) | -0.1 % |
| sample_pair_abba | GA 2.7 / 2.7 (+0.0 %), GB 2.77 / 2.77 (-0.0 %), DA 2.84 / 2.84 (-0.1 %), DB 2.61 / 2.61 (+0.0 %), S 3.3 / 3.3 (-0.0 %) | -0.1 % |
| sample_pair_large | GA 3.18 / 3.18 (+0.0 %), GB 3.27 / 3.27 (+0.0 %), DA 5.38 / 5.38 (-0.1 %), DB 5.3 / 5.3 (-0.1 %), S 5.88 / 5.88 (-0.0 %) | -0.1 % |
| sample_pair_min | GA 0.573 / 0.573 (-0.0 %), GB 0.593 / 0.593 (-0.0 %), DA 0.912 / 0.914 (-0.2 %), DB 0.947 / 0.949 (-0.2 %), S 0.338 / 0.338 (-0.0 %) | -0.2 % |
| sample_pair_pfet | GA 1.43 / 1.43 (-0.0 %), GB 1.5 / 1.5 (-0.0 %), DA 2.98 / 2.98 (-0.0 %), DB 3 / 3 (-0.0 %), S 2.51 / 2.51 (-0.0 %) | -0.0 % |
| sample_pfet_1f | D 0.351 / 0.351 (-0.0 %), G 0.26 / 0.26 (-0.0 %), S 0.251 / 0.251 (+0.0 %), B 3.01 / 3.01 (+0.0 %) | +0.0 % |
| sample_pfet_3f | D 1.61 / 1.61 (+0.0 %), G 0.763 / 0.763 (+0.0 %), S 1.36 / 1.36 (+0.0 %), B 6.15 / 6.15 (-0.0 %) | +0.0 % |
| sample_pfet_4f | D 2.36 / 2.36 (-0.0 %), G 1.22 / 1.22 (-0.0 %), S 2.87 / 2.87 (-0.0 %), B 7.1 / 7.1 (-0.0 %) | -0.0 % |
| sample_ptap_min | D 0.387 / 0.389 (-0.7 %), G 0.274 / 0.274 (-0.0 %), S 0.294 / 0.294 (-0.0 %), B 0.668 / 0.671 (-0.4 %) | -0.7 % |
| sample_ptap_wide | D 0.327 / 0.331 (-1.2 %), G 0.25 / 0.25 (-0.0 %), S 0.232 / 0.232 (-0.0 %), B 0.523 / 0.527 (-0.8 %) | -1.2 % |
| sample_resarray_3b | B 5.08 / 5.08 (-0.1 %), C 3.85 / 3.85 (+0.3 %) | +0.3 % |
| sample_resarray_min | C 1.17 / 1.17 (-0.0 %), B 0.79 / 0.789 (+0.0 %) | +0.0 % |

Every net is within 3%, and all but the isolated rows' body nets B are within 1.2%. The body of an isolated row sits over deep n-well, where the model's reading of Magic's bare substrate is 2.9% high on the smallest sample. The selector's node capacitance with its devices, which the estimate bench also judges, is in the selector notes (Band selector, Estimate against extraction), where nodes B and C are within 0.3% of the extraction at every code and corner.

## Matching

The matching samples are sample_pair_abba (common-centroid) and sample_pair_abab (interdigitated), both nfet_01v8 with 4 fingers of 1 µm by 0.5 µm per device. benches/pairmc.sp and benches/pairmc_abab.sp hold both gates at 0.9 V and both drains at VDD/2 and print ratio_pct, the drain-current ratio of A to B as its departure from 1 in percent. signoff runs them on the extracted cells at tt with 40 fixed-seed mismatch samples.

| Pattern | Sigma of ratio_pct | Range over 40 samples | Run |
|---|---|---|---|
| ABBA (common-centroid) | 3.82 % | -10.0 % to +6.0 % | `signoff sim signoff/bandamp.toml pairmc --samples 40` |
| ABAB (interdigitated) | 3.97 % | -6.3 % to +9.2 % | `signoff sim signoff/bandamp.toml pairmc_abab --samples 40` |

The whole `signoff run signoff/bandamp.toml` gives the same 3.82 % for the stretch row pair_sigma. The two patterns differ by less than the spread that 40 samples can resolve, which is expected: the kit's mismatch model draws each device at random and has no gradient across the die, so common-centroid placement gains nothing in simulation. Its value is against the process gradients that the model leaves out.

## Guard-ring check

checks/guardring.py is a KLayout Python script that reads a GDS, finds every instance of a cell whose name ends in `_pair` or `_mirror`, and confirms that a closed tap ring of the right type encloses the instance: a p-tap ring outside any n-well around nfets, and an n-tap ring inside the n-well that holds the pfets. It prints a line per instance and exits 0 only when every instance passes. A missing or unreadable GDS, a missing top cell, or a GDS with no pair or mirror is an error (exit 2).

```
python3 checks/guardring.py build/gds/sample_pair_abba.gds sample_pair_abba
```

`make test` runs it on every cell whose script draws a pair or a mirror (tests/guardring_cells.test), and tests/guardring.test runs it on cases that tests/cases/guardring/make_cases.py draws at test time: a complete ring, a ring with a 5 nm gap, a ring of the wrong tap type, an n-tap ring without its n-well, a ring that does not enclose the instance, and broken files. The planted fault guard_ring_removed removes the pair generator's ring. The check then fails on sample_pair_pfet, and so does lvs, because the ring is the only tie of that cell's n-well.

## Generator speed

`make speed` draws a 16-finger matched pair (nfet_01v8, 8 fingers of 1 µm by 0.15 µm per device, abab) with the pair generator and, in the same Magic run, the same 16 fingers placed one device at a time with the kit's own device generator (`magic::gencell sky130::sky130_fd_pr__nfet_01v8`), in a scratch folder outside the repository where nothing is saved. It prints both wall-clock times and their ratio.

| Run of `make speed` | Pair generator | Kit generator, 16 devices | Ratio |
|---|---|---|---|
| 1 | 0.009 s | 0.390 s | 43.7 |
| 2 | 0.018 s | 0.362 s | 20.2 |
| 3 | 0.010 s | 0.261 s | 27.3 |

The three runs followed one another on a machine whose two cores were shared with other jobs, so the ratio moved between 20 and 44. Note that the pair generator's time includes its guard ring and wiring, while the kit generator places bare devices and reuses one layout for all sixteen identical ones after the first.
