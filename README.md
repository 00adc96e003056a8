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

Hold RST_N low while VDD, RAIL and VREF come up. Calibration starts when RST_N is released, and DONE rises 26 clocks later. FLAG is valid from the second rising edge after DONE.

TAP and INN's reference REFN sit behind about 34 kOhm and 3.5 pF (about 120 ns), and the power-up moves them, so they must settle before the offset is trimmed. The benches release RST_N 150 ns after VDD. That is not yet enough: the startup bench still finds the comparator inputs 14 mV (tt) to 28 mV (ff) away from their settled level at 150 ns, so the minimum reset time for a trim within 0.1 mV is not yet stated (see `signoff/pending`).

## Results

RESULTS_TABLE

## Layout

The core (comparator and trim array) is drawn by `layout/core.tcl`, a Magic script, and is DRC and LVS clean. The input pair is four rows of 26 unit fingers in the order INN, INP, INP, INN, so that both halves share the array's centroid, with a dummy at both ends of each row and a dummy row above and below. The trim units of each side fill a row of their own, each bit split about the row's centre, with a dummy at both ends. The NMOS group and each PMOS well are ringed by taps. The gate-line MIMs stand in a column beside the rows. The core is 38,838 um2 (a bounding box of 126 x 307 um), and every slice bench simulates its extraction with capacitance only.

![Core layout](doc/core_layout.png)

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
