.. ---------------------------------------------------------------------------
.. datasheet.rst   Awalift step-up supply macro datasheet
.. ---------------------------------------------------------------------------

========================================
Awalift step-up supply macro, SKY130
========================================

1 Design
========

Awalift turns a 0.60 to 0.75 V harvester rail into a regulated 2.40 V rail on SKY130, over 0 to 70 °C, and starts from its input alone. Three power stages are placed in series. A DCM inductive boost with pulse skipping makes a 1.40 V rail (VBOOST), a two-stage cross-coupled charge pump triples it (VPUMP), and a pass-PMOS LDO regulates VPUMP down to 2.40 V (VOUT). The inductor is the only part off the core.

The clock path runs from VDDH, the higher of VIN and VBOOST. At a cold start VDDH follows VIN, the rectifier's body diode charges VBOOST, and the supply selector moves VDDH to VBOOST once VBOOST has passed VIN by about 0.3 V. The boost switch is an lvt NMOS under a 5 V cascode whose gate (VCASC) comes from a clocked doubler on VIN, so the switch gets about twice VIN of drive before VBOOST exists. A hysteretic comparator skips boost pulses while the divided VBOOST is above the 1.20 V reference, which bounds every rail at no load. The LDO holds its pass gate at VPUMP until VPUMP has passed about 2.75 V, and then releases the output through a soft start on its reference input.

The blocks are connected as shown below.

::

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

The design has no synthesised logic. Its logic (the duty shaper, the non-overlap generator, the skip latch and the rectifier interlock) is built of transistors inside the analog blocks, and is judged by the rows of section 4 at every corner. No OpenROAD flow and no logic fault therefore apply.

2 Ports
=======

The macro has eight ports, listed in the following table. VBOOST, VDDH, VCASC and VPUMP are internal nets and are reached by the testbenches as inner nets.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 56

   * - Port
     - Direction
     - Level
     - Description
   * - AC1, AC2
     - analog
     - ±1.2 V between them, −0.3 to 1.5 V to GND
     - Harvester coil in AC mode, tied to GND in DC mode
   * - VIN
     - supply
     - 0.60 to 0.75 V
     - Harvester rail in DC mode, rectifier output and storage node in AC mode, which also feeds the off-core inductor
   * - LX
     - analog
     - 0 to 2.7 V
     - Switch node to the off-core inductor, on 5 V devices only
   * - CLK
     - input
     - 0 to VIN, 4 MHz
     - Clock from the chip, 2 ns edges
   * - VREF
     - input
     - 1.20 V
     - Reference, gate loads only
   * - VOUT
     - supply
     - 2.40 V
     - Regulated output, 10 kΩ nominal load
   * - GND
     - ground
     - 0 V
     - Single ground and substrate

3 Application circuit
=====================

The macro works in one of two modes, set by the board. In DC mode a harvester cell drives VIN and AC1 and AC2 are tied to GND. In AC mode an electromagnetic harvester's coil is connected between AC1 and AC2, the input rectifier charges VIN, and a storage capacitor holds VIN. The parts of each mode are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Part
     - DC mode
     - AC mode
   * - Source
     - Harvester cell on VIN, 0.60 to 0.75 V
     - Coil between AC1 and AC2, EMF 0.9 to 1.2 V peak at 100 Hz to 1 kHz behind 10 Ω and 0.5 mH
   * - AC1, AC2
     - Tied to GND
     - Coil
   * - Capacitors on VIN
     - 1 µF board capacitor
     - 1 µF board capacitor and a 220 µF storage capacitor
   * - Inductor (VIN to LX)
     - 4.7 µH, Q of 30
     - 4.7 µH, Q of 30

Every row of the specification is judged in DC mode with the rectifier in the netlist. The rectifier's own rows run it in AC mode over whole cycles with the macro's measured input draw as its load (section 4.5).

In both modes the macro needs an inductor between VIN and LX and nothing else on the board apart from the parts of the table above. The output capacitor (1 nF, MIM over thick-oxide MOS) is on chip, and no capacitor is placed on VOUT in any testbench. The testbenches drive the macro with the sources in the following table, which are the conditions of every figure in this datasheet.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Part
     - Value
     - Note
   * - Inductor (VIN to LX)
     - 4.7 µH, 3.9 Ω in series
     - Q of 30 at 4 MHz
   * - Harvester source resistance
     - 0.5 Ω
     - The input rises in 1 µs and steps with a 1 µs edge
   * - Board capacitor on VIN
     - 1 µF
     - After the source resistance
   * - Clock (CLK)
     - 4 MHz at VIN swing, 2 ns edges
     - Through 1 kΩ, high for 123 ns of each 250 ns
   * - Reference (VREF)
     - 1.20 V
     - Through 10 kΩ
   * - Load (VOUT)
     - 10 kΩ
     - 240 µA at 2.40 V

Input power is taken at the macro's input node after the source resistance, and includes the inductor.

4 Electrical characteristics
============================

4.1 Specification rows
----------------------

The rows are judged at the corners in the following table unless a row names fewer. Each corner starts at 0.60 V, and every chain run steps the input to 0.75 V at 50 µs, so each corner covers the whole input range. The block testbenches hold the boost and pump rails at the levels given.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (°C)
     - Resistors, capacitors
     - VBOOST held (V)
     - VPUMP held (V)
   * - tt
     - tt
     - 27
     - nominal
     - 1.40
     - 3.6
   * - slow_cold
     - ss
     - 0
     - high
     - 1.30
     - 2.9
   * - fast_hot
     - ff
     - 70
     - low
     - 1.50
     - 4.5

The pump is drawn and extracted. Every testbench of ``signoff/awalift.toml``, ``signoff/crossings.toml`` and ``signoff/pump.toml`` that holds the pump simulates its extraction, and so do the stress and model records. The crossing table of section 4.2 (``make crossings``) was run on the schematic netlists, pump included. The other blocks are schematics with estimated wire loads and substrate parasitics.

.. include:: electrical.rst

4.2 Crossing corners and mismatch
---------------------------------

Each block's shortest testbench was also run once, on the schematic netlists with the pump's schematic, at four corners that cross the ranges of the specification (slow and cold with low passives, slow and hot, fast and cold, fast and hot at 0.60 V with high passives). Every figure of those runs meets the limit of the row that it repeats, as listed in *Awalift crossing corners*, section 2. The undervoltage hold and the input rectifier were not run at the crossing corners, and the boost switch and the pump were run there as they were before the boost switch's on-time timer and hold input and the pump's start-up clamps. The crossing cases that once failed are kept as rows of their own in CI.

The LDO offset, the skip comparator thresholds and the pump branch drive are rows with 30 fixed-seed mismatch samples at typical (section 4.1). The no-load stress on 1.8 V devices was also run with 30 mismatch samples at fast_hot on the extracted pump, where the worst of the 30 samples is 1.72 V against the 1.98 V limit, as listed in *Awalift no-load stress with mismatch*, section 1.

4.3 Output noise
----------------

The output noise of the LDO at 10 kΩ is given in the following table. The LDO is fed from the pump rail held at the corner's level (3.6 V at tt, 2.9 V at slow_cold, 4.5 V at fast_hot) through the pump's output resistance (1.7 kΩ) with its reservoir, and the noise is integrated from 10 Hz to 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrated, 10 Hz to 1 MHz (µV rms)
     - Spot at 100 kHz (nV/√Hz)
   * - tt
     - 108
     - 152
   * - slow_cold, regulator near dropout
     - 73
     - 72
   * - fast_hot
     - 119
     - 183

These figures are an estimate of the LDO alone from a small-signal ``.noise`` analysis of the schematic. They come from the testbench ldo_noise, which ``make ldo-noise`` runs with ``signoff sim`` at each corner, and which no row of the sign-off reads. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise that the boost, the pump and the clock fold onto VOUT is not included, and neither is the ripple of section 4.1. At slow_cold the held 2.9 V behind 1.7 kΩ leaves VPUMP near 2.45 V with 10 kΩ on VOUT (a hand figure: about 0.26 mA through 1.7 kΩ), so the regulator works near dropout there, and its slow_cold figures are lower than with the pump rail at its regulated level. No figure is given at that level. Up to about 100 kHz the largest part comes from the four 375 kΩ poly resistors of the soft-start filter on the reference input, which the loop passes with a gain of two, followed by the input pair. The spectrum is shown in section 5.

4.4 Model figures
-----------------

The real-number model covers input sweeps and long load steps that are too long for transistors. Its figures are marked as coming from the model.

The model is written in real-number SystemVerilog (model/, one module a block) and runs in Icarus. Its boost delivers a DCM pulse whose energy follows VIN and VBOOST with the switch, rectifier and inductor losses, and its skip decision is latched once a clock cycle between the two comparator thresholds. Its pump is a tripler with an output resistance and a switching loss, and its LDO has a DC gain, one dominant pole at the measured crossover, a supply path and a dropout. Every parameter is measured at the corner where the model runs, by short block runs on transistors with the pump extracted (benches model and model_sweep). No parameter is carried from one run to another.

The main parameters at each corner are given in the following table. They come from ``make model-records`` (the sign-off run of ``signoff/records/model.toml``), and the full set is in ``doc/model/parameters.csv``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Switch on-time (ns)
     - 105.7
     - 109.2
     - 106.1
   * - Switch and rectifier resistance (Ω)
     - 2.10, 4.62
     - 3.12, 5.37
     - 2.20, 4.11
   * - Driver energy per pulse (pJ)
     - 14.6
     - 12.8
     - 18.0
   * - Skip thresholds, rise and fall (V)
     - 1.415, 1.387
     - 1.421, 1.383
     - 1.406, 1.384
   * - Pump drop from 3·VBOOST (mV) and output resistance (kΩ)
     - 72, 1.29
     - 55, 1.27
     - 105, 1.37
   * - Pump loss current (µA)
     - 157
     - 145
     - 179
   * - LDO loop gain (dB) and crossover at 10 kΩ (kHz)
     - 75.0, 853
     - 76.1, 1149
     - 73.7, 623
   * - LDO crossover at 100 kΩ and with the divider alone (kHz)
     - 216, 140
     - 209, 126
     - 223, 153
   * - LDO quiescent current (µA) and dropout (mV)
     - 7.5, 24.5
     - 6.8, 24.2
     - 8.9, 26.6
   * - VDDH and VIN quiescent currents (µA)
     - 23.1, 27.8
     - 18.2, 25.9
     - 53.7, 94.6

The agreement of the model with the transistors on efficiency at 0.60 V into 10 kΩ is the row model_efficiency of section 4.1, and its output over 0.60 to 0.75 V at 8, 10 and 12 kΩ is the pair of rows model_output_low and model_output_high.

The input sweep from 0.60 to 0.75 V in 0.025 V steps at 8, 10 and 12 kΩ is summarised in the following table. Its lowest efficiency lies at 0.60 V into 12 kΩ at every corner, and that point was rerun on transistors from a settled state (testbench model_chain).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model efficiency at 10 kΩ (%)
     - Model output (V)
     - Lowest point, model (%)
     - Lowest point, transistors (%)
     - Ripple there, model and transistors (mV)
   * - tt
     - 36.2 to 38.1
     - 2.394 to 2.408
     - 34.19
     - 33.40
     - 5.6, 6.0
   * - slow_cold
     - 35.9 to 38.8
     - 2.394 to 2.408
     - 34.08
     - 33.91
     - 8.4, 9.3
   * - fast_hot
     - 33.1 to 34.9
     - 2.394 to 2.408
     - 31.03
     - 30.63
     - 4.9, 6.1

.. figure:: model/efficiency_output.png

   Efficiency and average output over the input at 8, 10 and 12 kΩ at each corner (model), with the transistor run at the lowest efficiency (extracted pump). From ``make model-records``.

The model also runs load steps of 1 ms each at 0.60 V, from 10 kΩ to 100 kΩ, to the divider alone and back to 10 kΩ, which no transistor run can cover. The largest excursions are given in the following table. The pass device only sources, so a falling load gives an overshoot that decays with the light load, and a rising load gives a dip that the loop recovers within about 10 µs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot, 10 kΩ to 100 kΩ (mV)
     - Settling to 1 % (µs)
     - Dip, divider alone to 10 kΩ (mV)
     - Settling to 1 % (µs)
   * - tt
     - 173
     - 111
     - 68
     - 7.3
   * - slow_cold
     - 185
     - 107
     - 62
     - 6.8
   * - fast_hot
     - 159
     - 95
     - 82
     - 10.3

.. figure:: model/load_steps.png

   Load steps at 0.60 V input, 1 ms each (model). From ``make model-records``.

4.5 Input rectifier
-------------------

The input rectifier (cell input_rectifier) charges VIN from the coil in AC mode. Two cross-coupled lvt nfets of 20 mm each form the lower half of the bridge, and each pin has an upper lvt pfet switch of 25 mm to VIN in a well that a selector ties to the higher of the pin and VIN, so that no p+ forward-biases its well. Before RUN, which the supply selector raises once VDDH has moved to VBOOST, small cross-coupled pfets carry the cold start. After RUN each upper switch is driven by a common-gate comparator on its pin and VIN, whose state is held in a latch that sets once the pin leads VIN by about 25 mV and resets once the current has fallen to zero. A latch is also held reset while the opposite pin is high, while its own pin is below about 0.37 V (which keeps both switches off in DC mode), and while RUN is low. The over-voltage stop compares a divider from VOUT to VIN against VREF, so that it trips at VIN = 0.70 V with VOUT regulated and releases near 0.69 V, and it turns both switches off. An undervoltage hold (cell input_hold) keeps the boost switch off until VIN passes 0.571 V at slow_cold (0.498 V at tt, 0.387 V at fast_hot) and is cleared once VDDH has moved to VBOOST, because at 0.55 V the boost's cold-start draw of 4.2 mA would stall the passive path near 0.51 V.

The rectifier's testbenches run it alone over whole AC cycles, with the macro's own input draw as a constant-power sink on VIN: 1.59 mW at 0.70 V with 10 kΩ on VOUT (the chain at tt with the input held at 0.70 V) and 0.47 mW at 0.75 V with the divider alone (the no-load testbench at 0.75 V). VDDH is held at the corner's boost-rail level (1.40 V at tt, 1.30 V at slow_cold, 1.50 V at fast_hot) and VOUT at 2.40 V, each through 10 Ω. The testbenches run the cell without the substrate PNPs and NPNs that the top level places on AC1, AC2 and VIN, so their figures are those of the cell alone. Power into VIN is compared with the power into AC1 and AC2 plus the rectifier's own draw from VDDH and VOUT. The rows are project rows of the sign-off, and their worst figures are listed in section 4.1. The figures of a design run on the schematic (``signoff sim``, testbench rectifier_ac at every corner, on the cell as committed) are given in the following table. A dash marks the case at fast_hot, E 0.9 V and 1 kHz, whose figures depend on those parasitics, so that the cell alone does not stand for the macro there. Only VIN, the efficiency at E 0.9 V and 100 Hz and the stress at E 1.2 V and 100 Hz are rows. The other figures are printed by the testbench and judged by no row.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - fast_hot
   * - VIN, E 0.9 V, 100 Hz, full-load draw (V)
     - 0.664 to 0.708
     - 0.661 to 0.705
     - 0.668 to 0.712
   * - Efficiency there (%)
     - 96.21
     - 95.44
     - 95.47
   * - VIN, E 0.9 V, 1 kHz, full-load draw (V)
     - 0.689 to 0.708
     - 0.686 to 0.705
     - –
   * - Efficiency and reverse charge there (%)
     - 96.34, 0.12
     - 96.11, 0.06
     - –
   * - VIN, E 1.2 V, 100 Hz, no-load draw (V)
     - 0.686 to 0.708
     - 0.682 to 0.705
     - 0.696 to 0.712
   * - 1.8 V stress there, stop acting (V)
     - 1.822
     - 1.812
     - 1.745
   * - VIN, E 1.2 V, 1 kHz, no-load draw (V)
     - 0.690 to 0.708
     - 0.688 to 0.706
     - 0.695 to 0.712

Over 30 mismatch samples at tt the reverse charge was at most 0.043 % of the forward charge (row rectifier_reverse_mismatch, at most 2 %). The same 30 samples run at slow_cold, where no row asks for them, gave one sample at 2.18 %.

In DC mode the cell draws 6.65 µA from VDDH and 2.2 µA from VOUT at tt. The AC cold start from zero at slow_cold (testbench rectifier_start, E 0.9 V at 100 Hz, with the macro's draw measured over VIN by the testbench input_draw) passes 0.60 V at 107.9 ms. The model's rectifier agrees with the transistors on efficiency within 0.50 points at tt and 0.47 points at fast_hot (row model_rectifier_efficiency). At slow_cold its block run gives no turn-off to fit, because a pin ramped below VIN makes the switch turn on again in reverse, and the row stays open.

The whole macro in AC mode at tt (testbench chain_ac, E 1.0 V at 100 Hz, 100 µs across an EMF peak from a settled state, 10 kΩ) gave an output of 2.395 to 2.404 V, a rectifier efficiency of 95.0 % and an efficiency from the EMF to VOUT of 5.9 % in the clean-clone run of ``.ci/run`` (schematic rectifier, extracted pump). The EMF delivered 26.1 mW, most of it lost in the coil's own 10 Ω near the peak, and the macro turned 37.3 % of the power into VIN into the load. The same run gave 0.621 V for the AC cold start at slow_cold and at most 0.043 % reverse charge over the 30 samples at tt.

The model also runs the macro from the coil in AC mode, with a rectifier module fitted at each corner from the rectifier's own block runs (testbench model_rectifier): the path resistance, the comparator's turn-on threshold, offset, delay and hold time, the quiescent currents, the over-voltage thresholds with the stop's lag and collapse, and the passive path's threshold, resistance and drop. The boost is taken pulse by pulse at a 50 ns step. Half a second of AC input with 1 ms load steps (10 kΩ, 100 kΩ, the divider alone, 10 kΩ) gave the ranges in the following table, from 0.1 to 0.5 s (``make model-records``, model). The slow_cold records are missing, because the rectifier's fit fails there.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, VIN (V)
     - tt, VOUT (V)
     - tt, from the EMF (%)
     - fast_hot, VIN (V)
     - fast_hot, VOUT (V)
     - fast_hot, from the EMF (%)
   * - E 0.9 V, 100 Hz
     - 0.677 to 0.708
     - 2.329 to 2.577
     - 24.5
     - 0.679 to 0.713
     - 2.311 to 2.572
     - 21.4
   * - E 1.2 V, 100 Hz
     - 0.678 to 0.709
     - 2.329 to 2.577
     - 22.6
     - 0.679 to 0.715
     - 2.311 to 2.572
     - 19.7
   * - E 0.9 V, 1 kHz
     - 0.687 to 0.707
     - 2.329 to 2.576
     - 24.4
     - 0.692 to 0.712
     - 2.312 to 2.572
     - 21.6
   * - E 1.2 V, 1 kHz
     - 0.688 to 0.712
     - 2.329 to 2.578
     - 18.0
     - 0.691 to 0.718
     - 2.311 to 2.572
     - 16.1

VIN stays within 0.60 to 0.75 V throughout, and VOUT stays above 2.304 V. The highest VOUT, 2.578 V, is the model regulator's overshoot when the load is released to the divider alone, as in the DC load steps above, and it misses the record's 2.496 V row. The efficiency from the EMF counts the coil's own 10 Ω, which takes most of the power near each peak. The model's cold start from zero (E 0.9 V at 100 Hz, 10 kΩ) passes 0.60 V and reaches regulation at 117.4 ms at tt and 23.1 ms at fast_hot. In the model the undervoltage hold is a fixed pair of levels (0.60 and 0.50 V), not a fitted one.

.. figure:: model/ac_input.png

   VIN and VOUT over half a second of AC input with 1 ms load steps (model). From ``make model-records``.

.. figure:: model/cold_start.png

   AC cold start from zero, E 0.9 V at 100 Hz, 10 kΩ (model). From ``make model-records``.

5 Typical curves
================

The curves below are made by ``make plots`` from the runs at tt of ``signoff run signoff/awalift.toml``, except the noise density, which ``make ldo-noise`` makes from its own run at tt. Each title names the corner and whether the pump is the extracted layout or every block is a schematic.

.. figure:: cold_start_tt.png

   Cold start at 0.60 V into 10 kΩ at tt, with the extracted pump (testbench chain). VPUMP is shown divided by three. The dashed lines mark 2 % about the final output.

.. figure:: input_step_tt.png

   Input step from 0.60 to 0.75 V with a 1 µs edge at 50 µs, 10 kΩ, tt, with the extracted pump (testbench chain).

.. figure:: chain_tt.png

   Rails of the whole chain run at tt, with the extracted pump (testbench chain).

.. figure:: ldo_loop_tt.png

   LDO loop gain and phase at 10 kΩ, 100 kΩ and with the divider alone, tt, schematic (testbench ldo_ac). The loop is broken at the feedback gate without moving the operating point.

.. figure:: rectifier_tt.png

   Input rectifier over AC cycles, E 0.9 V at 100 Hz with the full-load draw, tt, schematic of the cell alone, without the top level's pin parasitics (testbench rectifier_ac). From ``make rectifier-curves``.

.. figure:: rectifier_efficiency.png

   Rectifier efficiency and VIN range against the EMF amplitude at 100 Hz with the full-load draw, every corner, schematic of the cell alone, without the top level's pin parasitics (testbench rectifier_ac). From ``make rectifier-curves``.

.. figure:: ldo_noise_tt.png

   LDO output noise density at 10 kΩ, tt, schematic (testbench ldo_noise). This is an estimate from ``.noise`` and leaves out the noise of the switching stages.

6 Device choices
================

Every device is a SKY130 kit device. Any device whose terminals can see more than 1.8 V is a g5v0d10v5 device. The devices and the reason for each choice are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Device
     - Where
     - Reason
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - Duty shaper, non-overlap generator, supply selector, switch logic, rectifier control, skip comparator, bias
     - These blocks run from VDDH, which equals VIN (0.55 to 0.60 V) at a cold start, so only the low-threshold devices switch there. Low-voltage nfets of the clock path are at L 0.35 µm because short nfets carry too little current at slow_cold, and the pfets are at L 0.35 µm.
   * - nfet_01v8_lvt
     - Boost switch (1.2 mm, L 0.15 µm)
     - Lowest on-resistance for the gate drive that VCASC gives at a cold start (0.9 Ω at 1.2 V). The cascode above it keeps its drain below 1 V.
   * - nfet_g5v0d10v5
     - Cascode on LX (7 mm, L 0.5 µm)
     - LX reaches VBOOST plus a diode drop, about 2.6 V. The 5 V cascode takes that voltage, and its gate on VCASC lets it conduct before VBOOST exists.
   * - pfet_g5v0d10v5, nfet_g5v0d10v5
     - Rectifier (5 mm PMOS), its NMOS start-up diode (3 mm) and the LX damper pair
     - Their terminals sit on LX and VBOOST. The diode carries the cold-start current while the rectifier is unpowered, and its deep n-well is tied to LX so its own junction is never forward-biased. The damper is two back-to-back NMOS in deep n-well, so it blocks in both directions.
   * - nfet_g5v0d10v5 in deep n-well, pfet_g5v0d10v5
     - Pump switches, L 0.5 µm
     - Each switch sees one VBOOST across any pair of terminals, but its terminals reach 4.5 V to ground. Each NMOS pair sits in its own deep n-well with its bulk at the stage input, which removes the body effect that would cut the gate drive at slow_cold, and the deep n-well is tied to that p-well, so the junction between them carries no bias at a cold start. A substrate tap ring surrounds the pump's devices.
   * - nfet_01v8, pfet_01v8
     - Pump plate drivers on VBOOST, delay and MOS capacitors of the clock path
     - The plate drivers run from VBOOST alone, and the pump switches conduct only once VBOOST exceeds about 0.9 V, so the drivers need no low threshold. The MOS capacitors set small delays in the clock path.
   * - cap_mim_m3_1
     - Pump flying capacitors (four arrays of 100 units of 30 × 30 µm), Miller and soft-start capacitors, doubler capacitors
     - Linear, with a small bottom-plate share, and drawn by the kit's generator at up to 30 × 30 µm. The flying capacitors form one common-centroid array with the two phases interleaved.
   * - cap_mim_m3_1 over a MOS capacitor
     - boost_cap (nfet_01v8), pump_cap and the LDO output capacitor (nfet_g5v0d10v5), VCASC and VDDH reservoirs
     - The MIM sits in the metal stack above the MOS capacitor, so both share one area. The MOS capacitor is inverted at the rail's level, and the thick oxide is used where the rail exceeds 1.8 V (VPUMP up to 4.8 V, VOUT at 2.4 V).
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - LDO pass device (300 µm, L 0.5 µm), OTA, hold and bias cascode
     - Their terminals reach VPUMP. The NMOS input pair with a PMOS mirror to VPUMP lets the first stage shut the pass gate. The skip comparator's input pair is also 5 V, because its higher threshold leaves the tail headroom with inputs at 1.2 V.
   * - res_high_po
     - LDO divider (eight 16 kΩ units), skip divider, soft-start and bias resistors, detector dividers
     - Equal units give the ratio matching (0.1 % sigma for the LDO divider). res_xhigh_po is avoided because in ngspice it loses its temperature coefficient, runs slowly and can give a false operating point.
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - Input rectifier: lower bridge nfets (20 mm each, L 0.15 µm), upper switches (25 mm each, L 0.35 µm), passive pfets, comparators and latches
     - The pins swing between about −0.3 and 1.5 V and VDDH stays below 1.6 V, so no terminal pair exceeds 1.8 V. An upper pfet whose gate goes to ground gets only VIN (0.60 to 0.75 V) of drive against a threshold near 0.64 V at slow_cold, so the switches are sized there for about 1.5 Ω. The comparators' common-gate pairs are 20 µm² each for the offset that the reverse charge allows.
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - Input rectifier's over-voltage comparator on VOUT
     - It runs from VOUT (2.40 V), above 1.8 V.
   * - nfet_01v8_lvt, res_high_po
     - Undervoltage hold (cell input_hold)
     - The sense nfet's gate is VIN itself, so the release follows its threshold over the corners and lies highest at slow_cold, where the passive path is weakest. It needs no reference, which VDDH at VIN could not bias.
   * - nfet_g5v0d10v5 in a deep n-well of its own
     - Pump start-up clamps, one from each flying node to its stage output
     - They carry the charge that the pump's pfet drains would put into their wells, and so into the substrate, while VBOOST is too low for the switches at a cold start.
   * - pnp_05v5_W0p68L0p68
     - Top level only, as parasitics
     - These are estimates of the substrate PNPs under the rectifier's drains on LX and under the cascode_bias output and pre-charge pfets, which the kit's MOS models leave out. They are placed in emitter units over the p+ area of each.
   * - parasitic diode_ps2dn
     - Top level only, as a parasitic
     - Estimate of the deep n-well of the rectifier's NMOS diode, on LX, to the substrate.

7 Verification
==============

7.1 Sign-off
------------

Every row of section 4.1 is judged by ``signoff run signoff/awalift.toml`` in CI, at the corners of section 4.1, with the pump extracted from its layout. The drawn pump has its own configuration (``signoff/pump.toml``), which requires zero DRC errors, an LVS match, and a regulated output with the extracted pump driving the LDO. The crossing corners, the no-load stress with mismatch and the output noise are records kept outside CI (sections 4.2 and 4.3).

7.2 Planted faults
------------------

Each planted fault is a patch applied to a copy of the project, which the sign-off must catch. The faults and the check or row aimed at each are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Kind
     - Aimed at
   * - A stage-1 pump NMOS left outside its deep n-well
     - layout
     - LVS of the drawn pump
   * - The LDO feedback tapped one divider unit high, so the output sits near 1.92 V
     - circuit
     - Row ldo_offset
   * - The pump's flying capacitors at a tenth of their value, in both views
     - circuit, moves a figure of the model
     - Row model_output_low
   * - One pin comparator of the input rectifier with its inputs swapped
     - circuit
     - Row rectifier_efficiency_typical

The layout fault is caught by LVS in the drawn pump's sign-off.

Both circuit faults were run on patched copies while the design was built. With the feedback tap one unit high, ldo_dc gave 1.916 to 1.925 V over the 30 samples, against 2.395 to 2.406 V without the fault (the sign-off's faults check at tt). With the flying capacitors at a tenth, the extraction gives 19.0 pF for each flying capacitor instead of 181.8 pF. The model's pump output resistance then rises from 1.29 to about 14.7 kΩ, and model_sweep gives a lowest output of 1.45, 1.48 and 1.40 V at tt, slow_cold and fast_hot (``signoff sim`` on the patched copy). Every planted fault is rerun by ``signoff run`` in CI, which fails when a fault is not caught.

7.3 Open items
--------------

The items that stand in the sign-off's pending list are given in the following table. Rows of the sign-off among them are printed as unmet by every run. The stretch rows gate nothing.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - Rows model_efficiency, model_output_low and model_output_high at fast_hot, and the flying-capacitor fault aimed at them
     - Not measured. The pump's start-up clamps leave VPUMP creeping by about 1 mV/µs in the model's pump block run at fast_hot, so the pump fit stops. They are met at tt and slow_cold.
   * - Row model_rectifier_efficiency at slow_cold
     - Not measured. A pin ramped below VIN makes the switch turn on again in reverse every few microseconds at slow_cold, so the fit finds no turn-off. It is met at tt (0.50 points) and fast_hot (0.47 points).
   * - Stretch rows of the 0.55 V cold start at slow_cold
     - The undervoltage hold releases at 0.571 V at slow_cold, so a DC start from 0.55 V stays held there. The 0.55 V start at tt still works.
   * - The drawn regulator
     - Later work, with its own locked row ldo_output_drawn.
   * - The no-load stress with mismatch
     - Not rerun on the current netlists at slow_cold and fast_hot. The committed record is the fast_hot one of the earlier revision.
