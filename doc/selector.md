# Band selector

The selector connects node B to node C of the gyrator through one of four res_high_po legs. Each leg is 0.35 µm wide and has a pfet_01v8 switch in series at its node B end. A static CMOS 2-to-4 decoder turns the band code into four active-low gate lines, so exactly one switch has its gate at VSS and the other three have their gates at VDD. A p-tap ring tied to VSS encloses the cell, and the switch wells sit inside an n-tap ring tied to VDD.

| Port | Direction | Function |
|---|---|---|
| B | inout | gyrator node B, the switch end of the legs |
| C | inout | gyrator node C (gate of M3), the far end of the legs |
| BAND1, BAND0 | input | band code, CMOS levels |
| VDD | supply | switch wells and decoder |
| VSS | ground | substrate, decoder, dummy legs |

| Code | Leg length (µm) | Leg at tt (kΩ) | Switch fingers (1 µm, L 0.15 µm) | Switch Ron at tt (Ω) |
|---|---|---|---|---|
| 00 | 99.3 | 99.9 | 2 | 2633 |
| 01 | 29.1 | 30.0 | 4 | 1317 |
| 10 | 19.1 | 20.0 | 6 | 878 |
| 11 | 9.06 | 9.99 | 12 | 439 |

The leg lengths are the first cut of the plan and stay generator parameters in layout/cells/selector.tcl until the gyrator study settles them. A length is the model length l that the extracted netlist carries. The drawn body is 0.16 µm shorter, because Magic adds that much of the contact heads when it extracts. The leg resistance above comes from the kit model: 325 Ω/sq over an effective width of 0.326 µm (the model takes 0.024 µm off a 0.35 µm leg for its width bias and its narrow-width term), a 0.247 µm end correction and one contact head of 345.8 Ω·µm. The switch Ron is the extracted figure of the table further down.

## Switch type and size

Nodes B and C sit between about 1.3 V and 1.6 V. An nfet_01v8 with its gate at VDD has 0.2 V to 0.5 V of gate drive there against a threshold near 0.74 V, so it does not conduct. A pfet_01v8 with its gate at VSS has 1.3 V to 1.6 V of gate drive, and with its gate at VDD it is off. The switches are therefore pfets with their wells on VDD.

The generator sizes each switch to the smallest even count of 1 µm fingers whose estimated Ron is at most 5% of its leg at tt, with the channel at 1.45 V and the well at 1.8 V (`assora::resarray::size_switches`). The count is even so that both dummies of a row tie to its node B side. With an odd count one dummy ties to the leg side, and an off leg then hangs that dummy's gate and diffusion on node C. Code 11 would otherwise take 11 fingers. A larger share would save node capacitance at the cost of a switch resistance that moves with the corner.

## Switch side

The switches can face node B or node C. Node C is the gate of M3, where 10 fF costs 2.6 dB to 3.9 dB of S21, so the side is chosen from the generator's estimate of node C with either choice. The cell script takes the side with the smaller worst estimate over the binding codes 00, 01 and 10, and prints both estimates when it is built (build/log/selector.mag.log).

| Node C at tt (fF) | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| Estimate, switches at C | 50.0 | 52.6 | 56.3 | 67.8 |
| Estimate, switches at B | 43.9 | 43.4 | 41.8 | 36.7 |
| Extracted, switches at C | 46.3 | 48.1 | 51.1 | 60.7 |
| Extracted, switches at B | 40.3 | 40.6 | 39.4 | 35.1 |

The switches face node B. With the switches at C, node C carries the diffusion, the dummy gates and the finger coupling of all four switches. With them at B, node C carries the far contact heads, the far straps and bus, and the bodies of the three off legs.

The estimates are the committed generator's (`assora::resarray::node_caps`). The extracted figures with the switches at B come from the estimate bench of `signoff run signoff/bandamp.toml` on commit 49b9064. The extracted figures with the switches at C come from `signoff sim signoff/bandamp.toml estimate --corner tt` on a build of the same generator with the side forced to c and the schematic changed to match. That build is not committed. Earlier versions of the estimate, before the fringe shielding between wires of one net and the switch coupling terms were added, put the switches at C. The extraction of both choices showed node C 6 fF to 12 fF lower with the switches at B over codes 00 to 10, which the present estimate also finds.

## Estimate against extraction

The estimate bench (benches/selector/estimate.tcl) simulates the extracted selector and compares it with the generator's estimate code by code. Ron is the drop across the on switch divided by the leg current, with node B at 1.45 V and node C 10 mV lower. C(B) and C(C) are the capacitance at one node at 1 MHz with the other node held at 1.45 V, which includes the on leg as the kit models it and every off leg with the parts it hangs from that node.

Tables from the estimate bench, `signoff sim signoff/bandamp.toml estimate --corner CORNER` run on 2026-12-23 on commit 74b2ed7 (build/signoff/bandamp.sim.estimate/spec/estimate/CORNER/estimate.md). The extracted figures are the same as in the first build of the cell (commit 49b9064), because the layout has not changed since. The estimates moved when the leg resistance took the kit's effective width.

tt (27 °C, 1.8 V)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 2637 | 2633 | +0.2 % | 50.03 | 46.30 | +8.1 % | 43.92 | 40.31 | +8.9 % |
| 01 | 1318 | 1317 | +0.1 % | 52.61 | 48.14 | +9.3 % | 43.37 | 40.64 | +6.7 % |
| 10 | 879 | 878 | +0.1 % | 56.34 | 51.08 | +10.3 % | 41.78 | 39.41 | +6.0 % |
| 11 | 439 | 439 | +0.1 % | 67.83 | 60.69 | +11.8 % | 36.65 | 35.08 | +4.5 % |

ss_hot (85 °C, 1.62 V, high R and C)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 2811 | 2829 | -0.6 % | 50.56 | 51.28 | -1.4 % | 45.19 | 42.26 | +6.9 % |
| 01 | 1406 | 1415 | -0.6 % | 52.98 | 53.05 | -0.1 % | 44.89 | 42.78 | +4.9 % |
| 10 | 937 | 943 | -0.6 % | 56.79 | 56.15 | +1.1 % | 43.30 | 41.50 | +4.3 % |
| 11 | 469 | 472 | -0.6 % | 68.59 | 66.31 | +3.4 % | 38.12 | 36.92 | +3.2 % |

ff_cold (-40 °C, 1.98 V, low R and C)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 2516 | 2471 | +1.8 % | 45.88 | 42.55 | +7.8 % | 41.74 | 38.43 | +8.6 % |
| 01 | 1258 | 1236 | +1.8 % | 48.39 | 44.39 | +9.0 % | 41.05 | 38.59 | +6.4 % |
| 10 | 839 | 824 | +1.8 % | 51.82 | 47.11 | +10.0 % | 39.54 | 37.42 | +5.7 % |
| 11 | 419 | 412 | +1.8 % | 62.36 | 56.00 | +11.4 % | 34.74 | 33.33 | +4.2 % |

The run prints estimate.worst_pct = 11.76 (tt) and estimate.ron_worst_pct = 1.82 (ff_cold). Both are stretch rows. Node B at codes 10 and 11 is more than 10% high at tt and ff_cold, and these are listed misses in tests/misses (estimate_selector_tt_cb and estimate_selector_ff_cold_cb). Node C, which sets the switch side, is within 10% at every code and corner.

## How the estimate is made

The on-resistance uses a fit of Ron·W = a / (Vchannel - Vgate - Vt) + rc with a body-effect threshold, made per corner by benches/selector/calibrate.tcl from ngspice sweeps of a 4-finger pfet_01v8, which writes layout/primitives/switch_model.tcl. The fit is within 1.2% (tt), 1.0% (ss_hot) and 2.2% (ff_cold) of its own sweep points.

The capacitance adds, per net:

- wiring from Magic's area and perimeter values per layer, with half the fringe removed where two wires of the same net face each other within 3 µm (a three-wire metal2 extraction in Magic showed the substrate fringe of a wire falling to about half with a neighbour 2.6 µm away);
- junction area and perimeter of every diffusion region, gate overlap per finger terminal, the channel of the on switch, and the gate of each dummy tied to its column, from the same calibration runs at the bias of each corner;
- wiring coupling per finger between source and drain columns and to the gate strap, fitted to the extracted sample_nfet_16f and sample_pfet_4f rows;
- the res_high_po body capacitance of the kit model, half at each end, scaled by the cap corner;
- the extra diffusion that the extracted netlist puts on a net with shorted dummies.

The last term is a property of the extraction, not of the silicon. Magic's netlist gives one shorted dummy of a net the whole diffusion area and perimeter of that net as its source, on top of the share that every device terminal already carries. On node B of this selector that is 6.6 µm² and 61 µm of pfet diffusion, about 9 fF at tt, so the extracted node B is about 9 fF above the drawn one. Node C has no diffusion and is not affected. The estimate follows the extraction here because the extracted netlist is the one that the sign-off simulates.

The on leg is weighted by where each of its capacitances sits on the resistive path to the held node: a lump at resistance r from the held node counts (r / R)², where R is the whole path.

## Area

The cell measures 3279 µm² in the same run (selector.area_um2). Most of it is the 99.3 µm leg of code 00 and the space beside the three shorter legs. Folding that leg would cut the area, but every fold adds two contact heads of about 0.7 kΩ each, so it waits for the gyrator study to settle the leg values.
