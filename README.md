# Awalift

Awalift is a step-up supply macro for SKY130. It turns a 0.60 to 0.75 V harvester rail into a regulated 2.40 V rail over 0 to 70 °C and starts from its input alone. A DCM inductive boost with pulse skipping makes a 1.40 V rail (VBOOST), a two-stage cross-coupled charge pump triples it (VPUMP), and a pass-PMOS LDO regulates the result (VOUT). The clock path runs from VDDH, the higher of VIN and VBOOST. The 4.7 µH inductor is the only part off the core.

The design has no synthesised logic. Its logic (the duty shaper, the non-overlap generator, the skip latch and the rectifier interlock) is built of transistors inside the analog blocks and is judged by the rows of the sign-off, so no OpenROAD flow and no logic fault apply. The datasheet in `doc/` gives the ports, the application circuit, the electrical characteristics, the curves and the reason for each device choice.

```
             L 4.7 uH, Q 30 (off-core)
  VIN ──┬──────^^^^─────── LX ──┬── 5 V cascode ── lvt switch ── GND
        │                       │     (gate VCASC ≈ 2·VIN, driver on VCASC)
        │                       └── 5 V rectifier ──┬── VBOOST ── pump ──┬── VPUMP ── ldo ── VOUT
        │                                           │  boost_cap 11 nF   │  pump_cap 1.5 nF   │ 10 kΩ
        ├── supply_select (detector handover) ─ VDDH◄┘                   │                    │
        └── cascode_bias (clocked doubler) ── VCASC                                           │
  CLK ── duty_shaper ── nonoverlap ── PH1, PH2 ── boost_switch, rectifier, pump plate drivers  │
  VREF ── skip_comparator (VBOOST divider) ── SKIP ── boost_switch        ldo_divider ◄────────┘
  VREF ── bias ── comparator, zero-current detector and OTA currents;  VREF ── ldo
  AC1, AC2 ── input_rectifier (passive bridge, active switches, over-voltage stop) ── VIN
```

The macro also takes an AC harvester directly. In AC mode an electromagnetic harvester's coil (EMF 0.9 to 1.2 V peak at 100 Hz to 1 kHz behind 10 Ω and 0.5 mH) sits between AC1 and AC2, and an off-chip 220 µF storage capacitor holds VIN beside the 1 µF board capacitor. The input rectifier starts VIN from zero on a passive cross-coupled bridge, switches to comparator-driven active switches once VDDH has moved to VBOOST, and stops the active path while VIN is above 0.70 V, so that a strong harvester at light load keeps VIN in range. In DC mode a harvester cell drives VIN and AC1 and AC2 are tied to GND.

## Ports

The macro has eight ports, listed in the following table.

| Port | Direction | Level | Description |
|---|---|---|---|
| AC1, AC2 | analog | ±1.2 V between them, −0.3 to 1.5 V to GND | Harvester coil in AC mode, tied to GND in DC mode |
| VIN | supply | 0.60 to 0.75 V | Harvester rail in DC mode, rectifier output and storage node in AC mode, also feeds the off-core inductor |
| LX | analog | 0 to 2.7 V | Switch node to the inductor, on 5 V devices only |
| CLK | input | 0 to VIN, 4 MHz | Clock from the chip, 2 ns edges |
| VREF | input | 1.20 V | Reference, gate loads only |
| VOUT | supply | 2.40 V | Regulated output, 10 kΩ nominal load |
| GND | ground | 0 V | Single ground and substrate |

## Results

The pump is drawn and extracted, and every bench of the macro simulates that extraction in place of its schematic. The other blocks are schematics with estimated wire loads and substrate parasitics. The column "extracted pump" comes from `signoff run signoff/awalift.toml` in a clean-clone CI run of `.ci/run`, as the worst over the corners tt, slow_cold and fast_hot unless the row names one corner. The column "schematic pump" comes from `signoff sim ... --schematic` runs of the same benches and cells, made while designing. A dash marks a bench that holds no pump, where both netlists are the same. The whole chain regulates at every corner.

| Row | Limit | Extracted pump | Schematic pump | Where | Run |
|---|---|---|---|---|---|
| Output at 0.60 V input, 10 kΩ | 2.304 to 2.496 V | 2.397 V | 2.398 V | slow_cold | chain |
| Output at 0.75 V input, 10 kΩ | 2.304 to 2.496 V | 2.402 V | 2.402 V | slow_cold | chain |
| Cold start to within 2 % at 0.60 V | ≤ 40 µs | 34.9 µs | 34.9 µs | slow_cold | chain |
| Settling after the 0.60 to 0.75 V step | ≤ 20 µs | 0 µs (never leaves 2 %) | 0 µs | all | chain |
| Efficiency at 0.60 V, 10 kΩ | ≥ 15 % | 33.2 % | 35.9 % | fast_hot | chain |
| Ripple at 0.60 V input | ≤ 20 mV | 8.9 mV | 8.6 mV | slow_cold | chain |
| Ripple at 0.75 V input | ≤ 20 mV | 11.1 mV | 11.9 mV | slow_cold | chain |
| LDO phase margin, 10 kΩ / 100 kΩ / divider alone | ≥ 45° | 110° / 77° / 58° | – | slow_cold, fast_hot, fast_hot | ldo_ac |
| 1.8 V device stress, 10 kΩ | ≤ 1.98 V | 1.805 V | 1.811 V | slow_cold | chain |
| 1.8 V device stress, no load | ≤ 1.98 V | 1.809 V | 1.812 V | slow_cold | no_load |
| No-load input power at 0.60 V | ≤ 500 µW | 445 µW | 263 µW | tt | no_load |
| LDO output with mismatch (30 samples) | 2.304 to 2.496 V | 2.395 to 2.406 V | – | tt | ldo_dc |
| Skip thresholds with mismatch (30 samples) | rise ≤ 1.50 V, fall ≥ 1.30 V | rise 1.422 V, fall 1.382 V | – | tt | skip_threshold |
| Pump branch drive with mismatch (30 samples) | VOUT ≥ 2.304 V, ripple ≤ 20 mV | 2.389 V, 2.9 mV | 2.393 V, 2.3 mV | tt | pump_drive |
| Drawn pump driving the LDO, 10 kΩ | VOUT ≥ 2.304 V | 2.400 V | – | fast_hot | pump_drive in `signoff/pump.toml` |
| Efficiency at tt (stretch) | ≥ 30 % | 35.6 % | 39.0 % | tt | chain |
| Cold start from 0.55 V (stretch) | ≤ 40 µs | 28.9 µs | 28.8 µs | tt | chain |
| Model efficiency against the transistors at 0.60 V, 10 kΩ | ≤ 3 points | 0.99 points (model 36.22 %, transistors 35.23 %) | – | tt | model |
| Model output over 0.60 to 0.75 V, 8 to 12 kΩ (project row) | 2.304 to 2.496 V | 2.394 to 2.408 V (model) | – | slow_cold | model_sweep |

The extracted pump costs 3.4 points of efficiency at tt and 182 µW at no load. Most of it is the capacitance of the flying-capacitor array's plates to the substrate, which the design notes break down. The project's own rows, which cover the findings of the design review, are met at their corners in the same CI run.

The model's figures come from the real-number model, whose parameters the benches model and model_sweep measure at each corner by short block runs with the extracted pump. The model bench then compares the model's efficiency with a settled-state transistor run of the whole chain (model against transistors: 36.22 and 35.23 % at tt, 35.92 and 36.49 % at slow_cold, 33.11 and 32.81 % at fast_hot). The two planted circuit faults are caught in the same run: the LDO feedback tapped one divider unit high (ldo_offset reads 1.916 to 1.925 V) and the pump's flying capacitors at a tenth in both views (model_output_low reads 1.40 to 1.48 V). The datasheet is `doc/datasheet.rst`.

The chain also prints the charge that the substrate PNPs collect up to the cold-start settling time (0.057 to 0.132 nC, most at fast_hot). Everything still open is listed in `signoff/pending`. The figure below shows the rails of the chain run at tt (generated by `make plots` from that run).

![Rails of the chain at tt, extracted pump](doc/chain_tt.png)

The drawn pump covers 584 379 µm² (804.93 × 726.0 µm), mostly its 400 MIM units of 30 × 30 µm, inside a substrate tap ring. Each nfet pair's deep n-well is tied to its own p-well, and four 5 V nfet diodes, each in a deep n-well of its own, clamp the flying nodes to their stage outputs at a cold start. KLayout's DRC deck and Magic's full rules find no error, Netgen matches it to the schematic, and the planted layout fault (a stage-1 NMOS left outside its deep n-well) is caught by LVS. `signoff run signoff/pump.toml` ends SIGNOFF PASS.

![Drawn pump](doc/pump_layout.png)

The table above is from the clean-clone CI run of the previous revision, before the input rectifier, the undervoltage hold, the on-time timer and the pump's start-up clamps. The figures of the current netlists, from a clean-clone run of `.ci/run` on this machine, are in `doc/electrical.rst`, which `make datasheet` wrote from that run. That run ended SIGNOFF FAIL for the whole macro, because the model benches' pump fit did not settle at fast_hot (the start-up clamps make the pump rail creep by about 1 mV/µs) and the model bench's cell list lacked the undervoltage hold. Both were mended afterwards (a 20 µs pump block run with 4 µs windows, and the cell list), and the mended benches were rerun alone with `signoff sim` and the crossing configuration with `signoff run`. In that run the sign-off took 9 038 s of simulation in all, planted faults included, and 816 s for the longest run (the chain in AC mode), and `.ci/run` took about 37 minutes on 8 cores. On this machine boost_dcm at tt with the rail held at 1.30 V takes 32 s, so the budgets scale to 267 s a run and 4 000 s for the whole sign-off. Both are missed, mostly by the whole-macro runs: the input rectifier's 150 devices add about half to the cost of every time point in DC mode.

## Set-up

On a machine with ngspice 45, Icarus Verilog, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT` and `signoff` on the PATH, two commands suffice. The first runs the whole chain at typical and prints its figures, and the second runs every check that CI runs (the tests, then the drawn pump and its extraction, then `signoff run` on each configuration in `signoff/`, side by side):

```
make chain
bash .ci/run
```

`signoff` is a required tool. It judges every figure against the locked limits of the specification, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The README's test command, which `.ci/run` calls after it has installed what it needs, is `make check`.

The pump is drawn by `layout/pump.tcl` from the kit's device generators. `make layout` writes `build/layout/pump.gds`, and `make extract` extracts it with `signoff extract` (capacitance only) and merges the MOS fingers of that extraction back into one device each (`build/extracted/pump_merged.spice`), which every bench of the macro then simulates in place of the pump's schematic. The sign-off checks that the merged netlist still matches the schematic. `make layout_png` redraws `doc/pump_layout.png`.

Four records are too long for CI and are make targets whose results are committed, misses included. `make crossings` runs each block's shortest bench at the corners that cross the specification's ranges (slow and cold with low passives, slow and hot, fast and cold, fast and hot at 0.60 V with high passives) and writes `doc/crossings.rst`, in about 8 minutes on three cores. The undervoltage hold and the input rectifier have no bench in it, and the committed record predates the boost switch's on-time timer and hold input and the pump's start-up clamps. The crossing cases that once failed are kept in CI in `signoff/crossings.toml`. `make stress-mismatch` runs the no-load bench at slow_cold and at fast_hot with 30 mismatch samples each on the extracted pump and writes `doc/stress_mismatch.rst`. It was not rerun on the current netlists, so the committed record is the fast_hot one of the earlier revision, and the item stands in `signoff/pending`. `make drawable` checks every kit device of the cells against the limits of the kit's Magic generators, which the tests also do. `make model-records` measures the model's parameters at each corner, runs the model over the input from 0.60 to 0.75 V in 0.025 V steps at 8, 10 and 12 kΩ and through 1 ms load steps between 10 kΩ, 100 kΩ and the divider alone, reruns the sweep's lowest-efficiency point on transistors, and writes the CSV files and plots in `doc/model/`, and, for AC mode, runs the model on the coil for half a second at 100 Hz and 1 kHz with E 0.9 and 1.2 V through 1 ms load steps and from zero to regulation. The DC part takes about 4 minutes on three cores and the AC part about 30 minutes a corner. `make rectifier-curves` runs the rectifier's testbench over the EMF amplitude at every corner and draws `doc/rectifier_efficiency.png` and `doc/rectifier_tt.png`, in about 3 minutes.

`make datasheet` rewrites the datasheet's table of electrical characteristics (`doc/electrical.rst`) and its curves from the last sign-off run in `build/signoff/awalift`, or from another run folder given as `SIGNOFF_RUN`. It fails when a row of the specification has no figure there and is not in `signoff/pending`. `make ldo-noise`, which `make datasheet` also runs, runs the testbench ldo_noise at each corner and keeps its figures in `doc/ldo_noise.txt`. They estimate the LDO's output noise from `.noise`, and no row reads them, so `signoff run` leaves that testbench out.

The measurement code (efficiency window, ripple window, settling time, the 1.8 V stress scan, the on-time and AC start figures) and the model's parameter fit, with the reservoir capacitances read at each corner from the netlist as simulated, are the Python package `awalift/`, with their tests in `tests/`. Python packages come from PyPI (`requirements.txt`): numpy, pytest and matplotlib.

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file, and the top level `awalift.sp` with estimated wire loads and substrate parasitics |
| benches/ | ngspice decks, one per bench, and `sources.inc` with the harvester, inductor, clock and reference they share |
| layout/ | Magic Tcl that draws the pump, and the script for its picture |
| model/ | Real-number SystemVerilog model, one module a block, with its testbenches for Icarus |
| awalift/ | Measurement code run after the decks, the model's block runs and parameter fit, the finger merge of the extraction, and the generators of the records and the datasheet tables |
| signoff/ | Sign-off configurations, the locked limits, the pending list, and in `records/` the configurations of the records kept outside CI |
| tests/ | Tests of the measurement code, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes, the records (the model's in `doc/model/`) and the pictures |
