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

## Results

All figures are from the schematic (no layout is drawn yet), from the CI run of commit 229a979 on 2026-12-25 (`signoff run signoff/foyer_trip.toml`, which ended SIGNOFF OPEN). Corners: tt is 1.80 V and 27 C, ss is 1.62 V and 0 C with high R and C, ff is 1.98 V and 100 C with low R and C. Mismatch rows use 20 fixed seeds at each corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Wrong flags, reset through 100 cycles, overdrive beyond 4 mV (slice) | 0 | 0 of 60 | 2 of 59 | 6 of 61 | met at tt, open at ss and ff |
| Clock to FLAG delay, 5 mV, 20 fF (delay) | at most 1.1 ns | 0.704 ns | 0.829 ns | 0.607 ns | met |
| Clock to FLAG delay, 1 mV (delay, stretch) | at most 1.2 ns | 0.765 ns | 1.735 ns | 0.639 ns | missed at ss |
| Core share of the 5 mV delay, clock to OUTP/OUTN (delay) | plan: 0.55 ns at ss | 0.431 ns | 0.403 ns | 0.403 ns | within plan |
| Residual offset after calibration, worst of 20 (offset) | at most 2.5 mV | 4.11 mV | 4.22 mV, 7 samples unread | 2.56 mV | open |
| Pre-trim offset sigma (offset, reported) | none | 5.14 mV | | | reported |
| Trim range, smaller end (trim) | at least 40 mV | 47.9 mV | 47.1 mV | 58.0 mV | met |
| Largest code step (trim) | at most 2.5 mV | 2.16 mV | 4.62 mV | 2.41 mV | open at ss |
| Wrong-way code steps (trim) | 0 | 0 | 1 | 0 | open at ss |
| Clocks from reset release to DONE (slice) | at most 64 | 26 | 26 | 26 | met |
| Power after DONE, divider and logic included (power) | at most 0.4 mW | 0.316 mW | | | met |
| Pre-trim read-out, TAP held 10 mV above VREF (stub, own row) | within 0.1 mV | 0.55 mV | | | open |
| Residual on RAIL/2 against the DC reference (offset, own row) | at most 2.5 mV | 6.48 mV | 3.12 mV, 7 samples unread | 8.10 mV | open |

The model, the logic bench, the stock flow of cal_search and the core layout are not built yet, so their rows stand in `signoff/pending` with every row that is still missed and its reason. The trim bench runs one transient per corner with no restart (699 decisions at tt in 386 s of CPU in that run). That CI run took 1623 s (27 minutes) on 8 cores, 166 minutes of CPU.

The plot below is the slice bench at tt, drawn by `benches/plot_slice.py` from a `signoff run` of the same netlists and benches as commit 229a979.

![Slice bench at tt](doc/slice_tt.png)

## Using the slice

Hold RST_N low while VDD, RAIL and VREF come up, and for at least 145 ns after VDD is valid. TAP and both reference branches sit behind about 34 kOhm and 3.6 pF, and the power-up disturbs them by tens of mV, so they must settle before the offset is trimmed. The trim gates' own reference filter settles more slowly still (about 0.4 us), and a longer reset gives a more accurate trim. Calibration starts when RST_N is released, and DONE rises 26 clocks later. FLAG is valid from the second rising edge after DONE.

## Building and testing

You need the tool `signoff`, which is the project's sign-off: it simulates the benches at the corners and judges every figure against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. The kit, ngspice, xschem, Icarus Verilog and Yosys must be installed, with `PDK_ROOT` pointing at the kit.

| Command | What it does |
|---|---|
| `make` | builds the netlists from the schematics and the logic from its SystemVerilog, runs the slice bench at tt and writes `build/slice_tt.png` |
| `make test` | runs the Python tests and `signoff run` on every configuration in `signoff/` |

`make` and `make test` expect the Python packages of `requirements.txt` in `.venv`, which `.ci/run` creates. CI runs `.ci/run`, which installs what the build uses, calls `make test` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: divider, input_mux, comparator, trim_array, output_latch, and core (comparator and trim array) |
| spice/ | `foyer_trip.spice`, the top level |
| rtl/ | `cal_search.sv`, the start-up search |
| benches/ | ngspice decks, their measurement scripts and the co-simulation wrappers |
| flow/ | synthesis of cal_search to kit cells |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements |

The comparator, trim array and core sheets and their symbols are typed out by `xschem/core_schematics.py`; edit that script, not the sheets. `make blocks` runs the block benches (divider, input mux, output latch, LSB and trim gate settling) at every corner through `benches/blocks.toml`; it is not part of CI.
| doc/ | design review table, design failure notes and plots |
