# omber12t

omber12t is a SKY130 standard-cell library for the logic and routing of an embedded FPGA fabric, on a 12-track template of our own (site `unit12t`, 0.46 x 4.08 um). Every cell is drawn by our C++ generator `omber-gen` from its transistor netlist. The LUT read path is a footerless dual-Vt domino wide-OR, built in a standard and a LECTOR style.

## Build

```
make          # tools, library, tile and Liberty, into build/
make test     # unit tests, full rebuild, signoff, then signoff/pending
make bench    # generator timing on one core, as a table in build/bench/
make gentest  # generator test cells at drives 1, 2 and 4 (the large ones at 1), into build/gentest/
```

`make lef-update` copies the LEF that Magic writes into `lef/`, where signoff's `rebuilt` check compares it with the next build. Run it and commit the result whenever a cell's layout changes. `make verilog-update` does the same for the Verilog models in `verilog/`, which `omber-specify` writes from the functions in `verilog/models/` and the Liberty file. Run it whenever either changes.

`make lib` extracts every cell with `signoff extract` and runs the characteriser `omber-char` on the extracted netlists, which prints each cell's characterisation time. `make lib-update` copies the Liberty into `lib/`, and is run and committed whenever a layout or a cell description in `char/` changes. `doc/characterisation.rst` describes the measurements. `make check-figures` simulates the leakage, energy, pin capacitance and setup figures of the committed Liberty again with decks of another form (`tests/figures/`) and fails on any that disagrees, unless `signoff/pending` lists it. `make tile-sta` times the routed tile with OpenSTA on the committed Liberty (`tile/sta.tcl`, `tile/omber12t_tile.sdc`) and fails on negative slack or on a latch whose D pin has no timed path.

`make test` runs the unit tests under ctest, rebuilds everything from source, characterises the cells, draws the generator test cells of `tests/cases/generator/` and judges them with `signoff run signoff/generator.toml --only drc,lvs,lef,abutment` (table in `doc/generator_cells.rst`), runs `signoff run signoff/omber12t.toml` whole and then the project's own checks (router opens against `signoff/pending`, the second simulations, the corner naming from the corners bench, and the tile's timing with the cases that must fail). It fails when signoff or any check fails, prints the time of each step and `signoff/pending`, and ends with the count of our own tests as `tests: N passed, M failed`, where each project check counts as one test beside the ctest cases. `make bench` generates every library cell and every generator test cell on one core (20 times below 20 devices times the drive, 5 times below 60 and 3 times above) and prints a table from `scripts/bench_table.py` of the time per run, the sites against their lower bound, the rip-up rounds, the nets routed and the met1 tracks. CI runs `.ci/run`, which installs what the build needs and calls `make test`.

## Tools

The project needs `signoff`, the sign-off command, on PATH. Its last line decides. Only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item is on `signoff/pending`. That file lists every open item with its reason, and no release is cut while it holds a row.

The build also uses these tools, found on this machine at:

| Tool | Path | Version |
|---|---|---|
| Magic | /usr/local/bin/magic | 8.3.629 |
| Netgen | /usr/local/bin/netgen | 1.5.321 |
| KLayout | /usr/local/bin/klayout | 0.30.8 |
| OpenROAD | /usr/local/bin/openroad | 26Q2 |
| ngspice | /usr/local/bin/ngspice | 45 |
| Yosys | /usr/local/bin/yosys | 0.69 |
| Icarus Verilog | /usr/local/bin/iverilog | 13.0 |
| CMake | /usr/bin/cmake | 3.31.6 |
| g++ | /usr/bin/g++ | 12.4.0 |

The PDK is read from `$PDK_ROOT` and the tile's platform files from `$FLOW_HOME`, where they lie.

## Layout

| Path | Contents |
|---|---|
| `cells/` | SPICE netlists of each cell family |
| `src/` | `omber-gen`, `omber-specify` in `src/specify/` and `omber-char` in `src/char/` |
| `char/` | the characteriser's description of each cell: pins, arcs, constraints and leakage states |
| `template/` | the template and rule values the generator reads |
| `lef/` | cell and site LEF |
| `lib/` | Liberty at tt, written by `omber-char` |
| `verilog/` | Verilog models of the cells, generated from the functions in `verilog/models/` and the Liberty file |
| `benches/` | ngspice benches that signoff runs at every corner (`read`, `corners`) |
| `scripts/` | Magic Tcl, the test driver, and the project checks: router opens, second simulations, corner naming |
| `tile/` | the fabric tile netlist, its place-and-route and timing scripts and its constraints |
| `tests/` | test inputs of the generator (`cases/`), of `omber-specify` (`cases/specify/`) and of `omber-char` (`cases/char/`), decks of the second simulations (`figures/`), fixtures (`fixtures/`) and planted faults (`faults/`) |
| `doc/` | template, design review and other notes |
| `signoff/` | signoff configuration, a copy of the locked specification, and the pending list |
| `.ci/run` | the CI entry point |
