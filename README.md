# Assora

Assora is a layout-primitive library for Magic, written in Tcl, and a band-selectable active-inductor amplifier for the SKY130 1.8 V devices that is built from it. The amplifier has no spiral inductor. A common-gate input stage drives a gyrator load whose feedback resistor is picked by a 2-bit band code through a 4:1 switch selector, a loss-trim array sets the gain at node A, a flipped voltage follower buffers the output, and a trimmable current reference biases the block.

The primitives draw with Magic's own paint, box and label commands from the sky130 rule values. Each one also returns an estimate of its parasitics before extraction, so that a cell can be sized before it is drawn.

## What is built

| Part | Source | State |
|---|---|---|
| mosrow, guardring, mirror, pair, resarray, mimcap | layout/primitives | generators with sample cells signed off in drc, lvs and pex, described in doc/primitives.md |
| decoder (2-to-4, active-low outputs) | layout/cells/decoder.tcl, xschem/decoder.sch | signed off in drc, lvs and pex |
| selector (4:1 Rf band selector) | layout/cells/selector.tcl, xschem/selector.sch | signed off in drc, lvs and pex, characterised in doc/selector.md |
| guard-ring check | checks/guardring.py | run on every cell that draws a pair or a mirror |
| gyrator core (active inductor) | xschem/gyrator.sch | schematic with hand analysis (analysis/report.md) and a first sizing study (doc/gyrator.md) |
| amplifier (common-gate input, gyrator, servo, loss trim, flipped follower) | xschem/amplifier.sch, xschem/losstrim.sch | schematic measured by the rf and bias testbenches at tt, ss_hot and ff_cold, described in doc/amplifier.md; not laid out |
| reference (constant-gm core, start-up, mirror legs, bias trim) | xschem/reference.sch | schematic measured by the startup and refmc testbenches, described in doc/reference.md; not laid out |
| bandamp (amplifier and reference) | xschem/bandamp.sch | the cell that the rf and bias testbenches run |
| trim routine | trim/search.tcl, trim/run.tcl | picks the bias and gain codes at one corner, inside the rf testbench or alone, and writes trim/codes.md; described in doc/trim.md |

The open items are listed in signoff/pending, and failing own tests that are known and kept are listed in tests/misses. CI prints both.

## Commands

You need Magic, Netgen, xschem, ngspice, KLayout, Tcl with tcllib, GNU make, and `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A.

| Command | What it does |
|---|---|
| `make` | builds every layout (build/mag, build/gds) and every schematic netlist (build/spice) from source |
| `make test` | runs the own tests in tests/ and then `signoff run signoff/bandamp.toml` |
| `make build/mag/selector.mag` | builds one cell and the subcells it draws |
| `tclsh benches/selector/calibrate.tcl` | refits the switch model that the resarray estimate reads (layout/primitives/switch_model.tcl) |
| `make extracted` | writes the extracted netlist of every sample cell to build/extracted with `signoff extract` |
| `make speed` | times the pair generator against the kit's device generator |
| `make analysis` | compares the gyrator hand analysis with ngspice and rewrites analysis/report.md |
| `signoff sim signoff/bandamp.toml rf --corner tt` | trims and measures the amplifier schematic at one corner (S-parameters, noise, supply, kick, P1dB) |
| `signoff sim signoff/bandamp.toml bias` | operating points at the lowest and highest bias codes, the servo step, and the 40-sample mismatch run |
| `signoff sim signoff/bandamp.toml startup` | the reference's start-up after a 100 µs supply ramp |
| `signoff sim signoff/bandamp.toml refmc --corner tt` | the reference's trim table and in_range, with 40 mismatch samples |
| `tclsh trim/run.tcl CORNER` | runs the trim routine on the bandamp schematic at one corner; `tclsh trim/run.tcl --report tt ss_hot ff_cold` then writes trim/codes.md |
| `tclsh study/trim/reach.tcl CORNER` | fc of every band code over all 32 bias codes and 4 gain codes at one corner; `tclsh study/trim/report.tcl tt ss_hot ff_cold ss_cold ff_cold_rchigh` writes trim/reach.md |
| `tclsh study/amplifier/noise.tcl N CORNER` | runs noise attempt N of the amplifier (doc/amplifier.md, Noise) |
| `tclsh study/amplifier/legs.tcl CORNER "L00 L01 L10 L11" CODE GAIN ROUNDS` | fits the selector legs at one corner and bias code |
| `tclsh study/amplifier/stability.tcl CORNER` | least Re(Y_A) over every bias and gain code at one corner |
| `tclsh study/amplifier/node_a.tcl CORNER CODE GAIN` | node A capacitance from the schematic and the generators' estimates |
| `tclsh study/amplifier/supply.tcl CORNER CODE GAIN` | supply current by branch |
| `tclsh study/amplifier/loss_legs.tcl` | the loss-trim legs with their switches at each corner |
| `tclsh study/gyrator/corners.tcl N` | runs sizing attempt N of the gyrator core at five corners (doc/gyrator.md) |
| `signoff sim signoff/bandamp.toml estimate --corner tt` | compares the generator estimates with the extracted netlists at one corner |
| `python3 checks/guardring.py GDS TOP` | checks that every pair and mirror in a GDS sits in a closed tap ring of the right type |

`signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. While rows of signoff/pending are still open the run ends with SIGNOFF OPEN, which CI accepts, and no release is cut.

Every ngspice run uses the kit's init (`set ngbehavior=hsa`, `set ng_nomodcheck`) and `set num_threads=1`. signoff gets these lines from `[spice] init` in signoff/bandamp.toml, and the project's own runs write them into their run folder as .spiceinit (lib/spice.tcl). Without the init, multi-finger devices bin by their total width, and without the last line ngspice-45 evaluates its models on two threads.

## Using the primitives

Source a generator in a Magic cell script and draw into the current cell. Coordinates are in nm on the 5 nm grid.

```tcl
load my_switch -silent
set row [assora::mosrow::draw pfet_01v8 1000 150 4 1]
set ring [assora::guardring::draw ntap {*}[dict get $row bbox]]
```

| Generator | Call |
|---|---|
| mosrow | `assora::mosrow::draw device w l fingers dummies ?iso?` (nfet_01v8, nfet_01v8_lvt, pfet_01v8) |
| guardring | `assora::guardring::draw ptap\|ntap\|iso x1 y1 x2 y2 ?clearance? ?width?` |
| mirror | `assora::mirror::draw name device w l units ratio ?dummies?` |
| pair | `assora::pair::draw name device w l units pattern ?dummies?` (abab, abba, 2x2) |
| resarray | `assora::resarray::draw name legs fingers side` (legs in nm of model length, side b or c) |
| mimcap | `assora::mimcap::draw units_x units_y unit_w unit_l` |

Each generator's `estimate_for`, called with the same arguments as its `draw`, returns the wiring capacitance of its signal nets in fF as Magic will extract it (for resarray, the two buses). It runs in plain tclsh through the shared model in layout/primitives/wiring.tcl. For the selector, `assora::resarray::ron corner width vgate vchannel vbody` gives a switch on-resistance in ohm, and `assora::resarray::node_caps geometry corner code` gives the capacitance in fF on nodes B and C with one leg on. A cell script in layout/cells sets its parameters and its `estimate` first and returns there when Magic is absent, so that benches can read them (see layout/cells/selector.tcl).

## Repository

| Folder | Contents |
|---|---|
| layout/primitives | one generator per primitive, the shared capacitance model, and the generated switch model |
| layout/cells | cell scripts that make builds |
| xschem | schematics, symbols, xschemrc, and the sample cells' SPICE schematics |
| benches | rf and bias testbenches of the amplifier, startup and refmc testbenches of the reference, binning, estimate, pair matching and speed benches, and the selector's characterisation |
| lib | ngspice runner with the kit's init, and the RF measurements (centre, S21 from node voltages, noise figure, kick ratio, compression) |
| trim | the trim routine, the reach tables' reader, and the generated reports codes.md and reach.md |
| checks | the guard-ring check |
| analysis | hand analysis of the gyrator core and its generated report |
| study | sizing studies |
| signoff | configuration, the locked limits and the pending list |
| tests | own tests, tests/cases, tests/faults, tests/misses |
| doc | design notes and the design review table |
