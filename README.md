# Assora

Assora is a layout-primitive library for Magic, written in Tcl, and a band-selectable active-inductor amplifier for the SKY130 1.8 V devices that is built from it. The amplifier has no spiral inductor: a common-gate input stage drives a gyrator load whose feedback resistor is picked by a 2-bit band code through a 4:1 switch selector, a source follower buffers the output, and a trimmable current reference biases the block.

The primitives draw with Magic's own paint, box and label commands from the sky130 rule values. Each one also returns an estimate of its parasitics before extraction, so that a cell can be sized before it is drawn.

## What is built

| Part | Source | State |
|---|---|---|
| mosrow, guardring, resarray | layout/primitives | generators with sample cells signed off in drc, lvs and pex |
| decoder (2-to-4, active-low outputs) | layout/cells/decoder.tcl, xschem/decoder.sch | signed off in drc, lvs and pex |
| selector (4:1 Rf band selector) | layout/cells/selector.tcl, xschem/selector.sch | signed off in drc, lvs and pex, characterised in doc/selector.md |
| amplifier, reference | | not built yet |

The open items are listed in signoff/pending, and failing own tests that are known and kept are listed in tests/misses. CI prints both.

## Commands

You need Magic, Netgen, xschem, ngspice, KLayout, Tcl with tcllib, GNU make, and `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A.

| Command | What it does |
|---|---|
| `make` | builds every layout (build/mag, build/gds) and every schematic netlist (build/spice) from source |
| `make test` | runs the own tests in tests/ and then `signoff run signoff/bandamp.toml` |
| `make build/mag/selector.mag` | builds one cell and the subcells it draws |
| `tclsh benches/selector/calibrate.tcl` | refits the switch model that the resarray estimate reads (layout/primitives/switch_model.tcl) |
| `signoff sim signoff/bandamp.toml estimate --corner tt` | compares the selector estimate with its extracted netlist at one corner |

`signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. While rows of signoff/pending are still open the run ends with SIGNOFF OPEN, which CI accepts, and no release is cut.

Every ngspice run uses the kit's init (`set ngbehavior=hsa`, `set ng_nomodcheck`). signoff gets it from `[spice] init` in signoff/bandamp.toml, and the project's own runs copy the kit's spinit into their run folder as .spiceinit (lib/spice.tcl). Without it, multi-finger devices bin by their total width.

## Using the primitives

Source a generator in a Magic cell script and draw into the current cell. Coordinates are in nm on the 5 nm grid.

```tcl
load my_switch -silent
set row [assora::mosrow::draw pfet_01v8 1000 150 4 1]
set ring [assora::guardring::draw ntap {*}[dict get $row bbox]]
```

| Generator | Call | Returns |
|---|---|---|
| mosrow | `assora::mosrow::draw device w l fingers dummies` (nfet_01v8, nfet_01v8_lvt, pfet_01v8) | bbox, source, gate and drain bar positions |
| guardring | `assora::guardring::draw ptap\|ntap x1 y1 x2 y2 ?clearance? ?width?` | outer and inner edges, metal1 band |
| resarray | `assora::resarray::draw name legs fingers side` (legs in nm of model length, side b or c) | bands, buses and pins |

The resarray estimate runs in plain tclsh. `assora::resarray::ron corner width vgate vchannel vbody` gives a switch on-resistance in ohm, and `assora::resarray::node_caps geometry corner code` gives the capacitance in fF on nodes B and C with one leg on. A cell script in layout/cells may end its parameter block with a return when Magic is absent, so that benches can read its parameters (see layout/cells/selector.tcl).

## Repository

| Folder | Contents |
|---|---|
| layout/primitives | one generator per primitive, and the generated switch model |
| layout/cells | cell scripts that make builds |
| xschem | schematics, symbols, xschemrc, and the sample cells' SPICE schematics |
| benches | binning bench and the selector benches |
| lib | ngspice runner with the kit's init |
| signoff | configuration, the locked limits and the pending list |
| tests | own tests, tests/cases, tests/faults, tests/misses |
| doc | design notes and the design review table |
