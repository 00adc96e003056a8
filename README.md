# foyer-trip

foyer-trip is a self-calibrating clocked comparator slice in SKY130 that flags droop on a 1.8 V processor rail on every cycle of a 400 MHz clock. A res_high_po divider halves the rail, and a double-tail dynamic comparator compares the half against a 0.85 V reference on each rising clock edge. An SR latch holds the decision, so FLAG is high while the rail is below 1.70 V. At reset release a successive-approximation search shorts both comparator inputs to the reference and finds the sign-plus-five-bit trim code that cancels the comparator's offset. The trim is a binary-weighted array of NMOS branches on the preamplifier's integrating nodes. The slice is built with the kit's 1.8 V devices for a VDD of 1.62 to 1.98 V and a junction temperature of 0 to 100 C.

```
RAIL ──[divider]── TAP ──┐
                         [input_mux]── INP ──┐
VREF ────────────────────┘    │   └──── INN ─[core: comparator]── OUTP/OUTN ─[output_latch]── FLAG
                              │             DIP/DIN/TAIL│
                             CAL            [core: trim_array]── SIGN, MAG[4:0], HALF
CLK, RST_N ─────────────────[cal_search]─────────────────────────────────────────── DONE
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RAIL | analog in | rail under watch, 1.8 V nominal; feeds the divider only |
| VREF | analog in | 0.85 V reference, from a source of up to 1 kOhm |
| CLK | in | 400 MHz, 50% duty; high is evaluation, low is reset |
| RST_N | in | active low; calibration starts when it is released |
| FLAG | out | high when RAIL/2 < VREF at the last rising edge; drives 20 fF |
| DONE | out | high once the trim code is held; FLAG is valid from the second rising edge after DONE |

## Using the slice

Hold RST_N low while VDD, RAIL and VREF come up. Calibration starts when RST_N is released, and DONE rises 44 clocks later. In the last six of them CAL is low and the code is final, while the mux charges INP from a copy of RAIL/2 so that INP brings TAP's own level when it joins TAP at DONE. FLAG is valid from the second rising edge after DONE.

TAP and INN's reference REFN sit behind about 34 kOhm and 3.5 pF. The benches release RST_N 150 ns after VDD, when REFN is still 1.2 to 1.4 mV from VREF and settling with a time constant of about 150 ns, so the minimum reset time for a trim within 0.1 mV is not yet stated (see `signoff/pending`).

## Results

All figures below are from the clean-clone CI run of commit 46d8345 on 2026-12-25, and the run of commit f88a045 on 2026-12-26 gave each of them again (`.ci/run`, which ends with `signoff run signoff/foyer_trip.toml` and `signoff run signoff/core.toml`, both SIGNOFF OPEN). Every slice bench simulates the extracted core (capacitance only) with the divider, mux, output latch and logic from their schematics and netlists. The core's own delay row simulates the extracted core alone. Corners: tt is 1.80 V and 27 C, ss is 1.62 V and 0 C with high R and C, ff is 1.98 V and 100 C with low R and C. Mismatch rows use 20 fixed seeds at each corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Wrong flags from reset through 100 cycles, overdrive beyond 4 mV (slice) | 0 | 0 of 82 | 0 of 83 | 0 of 82 | met |
| The same at typical alone (slice, flag_typical) | 0 | 0 of 82 | | | met |
| Wrong flags against RAIL/2 and VREF through four rail steps (slice, own row) | 0 | 0 of 78 | 0 of 78 | 0 of 78 | met |
| Wrong flags from one clock after 1 ns rail steps (railstep, own row) | 0 | 0 of 72 | 0 of 72 | 0 of 72 | met |
| Clock to FLAG delay, 5 mV, 20 fF (delay) | at most 1.1 ns | 0.693 ns | 1.047 ns | 0.545 ns | met |
| Clock to FLAG delay, 1 mV (delay, stretch) | at most 1.2 ns | 0.832 ns | 2.004 ns | 0.625 ns | missed at ss |
| Clock to OUTP/OUTN, 5 mV, core alone (core_delay, signoff/core.toml) | plan: 0.55 ns | 0.451 ns | 0.685 ns | 0.368 ns | open at ss |
| Residual offset after calibration, worst of those that read (offset) | at most 2.5 mV | 2.07 mV (19 of 20 read) | 8.81 mV | 3.13 mV (18 of 20 read) | open |
| Residual offset, stretch (offset) | at most 1.5 mV | 2.07 mV | 8.81 mV | 3.13 mV | missed (stretch) |
| Pre-trim offset sigma (offset, reported only) | none | 16.9 mV | 22.7 mV | 15.4 mV | no figure from signoff |
| Residual on RAIL/2 against the reference (offset, own row) | at most 2.5 mV | 4.14 mV | 10.0 mV | 2.96 mV | open |
| Trim range, smaller end (trim, 100 Ohm drive) | at least 40 mV | 53.4 mV | 44.4 mV | 66.5 mV | met |
| Largest code step (trim, 100 Ohm drive) | at most 2.5 mV | 2.01 mV | 1.71 mV | 2.46 mV | met |
| Wrong-way code steps (trim, 100 Ohm drive) | 0 | 0 | 0 | 0 | met |
| Half branch, farther sign from 0.5 LSB (trim, own row) | 0.35 to 0.65 LSB | 0.42 | 0.44 | 0.46 | met |
| Largest code step through the slice's networks (trim_slice, outside CI) | at most 2.5 mV | 3.04 mV | 4.83 mV | 3.49 mV | missed |
| Clocks from reset release to DONE (slice) | at most 64 | 44 | 44 | 44 | met |
| Power after DONE, divider and logic included (power) | at most 0.4 mW | 0.499 mW | | | open |
| Pre-trim read-out, TAP held 10 mV above VREF (stub, own row) | within 0.1 mV | 0.097 mV | | | met |
| Trip after power-up and DONE, worst rail level, comparator input (startup, own row) | at most 2.5 mV | 0.48 mV | 1.08 mV | 0.45 mV | met |
| The same on RAIL/2 (startup, own row) | at most 2.5 mV | 1.44 mV | 2.30 mV | 0.64 mV | met |
| Overlap of the decisions after DONE, worst rail level (startup, own row) | at most 0.2 mV | 0.57 mV | 0.54 mV | 0.49 mV | open |
| Nodes off their level at reset release, 150 ns (startup, own row) | at most 0.1 mV | 1.19 mV | 0.95 mV | 1.38 mV | open |
| Normal-mode trip on RAIL/2 against the input's, codes +-31 (kickback, own row) | at most 0.3 mV | 4.25 mV | 2.61 mV | 5.96 mV | open |
| Core area (signoff/core.toml) | none | 38,838 um2 | | | reported |
| Model delay at 5 mV against the transistors (model) | at most 15 % | 0.12 % | 4.27 % | 0.05 % | met |
| Failed checks of the logic bench (logic, RTL) | 0 | 0 | | | met |
| Unknown outputs after reset in Icarus (logic, RTL) | 0 | 0 | | | met |
| Clocks from reset release to DONE (logic, RTL) | at most 64 | 44 | | | met |
| Routing and antenna violations of cal_search (flow) | 0 | 0 | | | met |
| Setup and hold slack at the slow corner, 5 % derate (flow) | at least 0 ns | 0.078 and 0.143 ns | | | met |
| Setup and hold slack at the fast corner, 5 % derate (flow) | at least 0 ns | 0.909 and 0.111 ns | | | met |

Every transistor figure is from the extracted core, the model row compares the model with the extracted core at each corner, the logic rows simulate the RTL, and the flow rows time the routed cal_search at the kit's ss_100C_1v60 and ff_n40C_1v95 libraries. The trim_slice figures are from `make trim-slice` runs of commit 747d135, in which the divider's upper MIM was still 29.6 um, and it is not part of CI. Three offset runs give no figure because their decisions after DONE overlap by more than 0.2 mV (see `doc/failures.rst`), so signoff prints no pre-trim sigma; the sigmas in the table are taken over the runs that read (19, 20 and 18), from their post logs. What is open, and why, is in `signoff/pending`. The datasheet, `doc/datasheet.rst`, gives the same figures with the model's and its curves, and `doc/yield.rst` the model's calibration-yield record.

The clean-clone CI run of commit f88a045 (`.ci/run` with CI=true and an empty HOME, on 8 cores) took 1515 s and 151 minutes of user CPU, and gave every figure of the table as the run of 46d8345 did. The runs before it took 173 to 235 minutes with ngspice's default Sparse solver, the last of them over the 200 minutes that a 2-core machine allows; every CI bench now solves with KLU, which took 57 to 70 % of Sparse's CPU time in the runs timed (`doc/failures.rst`). By the run folders' times in the f88a045 run, the offset bench's 60 runs take about 72 minutes, the trim bench 16, the slice bench 11, the startup bench 11 and the kickback bench 10.

## Layout

The core (comparator and trim array) is drawn by `layout/core.tcl`, a Magic script that reads every device's size and count from the netlists that xschem writes, and is DRC and LVS clean. The pair and the trim units form one array of eight rows, split left and right of a centre tap column: a dummy row, two pair rows, two trim rows that carry both signs side by side, two pair rows and a dummy row, with the halves ordered so that the array looks the same turned half a turn with DIP and DIN swapped. Every half row has a dummy at both ends, each bit's trim units are spread along the two trim rows, and TAIL runs along the middle of each row. DIP, DIN, TAIL, INP and INN leave the array on short spines at the centre. The array has a tap ring of its own, apart from the comparator's NMOS ring above it and the PMOS well above that. The gate drivers stand in ringed columns at both sides, with their kick and hold MIMs over their own rows and never over DIP or DIN. DIP and DIN carry 30.7 fF of wiring each, equal to the attofarad, and TAIL 49 fF. The core is 5,800 um2 (a bounding box of 95 x 61 um), and every slice bench simulates its extraction with capacitance only.

![Core layout](doc/core_layout.png)

## Building and testing

You need the tool `signoff`, which is the project's sign-off: it simulates the benches at the corners and judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The kit, ngspice, xschem, Magic, Icarus Verilog and Yosys must be installed, with `PDK_ROOT` pointing at the kit.

| Command | What it does |
|---|---|
| `make` | builds the netlists from the schematics and the logic from its SystemVerilog, draws the core, runs the slice bench at tt and writes `build/slice_tt.png` |
| `make test` | runs the Python tests and `signoff run` on every configuration in `signoff/` (`foyer_trip.toml`, the slice, and `core.toml`, the drawn core alone) |
| `make flow` | runs the stock OpenROAD flow on cal_search into `build/flow/` and writes its routed netlist, which the slice benches simulate (part of `make logic`) |
| `make layout` | draws the core with Magic into `build/layout/core.gds`; `make doc/core_layout.png` redraws its picture |
| `make blocks` | runs the block benches at tt, ss and ff through `benches/blocks.toml` |
| `make trim-slice` | runs the trim bench through the slice's own input networks at tt, ss and ff (about 40 minutes of CPU a corner) |
| `make crossings` | runs each block's shortest bench at the crossings of `doc/crossings.rst` |
| `make yield` | runs the model bench at tt, ss and ff and the model's calibration-yield record of 10,000 dies a corner (`doc/yield.rst`) |
| `make logic-bench` | runs the logic bench alone: the cocotb bench of cal_search and its Icarus reset test |
| `make plots` | draws the datasheet's curves into `doc/` from the last `make test` |

`make` and `make test` expect the Python packages of `requirements.txt` in `.venv`, which `.ci/run` creates. CI runs `.ci/run`, which installs what the build uses, calls `make test`, prints `signoff/pending` and ends with the CPU time that it used. The targets after `make layout` are not part of CI, but the logic bench and the model bench also run in CI as benches of `foyer_trip.toml`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: divider, input_mux, comparator, trim_array, output_latch, and core (comparator and trim array) |
| layout/ | `core.tcl`, the Magic script that draws the core, and the script of its picture |
| spice/ | `foyer_trip.spice`, the top level |
| rtl/ | `cal_search.sv`, the start-up search |
| benches/ | ngspice decks, their measurement scripts, the co-simulation wrappers and the configurations of the benches outside CI |
| flow/ | the stock OpenROAD flow of cal_search (`run.sh`, its configuration and constraints) and the writer of its routed netlist as kit cells |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| model/ | the comparator model (offset, trim transfer, delay, noise estimate), the Python reference of the search and the calibration-yield record |
| tests/ | pytest tests of the measurements and the model, and the planted faults in `tests/faults/` |
| doc/ | datasheet, design review table, design failure notes, crossings, yield record and plots |

The comparator, trim array and core sheets and their symbols are typed out by `xschem/core_schematics.py`; edit that script, not the sheets.
