# Awalift

Awalift is a step-up supply macro for SKY130. It turns a 0.60 to 0.75 V harvester rail into a regulated 2.40 V rail over 0 to 70 °C and starts from its input alone. A DCM inductive boost with pulse skipping makes a 1.40 V rail (VBOOST), a two-stage cross-coupled charge pump triples it (VPUMP), and a pass-PMOS LDO regulates the result (VOUT). The clock path runs from VDDH, the higher of VIN and VBOOST. The 4.7 µH inductor is the only part off the core.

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
```

## Ports

The macro has six ports, listed in the following table.

| Port | Direction | Level | Description |
|---|---|---|---|
| VIN | supply | 0.60 to 0.75 V | Harvester rail, also feeds the off-core inductor |
| LX | analog | 0 to 2.7 V | Switch node to the inductor, on 5 V devices only |
| CLK | input | 0 to VIN, 4 MHz | Clock from the chip, 2 ns edges |
| VREF | input | 1.20 V | Reference, gate loads only |
| VOUT | supply | 2.40 V | Regulated output, 10 kΩ nominal load |
| GND | ground | 0 V | Single ground and substrate |

## Results

RESULTS_TABLE

## Set-up

On a machine with ngspice 45, the sky130A PDK under `$PDK_ROOT` and `signoff` on the PATH, two commands suffice. The first runs the whole chain at typical and prints its figures, and the second runs every check that CI runs (the tests, then `signoff run` on each configuration in `signoff/`):

```
make chain
bash .ci/run
```

`signoff` is a required tool. It judges every figure against the locked limits of the specification, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. The README's test command, which `.ci/run` calls after it has installed what it needs, is `make check`.

The measurement code (efficiency window, ripple window, settling time and the 1.8 V stress scan) is the Python package `awalift/`, with its tests in `tests/`. Python packages come from PyPI (`requirements.txt`): numpy, pytest and matplotlib.

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file, and the top level `awalift.sp` with estimated wire loads |
| benches/ | ngspice decks, one per bench of the sign-off configuration |
| awalift/ | Measurement code run after the whole-macro decks |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Measurement tests, with own inputs in tests/cases/ |
| doc/ | Design review and design notes |
