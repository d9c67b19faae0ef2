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

`make lib` extracts every cell with `signoff extract` and runs the characteriser `omber-char` on the extracted netlists, which prints each cell's characterisation time. `make lib-update` copies the Liberty into `lib/`, and is run and committed whenever a layout or a cell description in `char/` changes. `doc/characterisation.rst` describes the measurements. `make check-figures` simulates the leakage, energy, pin capacitance, setup and hold figures and the dmux4 select delays of the committed Liberty again with decks of another form (`tests/figures/`) and fails on any that disagrees, unless `signoff/pending` lists it. The latch's hold is simulated with GATE falling at 50 ps, at 0.6 ns (1 ns from rail to rail) and at its max_transition, and compared with the Liberty's hold table interpolated at each of those slews. `make check-keeper` compares the keeper bench of `omber12t__dmux4_1` with its leakage times time over the capacitance of its dynamic node, at sf, 125 C and 1.95 V, as "dmux4 benches", section "Keeper", describes. `make tile-sta` times the routed tile with OpenSTA on the committed Liberty (`tile/sta.tcl`, `tile/omber12t_tile.sdc`) and fails on negative slack, on a latch or dmux4 whose D pin has no timed path, on a dmux4 whose CLK low pulse OpenSTA does not check or whose pulse slack is negative, or on a negative borrowing margin. Its summary also names the cells that it leaves untimed because the Liberty lacks them. `make tile-connectivity` checks the tile netlist against the rules on domino outputs, dmux4 data inputs and footerless loops (`scripts/check_connectivity.py`, with the inputs declared low while CLK is low in `tile/omber12t_tile.domino`). `doc/tile.rst` describes the tile, the check and the rule that CLK is held high from power-up until the configuration is written.

The bit lines reach the configuration latches while they are transparent, so every latch path borrows time and its setup slack reads 0 however much room is left. The timing summary therefore also gives the borrowing margin, which is the max time borrow less the borrow taken, plus the slack. It is the least over every latch D pin, with D rising and falling read apart because their setup times differ, and the log ends with the full report of that path, whose `max time borrow` and `actual time borrow` lines the margin comes from. `make tile-sta` on the tile of 60 cells, with the dmux4 in the Liberty and the latch's setup and hold as tables over the GATE and D slews, printed:

```
sta: 40 of 40 latch D pins timed, worst setup slack 0.000 ns (borrowing margin 7.952 ns at cell_0_0/D fall), worst hold slack 0.242 ns, 8 of 8 dmux4 D pins timed, CLK low pulse slack 1.027 ns
```

The worst hold slack is that of a dmux4 output at its port. OpenSTA reads each latch's hold from its table at the slews that the word line and bit line have at that pin, and the least hold slack at a latch D pin is 11.704 ns, because the SDC holds the bit lines until the next word-line rise.

`make test` empties `build/` first, so every run starts from source. It runs the unit tests under ctest, rebuilds everything, characterises the cells, draws the generator test cells of `tests/cases/generator/` and judges them with `signoff run signoff/generator.toml --only drc,lvs,lef,abutment` (table in `doc/generator_cells.rst`), runs `signoff run signoff/omber12t.toml` whole and then the project's own checks (the tile's connectivity rules, router opens against `signoff/pending`, the second simulations, the keeper hand calculation, OpenSTA on a chain of four `dmux4` against ngspice (`tests/chain_cases.sh`), the one-deck comparison with the kit, the corner naming from the corners bench, and the tile's timing with the cases that must fail). It fails when signoff or any check fails, prints the time of each step and `signoff/pending`, and ends with two lines. The first says whether the checkout is healthy and names every step and check that failed, with the verdict of the whole signoff run:

```
health: healthy, every step and check passed (SIGNOFF OPEN)
health: NOT healthy, failed: unit tests, tile timing (SIGNOFF OPEN)
```

The last line is the count of our own tests as `tests: N passed, M failed`, where each project check counts as one test beside the ctest cases. A failed step that the later ones need (the C++ build, cells and views, the tile, characterisation) stops the run, which still ends with both lines and names the step where it stopped. `make bench` generates every library cell and every generator test cell on one core (20 times below 20 devices times the drive, 5 times below 60 and 3 times above) and prints a table from `scripts/bench_table.py` of the time per run, the sites against their lower bound, the rip-up rounds, the nets routed and the met1 tracks. CI runs `.ci/run`, which installs what the build needs and calls `make test`.

`make bench-values` writes the `dmux4` setup and CLK low pulse of the committed Liberty as ngspice parameters into `build/benches/dmux4_constraints.spice`, which the `setup_hold` bench reads, so it must run before `signoff sim signoff/omber12t.toml setup_hold`. `make` and `make test` run it. `doc/domino_timing.rst` gives that bench's figures and how OpenSTA times a chain of `dmux4` cells.

`make kit-deck`, which `make` runs after the Liberty, simulates our inverter, latch and domino MUX4 and the kit's `sky130_fd_sc_hd__inv_1`, `dlxbp_1` and `mux4_1` in one ngspice deck with the same models, slews and loads, and prints the delays and the supply and input energies that `doc/kit_comparison.rst` draws its conclusions from.

`omber-gen`, `omber-char` and `omber-specify` print their usage and defaults with `--help`. Bad input gets a one-line message and exit status 1, and a bad command line status 2. `omber-gen` exits 3 when it has written every view of a cell but left nets open. It names them on standard error, and the build lets that status through, because `scripts/check_opens.py` and signoff judge the open nets against `signoff/pending`. Cell, family, corner and library names that become file names may hold only letters, digits and underscores.

## Environment

Two variables and the locked specification must be in place besides the tools.

| Item | Holds | Read by | Default |
|---|---|---|---|
| `PDK_ROOT` | the folder that holds `sky130A` | Magic's rc file, the model includes of the ngspice decks of `omber-char` and of the second simulations, signoff | `/opt/pdk` |
| `FLOW_HOME` | the OpenROAD flow's `flow` folder, with `platforms/sky130hd` | the tile's place and route (`tile/pnr.tcl`), GDS merge and timing (`tile/sta.tcl`) | `/opt/orfs/flow` |
| locked specification | `../shared/lock/`, beside the project | `signoff lock` and the `lock` check of `signoff run` | none |

The defaults are where the kit and the flow lie on this machine. The Makefile exports both variables with them, and signoff falls back to the same ones, so `make` needs neither to be set. A tool started by hand does. Without `PDK_ROOT`, `omber-char` stops with `omber-char: PDK_ROOT is not set` and ngspice with `Error: Cannot read environmental variable PDK_ROOT`. When `PDK_ROOT` names a folder without the kit, make stops before it starts Magic:

```
*** PDK_ROOT is /nokit, which has no sky130A/libs.tech/magic/sky130A.magicrc.  Stop.
```

We stop there because Magic without its rc file falls back to a bare technology (`minimum`). `scripts/mag2views.tcl` then stops too, with `mag2views: Magic has loaded the technology minimum, not sky130A`, where it used to write empty GDS and LEF views and exit without an error. Without `FLOW_HOME`, `tile/pnr.tcl` stops with `can't read "::env(FLOW_HOME)": no such variable` and `tile/sta.tcl` with `sta: FLOW_HOME is not set`. A `FLOW_HOME` without the platform gives `[ERROR ORD-0001] /nokit/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef does not exist.` in place and route and `sta: cannot read /nokit/platforms/sky130hd/setRC.tcl` in timing.

The locked specification lies beside the project in `../shared/lock/` and is copied into it from the project's root with

```
rsync -rl --exclude pending ../shared/lock/ .
```

which puts `signoff/omber12t.limits.toml` in place. `signoff lock` and every `signoff run` compare the copy with the lock, and a copy that was changed or is missing fails with `fail files: 1 of 1 locked files are missing or changed: signoff/omber12t.limits.toml`. Without `../shared/lock` there is nothing to compare, so the check reads `N/A` (`there is no ../shared/lock, so nothing was compared`) and the copy goes unchecked. A checkout for sign-off must therefore have the lock beside it.

## Tools

The project needs `signoff`, the sign-off command, on PATH. Its last line decides:

| Last line | Meaning | Exit status |
|---|---|---|
| `SIGNOFF PASS` | every check passed, or had nothing to judge and says why (`N/A`). Only this is signed off. | 0 |
| `SIGNOFF OPEN` | every failing item is on `signoff/pending`. Not signed off. | 0 |
| `SIGNOFF PARTIAL` | a run with `--only` judged some checks and none failed off the pending list. It is no sign-off, whatever it judged. | 0 |
| `SIGNOFF FAIL` | an item failed that is not on `signoff/pending`, or a check could not run | 1 |
| `SIGNOFF ERROR` | the configuration cannot be read | 2 |

`make test` judges the generator test cells with an `--only` run, which ends in `SIGNOFF PARTIAL`, and the library with a whole run, which ends in `SIGNOFF OPEN` while `signoff/pending` holds rows. That file lists every open item with its reason, and no release is cut while it holds a row.

The build also uses these tools, found on this machine at:

| Tool | Path | Version |
|---|---|---|
| Magic | /usr/local/bin/magic | 8.3.629 |
| Netgen | /usr/local/bin/netgen | 1.5.321 |
| KLayout | /usr/local/bin/klayout | 0.30.8 |
| OpenROAD | /usr/local/bin/openroad | 26Q2 |
| OpenSTA | /usr/local/bin/sta | 3.1.0 |
| ngspice | /usr/local/bin/ngspice | 45 |
| Yosys | /usr/local/bin/yosys | 0.69 |
| Icarus Verilog | /usr/local/bin/iverilog | 13.0 |
| CMake | /usr/bin/cmake | 3.31.6 |
| g++ | /usr/bin/g++ | 12.4.0 |

The PDK is read from `$PDK_ROOT` and the tile's platform files from `$FLOW_HOME` (see Environment).

## Adding a drive

A drive of an existing cell is drawn from the family's netlist, which sizes its devices by `drive`. For an X2 inverter (`omber12t__inv_2` from `cells/inv.sp`), the steps run in this order, because each make target reads what the one before it wrote:

1. Add `inv_2` to `CELLS` in the Makefile and `omber12t__inv_2` to the cell list under `[library]` in `signoff/omber12t.toml`.
2. Write the characteriser's description `char/omber12t__inv_2.char` (for a drive of the inverter, that of `inv_1` with the name changed) and the function `verilog/models/omber12t__inv_2.v`.
3. Use the cell in `tile/omber12t_tile.v`. signoff's `routed` check fails on a library cell that the tile does not use (`uses/omber12t__inv_2: omber12t_tile has no instance of it`). The tile's rows are abutted cells of equal width, so a wider cell goes into every row (`pnr: 60 cells do not fill 4 rows of whole sites` otherwise). The second word-line inverter of each row will do.
4. `make library` draws the cell and writes its GDS and LEF, and `make lef-update` copies the LEF to `lef/`.
5. `make lib` extracts and characterises every cell, reading the area from the LEF, and `make lib-update` copies the Liberty to `lib/`.
6. `make verilog-update` writes the Verilog models from the committed Liberty, so it comes after `make lib-update`.
7. `make tile tile-sta` places, routes and times the tile, and `signoff run signoff/omber12t.toml` judges the whole library.
8. Commit the Makefile, the configuration, the description, the model, `lef/`, `lib/`, `verilog/` and the tile netlist. The cell's row in `signoff/pending` goes in the same commit.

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
| `benches/` | ngspice benches that signoff runs at every corner (`read`, `corners`, `keeper`, `chain`, `startup`, `setup_hold`) |
| `scripts/` | Magic Tcl, the test driver, and the project checks: tile connectivity, router opens, second simulations, keeper hand calculation, corner naming |
| `tile/` | the fabric tile netlist, its place-and-route and timing scripts and its constraints |
| `tests/` | test inputs of the generator (`cases/`), of `omber-specify` (`cases/specify/`), of `omber-char` (`cases/char/`), of the tile's timing (`cases/sta/`) and of the connectivity check (`cases/connectivity/`), decks of the second simulations (`figures/`), fixtures (`fixtures/`) and planted faults (`faults/`) |
| `doc/` | template, design review and other notes |
| `signoff/` | signoff configuration, a copy of the locked specification, and the pending list |
| `.ci/run` | the CI entry point |
