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

RESULTS_TABLE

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
| doc/ | design review table, design failure notes and plots |
