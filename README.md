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
| CLK | in | 400 MHz, 50% duty; high is evaluation, low is reset; a clock buffer in the slice derives the core's clock from it |
| RST_N | in | active low; calibration starts when it is released |
| FLAG | out | high when the decision at the last rising edge found RAIL/2 < VREF; drives 20 fF |
| DONE | out | high once the trim code is held; FLAG is valid from the second rising edge after DONE when REFN had settled at reset release (see Using the slice) |

## Using the slice

Hold RST_N low while VDD, RAIL and VREF come up. Calibration starts when RST_N is released, and DONE rises 44 clocks later. In the last six of them CAL is low and the code is final, while the mux charges INP from a copy of RAIL/2 so that INP brings TAP's own level when it joins TAP at DONE. FLAG is valid from the second rising edge after DONE, provided that REFN had settled when RST_N was released (below).

Each comparator input carries a 1 pF hold capacitor inside the mux switches, so the comparator's kick stays on that capacitor in calibration and in normal operation alike, and calibration removes the offset that normal operation sees.

TAP and INN's reference REFN sit behind about 34 kOhm and 4.4 pF, a time constant of about 150 ns. In the startup bench VREF sits at 0.85 V from the operating point and only VDD ramps, so REFN starts near VREF. At 150 ns after VDD, where the benches release RST_N, REFN is then still 0.74 mV (ss) to 1.22 mV (ff) from VREF (results table), so allow at least 550 ns from VDD valid to the release of RST_N for a trim within 0.1 mV of the settled one. That figure is an estimate from the startup bench's REFN error at 150 ns; no bench yet releases RST_N that late (see `signoff/pending`).

These 550 ns are enough only when VREF was valid, and REFN settled, before VDD came up. When VREF comes up with VDD, REFN starts from 0 V and is charged only through its string, because INN sits on VREF itself during calibration. In that case hold RST_N low for about nine time constants after VREF is valid (0.85 V down to 0.1 mV, about 1.35 us, an estimate from the time constant that no bench has run). After a 550 ns reset, the time constant alone leaves REFN, and with it FLAG's threshold on RAIL/2, several millivolts off when DONE rises, so FLAG is not valid from the second rising edge after DONE.

The threshold follows a change of VREF through the same network: after a 5 % step of VREF it lags by up to 42 mV and comes within 1 mV after the time that the datasheet states.

## Results

All figures below are from the clean-clone CI run of commit 86785a9 on 2026-12-26 (`.ci/run` with CI=true and an empty HOME, which ends with `signoff run signoff/core.toml` and `signoff run signoff/foyer_trip.toml`). Every slice bench simulates the extracted core (capacitance only) with the divider, mux, output latch and logic from their schematics and netlists. The core's own delay row simulates the extracted core alone. Corners: tt is 1.80 V and 27 C, ss is 1.62 V and 0 C with high R and C, ff is 1.98 V and 100 C with low R and C. Mismatch rows use 20 fixed seeds at each corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Wrong flags from reset through 100 cycles, overdrive beyond 4 mV (slice) | 0 | 0 of 82 | 0 of 83 | 0 of 82 | met |
| The same at typical alone (slice, flag_typical) | 0 | 0 of 82 | | | met |
| Wrong flags against RAIL/2 and VREF through four rail steps (slice, own row) | 0 | 0 of 78 | 0 of 78 | 0 of 78 | met |
| Wrong flags from one clock after 1 ns rail steps (railstep, own row) | 0 | 0 of 72 | 0 of 72 | 0 of 72 | met |
| Clock to FLAG delay (core clock, after the clock buffer), 5 mV, 20 fF (delay) | at most 1.1 ns | 0.628 ns | 0.993 ns | 0.481 ns | met |
| Clock to FLAG delay (core clock, after the clock buffer), 1 mV (delay, stretch) | at most 1.2 ns | 0.707 ns | 1.256 ns | 0.524 ns | missed at ss |
| Clock to OUTP/OUTN, 5 mV, core alone (core_delay, signoff/core.toml) | design budget 0.55 ns | 0.431 ns | 0.702 ns | 0.330 ns | open at ss |
| Residual offset after calibration, worst of 20 (offset) | at most 2.5 mV | 1.16 mV | 1.98 mV | 1.22 mV | met |
| Residual offset, stretch (offset) | at most 1.5 mV | 1.16 mV | 1.98 mV | 1.22 mV | missed at ss (stretch) |
| Pre-trim offset sigma (offset, reported only) | none | 12.2 mV | 13.3 mV | 10.9 mV | reported |
| Residual on RAIL/2 against the reference (offset, own row) | at most 2.5 mV | 1.79 mV | 2.21 mV | 2.41 mV | met |
| Trim range through the calibration path, smaller end (trim) | at least 40 mV | 50.8 mV | 44.3 mV | 61.4 mV | met |
| Largest code step (trim) | at most 2.5 mV | 1.93 mV | 1.69 mV | 2.33 mV | met |
| Wrong-way code steps (trim) | 0 | 0 | 0 | 0 | met |
| Half branch, farther sign from 0.5 LSB (trim, own row) | 0.35 to 0.65 LSB | 0.56 | 0.60 | 0.58 | met |
| Clocks from reset release to DONE (slice) | at most 64 | 44 | 44 | 44 | met |
| Power after DONE, divider and logic included (power) | at most 0.4 mW | 0.431 mW | | | open |
| Pre-trim read-out, TAP held 10 mV above VREF (stub, own row) | within 0.1 mV | 0.029 mV | | | met |
| Trip after power-up and DONE, worst rail level, comparator input (startup, own row) | at most 2.5 mV | 0.15 mV | 2.03 mV | 0.18 mV | met |
| The same on RAIL/2 (startup, own row) | at most 2.5 mV | 1.69 mV | 0.76 mV | 1.51 mV | met |
| Overlap of the decisions after DONE, worst rail level (startup, own row) | at most 0.2 mV | 2.13 mV | 2.50 mV | 1.74 mV | open |
| Nodes off their level at reset release, 150 ns (startup, own row) | at most 0.1 mV | 0.98 mV | 0.74 mV | 1.22 mV | open |
| Normal-mode trip on RAIL/2 against the input's, codes 0 and +-31 (kickback, own row) | at most 0.3 mV | not read | not read | not read | open |
| Core area (signoff/core.toml) | none | 5,800 um2 | | | reported |
| Model delay at 5 mV against the transistors (model) | at most 15 % | 0.08 % | 1.21 % | 0.33 % | met |
| Failed checks of the logic bench (logic, RTL) | 0 | 0 | | | met |
| Unknown outputs after reset in Icarus (logic, RTL) | 0 | 0 | | | met |
| Clocks from reset release to DONE (logic, RTL) | at most 64 | 44 | | | met |
| Routing and antenna violations of cal_search (flow) | 0 | 0 | | | met |
| Setup and hold slack at the slow corner, 5 % derate (flow) | at least 0 ns | 0.078 and 0.143 ns | | | met |
| Setup and hold slack at the fast corner, 5 % derate (flow) | at least 0 ns | 0.909 and 0.111 ns | | | met |

Every transistor figure is from the extracted core, the model row compares the model with the extracted core at each corner, the logic rows simulate the RTL, and the flow rows time the routed cal_search at the kit's ss_100C_1v60 and ff_n40C_1v95 libraries. The trim rows read the trim through the mux in calibration, as the search applies it, with the input split across both pins. Every one of the 60 offset runs reads. The make targets outside CI (`make trim-slice`, `make crossings`, `make blocks`) have not been rerun on this core; their last figures are in `doc/crossings.rst` and `signoff/pending`. What is open, and why, is in `signoff/pending`. The datasheet, `doc/datasheet.rst`, gives the same figures, and `doc/yield.rst` the model's calibration-yield record, which has not been rerun on this core.

The table was written from the run folders of that CI run before it had ended: the kickback bench, the planted faults and the CPU time were still to come, so their figures are not in the table. At ff the run's model bench stopped at its first time step ("timestep too small" at a shift source of the reset group) when it read the trip points through the calibration path. The model bench now reads them behind 100 Ohm, as it did before, and its ff figure (0.33 %) is from a `signoff sim signoff/foyer_trip.toml model --corner ff` run of that deck; the tt figure of that run (0.08 %) equals the CI run's. The CI run also listed residual_rail in `signoff/pending`, where nothing failed under it; the row is removed. The clean-clone CI run of commit f88a045 took 151 minutes of user CPU; since then the trim bench reads through the mux and the kickback bench settles 100 clocks after each code, which adds CPU time that has not been measured yet.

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
