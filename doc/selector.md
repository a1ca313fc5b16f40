# Band selector

The selector connects node B to node C of the gyrator through one of four res_high_po legs. Each leg is 0.35 µm wide and has a pfet_01v8 switch in series at its node B end. A static CMOS 2-to-4 decoder turns the band code into four active-low gate lines, so exactly one switch has its gate at VSS and the other three have their gates at VDD. A p-tap ring tied to VSS encloses the cell, and the switch wells sit inside an n-tap ring tied to VDD. In the extracted layout the wiring of node B couples to the switch-side end of every off leg, which bridges node B to node C through that leg's resistor past its open switch. At the band frequencies the selected Rf is therefore well below the on leg's resistance. C(B) and C(C) in the tables below do not show this, because each is taken with the other node held.

| Port | Direction | Function |
|---|---|---|
| B | inout | gyrator node B, the switch end of the legs |
| C | inout | gyrator node C (gate of M3), the far end of the legs |
| BAND1, BAND0 | input | band code, CMOS levels |
| VDD | supply | switch wells and decoder |
| VSS | ground | substrate, decoder, dummy legs |

| Code | Leg length (µm) | Leg at tt (kΩ) | Switch fingers (1 µm, L 0.15 µm) | Switch Ron at tt (Ω) |
|---|---|---|---|---|
| 00 | 28.03 | 28.89 | 4 | 1317 |
| 01 | 7.25 | 8.19 | 14 | 376 |
| 10 | 4.06 | 5.01 | 22 | 239 |
| 11 | 1.41 | 2.37 | 46 | 114 |

A length is the model length l that the extracted netlist carries. The drawn body is 0.16 µm shorter, because Magic adds that much of the contact heads when it extracts. The leg resistance above is `assora::resarray::leg_ohms` at tt, which follows the kit model: 325 Ω/sq over an effective width of 0.326 µm (the model takes 0.024 µm off a 0.35 µm leg for its width bias and its narrow-width term), a 0.247 µm end correction and one contact head of 345.8 Ω·µm. The switch Ron is the extracted figure of the tt table further down.

The lengths are generator parameters in layout/cells/selector.tcl, and xschem/selector.sch carries the same legs and switches. They were fitted to the amplifier's core (Amplifier, Circuit) with `tclsh study/amplifier/legs.tcl CORNER "L00 L01 L10 L11" CODE GAIN ROUNDS ?I3R?` at each corner with its own servo current. The band ratios move with the corner and with I(M3), so no single fit serves all three corners. The cell's lengths lie within 0.8 % of the geometric mean of the three fitted sets below. The lengths entered the cell with commit 600e793, and the fits were not run again for this page.

| Corner | Bias code | I3R (µA) | 00 (µm) | 01 (µm) | 10 (µm) | 11 (µm) |
|---|---|---|---|---|---|---|
| tt | 7 | 17.4 | 22.62 | 5.28 | 2.84 | 0.80 |
| ss_hot | 16 | 30 | 28.42 | 7.53 | 4.48 | 1.86 |
| ff_cold | 16 | 10 | 34.02 | 9.43 | 5.38 | 1.86 |

## Switch type and size

Nodes B and C sit between about 1.3 V and 1.6 V. An nfet_01v8 with its gate at VDD has 0.2 V to 0.5 V of gate drive there against a threshold near 0.74 V, so it does not conduct. A pfet_01v8 with its gate at VSS has 1.3 V to 1.6 V of gate drive, and with its gate at VDD it is off. The switches are therefore pfets with their wells on VDD.

The generator sizes each switch to the smallest even count of 1 µm fingers whose estimated Ron is at most 5% of its leg at tt, with the channel at 1.45 V and the well at 1.8 V (`assora::resarray::size_switches`). The count is even so that both dummies of a row tie to its node B side. With an odd count one dummy ties to the leg side, and an off leg then hangs that dummy's gate and diffusion on node C. Codes 01 and 11 would otherwise take 13 and 45 fingers. A larger share would save node capacitance at the cost of a switch resistance that moves with the corner.

## Switch side

The switches can face node B or node C. Node C is the gate of M3, so the side is chosen from the generator's estimate of node C with either choice. The cell script takes the side with the smaller worst estimate over the binding codes 00, 01 and 10, and prints both worst estimates when it is built (build/log/selector.mag.log). A build of the sources of commit ace24ca with `make build/mag/selector.mag` prints 131.7 fF with the switches at C and 71.6 fF with them at B, so the switches face node B.

| Node C at tt (fF) | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| Estimate, switches at C | 104.31 | 119.55 | 131.69 | 170.11 |
| Estimate, switches at B | 71.65 | 66.21 | 60.70 | 43.73 |
| Extracted, switches at B | 71.63 | 66.20 | 60.69 | 43.70 |

The estimates per code are `assora::resarray::node_caps` at tt for each side, called from tclsh on commit ace24ca. The extracted row comes from the tt table below. The selector with its switches at C has not been extracted with these legs. With the switches at C, node C carries the bus-side diffusion, dummy gates and wiring of all four switches. With them at B, it carries the far contact heads, straps and bus, and the three off legs with the leg-side diffusion of their switches.

## Estimate against extraction

The estimate bench (benches/estimate.tcl) simulates the extracted selector and compares it with the generator's estimate code by code. Ron is the drop across the on switch divided by the leg current, with node B at 1.45 V and node C 10 mV lower. C(B) and C(C) are the capacitance at one node at 1 MHz with the other node held at 1.45 V, which includes the on leg as the kit models it and every off leg with the parts it hangs from that node.

The tables come from `signoff sim signoff/bandamp.toml estimate --corner CORNER`, run at each corner on commit ace24ca after `make build/mag/selector.mag build/gds/selector.gds spice extracted` (build/signoff/bandamp.sim.estimate/spec/estimate/CORNER/estimate.md).

tt (27 °C, 1.8 V)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 1318 | 1317 | +0.1 % | 104.31 | 104.39 | -0.1 % | 71.65 | 71.63 | +0.0 % |
| 01 | 377 | 376 | +0.1 % | 119.55 | 119.73 | -0.1 % | 66.21 | 66.20 | +0.0 % |
| 10 | 240 | 239 | +0.1 % | 131.69 | 131.95 | -0.2 % | 60.70 | 60.69 | +0.0 % |
| 11 | 115 | 114 | +0.1 % | 170.11 | 170.63 | -0.3 % | 43.73 | 43.70 | +0.1 % |

ss_hot (85 °C, 1.62 V, high R and C)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 1406 | 1414 | -0.6 % | 116.77 | 116.58 | +0.2 % | 76.06 | 75.81 | +0.3 % |
| 01 | 402 | 404 | -0.6 % | 132.99 | 132.82 | +0.1 % | 70.20 | 69.98 | +0.3 % |
| 10 | 256 | 257 | -0.6 % | 145.93 | 145.82 | +0.1 % | 64.31 | 64.10 | +0.3 % |
| 11 | 122 | 123 | -0.6 % | 186.76 | 186.84 | -0.0 % | 46.13 | 45.98 | +0.3 % |

ff_cold (-40 °C, 1.98 V, low R and C)

| Code | Ron est. (Ω) | Ron ext. (Ω) | Error | C(B) est. (fF) | C(B) ext. (fF) | Error | C(C) est. (fF) | C(C) ext. (fF) | Error |
|---|---|---|---|---|---|---|---|---|---|
| 00 | 1258 | 1236 | +1.8 % | 95.79 | 95.87 | -0.1 % | 67.59 | 67.59 | +0.0 % |
| 01 | 359 | 353 | +1.8 % | 109.89 | 110.01 | -0.1 % | 62.54 | 62.54 | +0.0 % |
| 10 | 229 | 225 | +1.8 % | 121.07 | 121.24 | -0.1 % | 57.39 | 57.38 | +0.0 % |
| 11 | 109 | 107 | +1.8 % | 156.69 | 156.92 | -0.1 % | 41.52 | 41.50 | +0.0 % |

Every node capacitance is within 0.3 % of the extraction and every Ron within 1.8 % (ff_cold). The command log prints estimate.ron_worst_pct = 0.14 (tt), 0.63 (ss_hot) and 1.80 (ff_cold). It prints estimate.worst_pct = 2.94 at every corner, and that figure is net B of the wiring sample sample_iso_lvt_min (Primitive library, Parasitic estimates), not the selector. Both are stretch rows with a limit of 10 %.

The same estimate with the first-cut legs (99.3, 29.1, 19.1 and 9.06 µm, with 2, 4, 6 and 12 fingers) is within 0.25 % of the extraction of that layout at every code and corner. That comparison called `assora::resarray::node_caps` from tclsh on commit ace24ca against the extracted figures of commit 49b9064, and the first-cut layout itself was not extracted again.

## How the estimate is made

The on-resistance uses a fit of Ron·W = a / (Vchannel - Vgate - Vt) + rc with a body-effect threshold, made per corner by benches/selector/calibrate.tcl from ngspice sweeps of a 4-finger pfet_01v8, which writes layout/primitives/switch_model.tcl. The fit is within 1.2% (tt), 1.0% (ss_hot) and 2.2% (ff_cold) of its own sweep points. These figures and the capacitance figures below are those of the committed switch model, and the calibration was not run again for this page.

The capacitance (`assora::resarray::node_caps`) adds four parts:

- The wiring is the capacitance between every pair of nets from the shared wiring model (Primitive library, Parasitic estimates), run on the array inside its p-tap ring with the dummy legs tied to the ring. It is cached per geometry, because the model takes a few seconds on the array.
- The switch devices (`assora::resarray::row_caps`) carry the junction of every diffusion region, the gate overlap of every finger terminal, the channel of the on switch and the gate of each dummy on the column it is tied to. The figures come from the same calibration runs at the bias of each corner.
- The res_high_po body capacitance of the kit model is placed half at each end of every leg and scaled by the cap corner.
- The extra diffusion that the extracted netlist puts on a net with shorted dummies is added as a lump (`assora::resarray::dummy_lump`).

Every part counts with the square of the share of the driven node's signal that appears across it. The held node, the supplies and the gate lines carry no signal. An off leg's node moves with the node at its resistor end, so a coupling between two off legs, or between an off leg and that node, counts nothing. The on leg's node carries Rleg / (Rleg + Ron) of the signal on node B and Ron / (Rleg + Ron) of the signal on node C.

The calibration follows three details of the kit's pfet model. The model takes the gate edges out of a terminal's perimeter (pd - W, clamped at zero), and its gate-edge junction is part of the overlap figure, so only the diffusion edges away from a gate count as sidewall. The on leg moves both terminals of its switch, so the channel is calibrated with both terminals driven (0.709 fF/µm per terminal at tt). The model treats the lower terminal as the drain and gives a drain about 0.04 fF more per finger at ss_hot. Junction leakage lifts each leg node a little above node B, so the bus sides are the drains, and the calibration sets the same roles with a 1 µV offset on the held terminal.

The lump is a property of the extraction, not of the silicon. Magic's netlist gives one shorted dummy of a net the whole drawn diffusion of that net as a terminal, and each shorted dummy of the net keeps only one of its two shares. On node B of this selector that is 15.3 µm² and 141 µm of pfet diffusion with eight shorted dummies, and the estimate adds 20.4 fF for it at tt (`assora::resarray::dummy_lump` called from tclsh on commit ace24ca). Node C has no diffusion and is not affected. The estimate follows the extraction here because the extracted netlist is the one that the sign-off simulates.

## Area

The cell measures 1848 µm² (selector.area_um2 from `signoff run signoff/bandamp.toml --only lvs` on commit ace24ca, in which LVS passed).
