# busbar-bitcells

A dual-threshold 6T SRAM bitcell on SKY130 and the 8x8 and 16x16 arrays built from it. The two access
transistors are low-Vt (`nfet_01v8_lvt`) for read current, and the latch is standard-Vt (`nfet_01v8`,
`pfet_01v8`) to keep leakage and retention where they are in a plain cell. Every layout is drawn under
ordinary logic rules by our own Magic Tcl primitives in `lib/primitives/`, extracted, and signed off over
the specification's corners.

The bitline periphery of the 16x16 bank is being added cell by cell, signed off in
`signoff/periphery.toml`. `precharge` holds two `pfet_01v8` pull-ups and an equalizer on the array's
column pitch. `column_mux` joins one group of four columns to a data-line pair through a transmission
gate on each bitline, whose `pfet_01v8` is sized for the cell's read current in current-mode sensing.
Each has its strap cell. `sense_amp` reads one mux group: data-line loads, two resistive stages with
their output offset stored on MIM capacitors, a strobed latch and an output stage that holds DOUT, with
two `nfet_01v8` quenchers across its first stage (`doc/sense_amp.rst`). Its open rows stand in
`signoff/pending`.

## Set-up

| Command | What it does |
|---|---|
| `make` | builds every layout, schematic netlist, bench deck and LEF view into `build/`, then runs sign-off |
| `make test` | runs the project's own tests and every sign-off run that CI needs, and prints `signoff/pending` |

Other targets:

| Command | What it does |
|---|---|
| `make characterise` | runs the full forms of the bitcell benches (finer steps than CI) on the extracted netlists and prints the read-current gain table |
| `make mc SAMPLES=N` | read SNM over N fixed-seed mismatch samples at tt (default 200), with its mean, sigma and mean minus four sigma |
| `make netlist-check` | runs the 16x16 pattern on Magic's full netlist at ss, 1.4 V, 125 °C and ff, 1.95 V, -40 °C and compares every sampled bitline with the last sign-off run, which simulates our own netlist (`arrays/ground_coupling.tcl`); they must agree within 2 mV. `make test` runs it |
| `make bank-budget` | times one bank-sized run (12 cycles of 5 ns) of the 16x16 behind ideal periphery stand-ins on one core, outside CI |
| `make crossings` | runs each block's shortest bench past the sign-off grid, outside CI, and writes the tables of `doc/corner_crossings.rst` |
| `make sizing` | prints the hand-equation sizing of the bitcell; `make sizing WRITE=--write` writes the sizes into `cells/bitcell_dvt/params.tcl` |
| `make mux-sizing` | prints the hand-equation sizing of the column mux's read pfet from the read droop; `WRITE=--write` writes its width into `cells/column_mux/params.tcl` |
| `make sense-sizing` | prints the sense amplifier's hand sizing: the data-line budget and the loads that hold it, the headroom, the gains and the 10 uA delay, where the quenchers conduct, and the faults' depths; `WRITE=--write` writes the loads' width into `cells/sense_amp/params.tcl` |
| `make constants` | measures the device constants that the sizings use again from the kit's models |
| `make update-lef` | copies freshly built LEF views over the committed ones in `lef/` after a layout change |

The own tests are `tests/test_*.tcl`, run by `tclsh tests/run.tcl` (or `make tests`). A failing case listed in
`tests/misses` is printed as a known miss and does not fail the run.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | layouts, extraction, LEF |
| Netgen | LVS (through `signoff`) |
| ngspice 45 | every bench |
| xschem 3.4 | schematics and benches |
| KLayout 0.30 | the kit's DRC deck (through `signoff`) |
| tclsh 8.6 with tcllib | project scripts and tests |
| `signoff` | the project's sign-off |

The SKY130 PDK is expected in `$PDK_ROOT` (default `/opt/pdk`, with `sky130A`).

## Sign-off

`signoff` is the sign-off tool that this project needs. It judges what `make` has built: DRC in the kit's
KLayout deck and Magic's full rules, LVS, extraction, LEF views, and every row of the specification on the
extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`, which holds everything not met or not
built yet, each with its reason.

The limits live in the locked files `signoff/*.limits.toml`, copied unchanged from the specification. The
project's configurations (`signoff/bitcell.toml` and the others) include them.

## Layout of the repository

| Path | Contents |
|---|---|
| `lib/primitives/` | Magic Tcl layout primitives |
| `cells/NAME/` | parameters, layout script, schematic and symbol of each cell |
| `cells/bitcell_dvt/` | also the scripts that serve only the bitcell: hand-equation sizing and the device constants it reads, the post scripts of the write-trip, N-curve, read-current and DRV benches, the read-current gain table, the mismatch summary, and the run of the kit's SRAM cell beside ours |
| `arrays/` | array sizes, the tiling script, the schematic generator, the generated array schematics and symbols, and the scripts that serve only the arrays (pattern writer and checker, word-line delay bench and check, RC hand figures, wiring corners, the check of the behavioural model against the pattern runs, the 16x16's simulation netlist and its check against Magic's) |
| `cells/precharge/` | also the precharge bench's hand figure (`hand_figure.tcl`) |
| `cells/column_mux/` | also the mux's sizing script, the deck of its device constants, the generator of its schematic and symbol, and the hand figures of its benches (`hand_figure.tcl`) |
| `cells/sense_amp/` | also the amplifier's sizing script and the decks of its device constants, the generators of its schematics and symbols and of its three benches, the post scripts of the sense and quench benches, and the topology study's prototype decks (`study/`) |
| `bank/` | the bank's budget deck with ideal periphery stand-ins (`make bank-budget`) |
| `benches/` | xschem testbenches |
| `lef/` | committed LEF views and the row sites |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tools/` | scripts that several blocks share: Magic batch driver, LEF writer, row site writer, SNM measure, schematic gate, datasheet and its plots, corner-crossing tables, GDS layer lister and the writer of parameter fault patches |
| `tests/` | own tests (`tests/run.tcl`), their inputs and the deliberate-bug patches |
| `doc/` | design notes and the design review table |
