.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met, their causes and fixes
.. ---------------------------------------------------------------------------

====================
Awalift design notes
====================

Each note below is a failure that was met while the blocks were designed and joined, with its cause and its fix. Figures come from schematic simulations in ngspice at the corner named, unless a note says otherwise.

1 Clock path and supply selector
================================

1. **Short nfets are the weak device at a cold start.** At slow_cold and 0.55 V an L 0.15 µm nfet_01v8_lvt carries 0.03 to 0.17 µA/µm against 1.3 µA/µm for the L 0.35 µm pfet. Every low-voltage nfet of the clock path is therefore at L 0.35 µm.
2. **A plain cross-coupled level shifter cannot be sized for both ends.** With VIN at 0.6 V and VDDH at 1.3 to 1.6 V the pfet carries 7 to 20 times the current per µm of the input nfet. The shifter uses a current-mirror set branch, an nfet reset and a weak keeper that is off at a cold start.
3. **The first mirror of the shifter never switched at 0.6 V.** Its cut-off pfet sat in series with the diode and left about 0.3 V for each device. The cut-off was moved to an nfet below the diode.
4. **PH1 was 116 to 122 ns wide at tt.** The rising edge of CLKH is now delayed through an RC that does not change with supply, and the falling edge through an inverter chain that is fast at 1.4 V and slow below threshold, so PH1 stays wide at a cold start.
5. **The dead time was 42 ns at 0.55 V, which left PH1 above 0.5 V for only 60 ns.** The dead-time feedback is taken from the NOR outputs through an RC rather than from PH1 and PH2.
6. **The VIN-side selector switch leaked 13 to 14 µA from VBOOST into VIN at fast_hot.** It is now a stack of two 200 µm devices.
7. **The selector could power up with VDDH near 0.2 V and its logic undefined.** A start-up inverter powered from VIN and keyed by the detector holds the VIN switch on and the VBOOST switch off until VBOOST is seen.
8. **VDDH cannot stay within 0.1 V of max(VIN, VBOOST) through the handover.** The detector keeps VDDH on VIN until VBOOST exceeds VIN by about 0.25 V, so just before the handover VDDH lies below VBOOST by that margin. The check was therefore set against the rail in use: VIN before RUN and VBOOST from 100 ns after it (38 mV worst at slow_cold).
9. **The cold-start bench counted one missed cycle at ss, 0 °C with low passives, where every cycle had its pulse.** The count was the window length in periods, rounded, less the whole pulses inside it, so a pulse that began 1 ns before the window end was counted as missed. Missed cycles are now found from the spacing of the turn-ons (a gap of n periods holds n − 1 missed cycles) and counted where they fall inside the window.
10. **The cold-start bench gave no figure at ss, 70 °C and at ff, 70 °C with a 1.30 V boost rail.** VDDH left VIN at 5.1 and 4.5 µs, so fewer than four periods lay between the window start at 4 µs and the handover cycle. The window on VIN now starts four periods before the handover cycle where that is earlier than 4 µs, and is unchanged at slow_cold, where the handover comes near 7.6 µs.
11. **The selector bench read 126 to 366 mV of sag at every crossing corner, and 371 mV at slow_cold.** Since the bench took the shared harvester source, its input ramps from zero over 1 µs, and VDDH lags VIN at the end of that ramp (up to 0.37 V at 1.25 µs) while the sag is measured from 0.5 µs. The sag around the handover stays at 12 to 43 mV. The selector was not changed. The bench must start its measurement after the input ramp, or hold the input as before, and the row stays open until then.

2 Cascode bias
==============

1. **The clocked doubler stalled at 0.94 V at slow_cold.** Its charging nfets had their bulks at ground and the body effect left the flying capacitors refilled to 0.4 V only. The bulks are at VIN, in deep n-well.
2. **VCASC sagged below 1.1 V once the switch driver ran from it.** The driver takes about 3 pC a pulse, 10 to 23 µA, and the 12.8 pF doubler had an output resistance near 20 kOhm. The flying capacitors are 72 pF and the reservoir 146 pF.
3. **The larger doubler stuck near 0.3 V at a cold start.** With a large reservoir the output pfets clamp the loaded top plates, so the opposite charging nfet never gets gate drive. All switch gates now come from a separate, unloaded gate doubler that shares the bottom plates.
4. **The cycle minimum of VCASC is set by the fall of LX, not by the average load.** LX falling drags VCASC through the 7 mm cascode's channel capacitance. The reservoir was sized for that dip (45 to 62 mV).
5. **VCASC rose too slowly for a cold start from 0.55 V.** At slow_cold the doubler starts from zero once VIN has ramped, and with every switch below threshold VCASC was only 0.53 V at 4 µs, which kept the switch gate under the 0.5 V that the cold-start rows count. In runs on a copy of the bench, doubling the gate capacitors, the charging switches or the output switches raised VCASC at 4 µs by 17 to 39 mV, four times wider gate-doubler switches lowered it by 43 mV, and series pfets that kept the bottom plates from being high together weakened the plate drive and made it worse. None of these was kept. A 60 µm pfet now fills the reservoir from VIN while VCASC is below the trip of a sense inverter on VIN (0.41 V at 0.55 V, ss, 0 °C), and a hold inverter on VCASC then ties the pfet's gate to VCASC, so the pfet is off before VCASC passes VIN and never returns charge to VIN. VCASC now reaches 0.45 V by 2.3 µs instead of 3.6 µs, and 0.64 V at 4 µs. Together with note 3.8 the cold start from 0.55 V at slow_cold gives a shortest switch pulse of 150.2 ns and no missed cycle, and the one from 0.60 V gives 102.6 ns, no missed cycle and a first-pulse peak of 12.7 mA (``signoff sim``, bench cold_start_cycles at slow_cold, schematic). Over ten mismatch samples from 0.60 V the shortest pulse was 98.8 to 122.5 ns and the longest gap 250.8 to 253.6 ns. The pfet's p+ on VIN forward-biases its well while VCASC is below VIN, so its substrate PNP (17.4 µm²) is placed in the top level with the others. In a copy of the cold-start bench at slow_cold its collector took 0.23 pC in the first 8 µs, of which 0.002 pC was injected.

3 Boost switch, rectifier and skip comparator
=============================================

1. **Cold-start pulses at slow_cold peaked at 1.1 mA.** With VDDH at 0.6 V the lvt switch gate stays below threshold. The switch is driven from VCASC through a level shifter and a tapered driver, and PH1 drives the shifter's pull-down directly so no slow VDDH gate sits in the turn-on path.
2. **The rectifier could latch on without a forward current.** DONE then stayed low and 55 mA flowed back from VBOOST. A late term clears the latch 20 to 40 ns after PULSE falls.
3. **An LC ring of about 1.6 mA followed each demagnetisation** and the next pulse could start on it. A 1.2 mm 5 V NMOS damper from LX to VIN is on while the rectifier is off.
4. **The zero-current detector node dipped to -0.34 V at each switch edge**, through a well tied to LX. The well moved to VBOOST.
5. **The comparator offset sigma was 15 mV** from 2 µm lvt loads. The loads are now 16 µm stacks of L 0.35 µm devices, which also stops the second stage sticking high through leakage at fast_hot.
6. **A floating PMOS stack node showed -0.54 V.** Trapezoidal integration rings on such nodes. Every run uses gear integration, and the first whole-chain run, made with trapezoidal integration, showed a 7.7 V spike on a logic stack node for the same reason.
7. **The substrate PNP of the rectifier was in no run.** The rectifier PMOS drain (p+ on LX) in its n-well on VBOOST over the grounded substrate is a vertical PNP, and the kit's MOS models carry only the drain junction to the well, so the current that a start-up or a dead time sends to the substrate was not seen. The output pfets of cascode_bias form the same device with their top-plate drains as emitter and VCASC as base. The kit's pnp_05v5 is now placed in the top level beside the wire loads, in W0p68L0p68 emitter units over the p+ area (1453 µm² on LX, 28 µm² on each top plate), together with the deep n-well of the rectifier's NMOS diode, which must be tied to LX because on VBOOST its own junction would be forward-biased like the diode. In the chain run at slow_cold on the schematic (``signoff sim``, bench chain) the collectors took 0.056 nC up to the cold-start settling time of 35.1 µs. Of that, 0.033 nC was injected by the rectifier's PNP and the rest charged the well-to-substrate junctions. The cascode_bias PNPs injected nothing measurable. The same run gave an output of 2.398 V, 39.1 % efficiency and 1.825 V of 1.8 V device stress.
8. **The enable latch of the switch did not set at a cold start from 0.55 V.** With VDDH at 0.55 V at slow_cold, the L 0.15 nfets of the enable logic carried so little current that setn fell only to 0.15 V within half a period, and q lost to the latch's own pull-down on every PH1 until about 5 µs. Switch pulses therefore began near 4.6 µs and three cycles after 4 µs had none (shortest pulse 53.4 ns). Every nfet of the enable logic and the latch is now at L 0.35, with 4 µm in each series stack, and the PH1 inverter's nfet is 6 µm at L 0.35, so the latch sets by 3.5 µs. This change alone left one missed cycle from 0.55 V (shortest pulse 150.4 ns, longest gap 539 ns), because VCASC was still 0.52 V at 4 µs, and gave 102.6 ns with no missed cycle from 0.60 V (``signoff sim``, bench cold_start_cycles at slow_cold, schematic). Note 2.5 closes the rest. The wider stacks also coupled more charge onto their middle nodes, and with ph1b at the bottom of the set and reset stacks the node between the two devices was left at ground and pulled to -0.45 V when ph1b fell. In the chain this raised the worst 1.8 V stress from 1.835 to 1.859 V at slow_cold and from 1.711 to 1.783 V at fast_hot, both on xsn1. ph1b now drives the upper device of both stacks, so the node dips only when en falls at the same instant (97 dips in the chain at slow_cold against 172). Against the unchanged cells on the same netlist, with a later extraction of the pump, the chain then gives 1.805 against 1.830 V at slow_cold and 1.689 against 1.737 V at fast_hot (``signoff sim``, bench chain, schematic with the extracted pump, both sides run from the same deck).

4 Pump
======

1. **The pump could not hold 1.25 times its load at slow_cold.** The plan took the end-of-phase gate drive as VBOOST less I/(2fC), but stage 1 carries twice the load current, so its drive droops by 2I/(2fC), 0.44 V at 266 µA with 150 pF. With 100 and 200 µm switches VPUMP was 3.02 V at full load at slow_cold with low capacitors. Doubling the switches gave 3.18 V. Making stage 1's capacitors twice stage 2's at the same area was worse (3.04 V), because stage 2 then droops as much. At 1.25 times the load with the real clock path and low capacitors the pump gave 2.56 V, below the LDO's 2.78 V release. The flying capacitors went from 153 to 182 pF, which gives 2.87 V there.
2. **Both plates low, or both high, drains the pump.** With PH1 and PH2 straight on the plates the dead time turns both PMOS on (charge leaves VPUMP) or both NMOS on (charge returns to VBOOST). The plate drivers follow a latch set by PH1 and reset by PH2, so the plates swap at the same instant.
3. **The pump branch drive bench gave 0.02 V at ff, 0 °C with a 1.50 V boost rail.** The shortened bench starts from initial conditions on VPUMP and VOUT, but there the operating point fails gmin and source stepping, and the transient operating point that replaces it drops the initial conditions. The run then starts from zero, the LDO is released only near 10 µs, and VOUT is 2.18 V at the end of the 16 µs run. The 40 µs bench that ramps from zero gave 2.399 V at the same corner. Neither the pump nor the LDO was changed, and the row stays open until the bench reaches its operating point at that corner.

5 LDO and bias
==============

1. **mult= on a kit device does nothing.** The kit subcircuits use mult only in their mismatch term. Copies of kit devices use m=.
2. **The bias current rose 16 to 25 % with VDDH** from the unequal drain voltages of a short pfet mirror. A stack of six L 0.35 µm devices cuts it to about 4 %.
3. **VOUT overshot to 2.56 V at start-up with the divider alone.** After release the LDO emptied the pump capacitor and went into dropout. An RC soft start on the reference input holds the peak to 2.43 V.
4. **The pass gate floated after release** while the soft-start node was below the pair's threshold. The clamp lets go only once that node passes the threshold.
5. **The hold came back during start-up at slow_cold** when VPUMP dipped to 2.07 V. The hysteresis was widened so the hold returns below 1.81 V.
6. **The loop-gain bench landed in the hold state.** The hold latch gives the regulator a second DC solution with its pass gate shut, and the solver found it at slow_cold. The bench settles a start-up transient with the break network shorted, restarts the solver from its last point and prints the DC output at each load. The divider became a cell of its own so that the loop can be broken at the feedback gate, which draws no current.
7. **The Miller and soft-start capacitors could not be drawn.** At 55 and 32 µm square they exceeded the 30 µm that the kit's MIM generator draws. They are now four units of 27.425 µm and two of 22.585 µm, whose model area (w + 0.15 µm)(l + 0.15 µm) adds up to that of the single square, so the capacitance is unchanged at typical. The units have more edge, so the corner's edge bias moves the Miller capacitance about 0.35 % further than it moved the single square (up with high capacitors, down with low). In ldo_ac on the schematic the phase margins moved by 0.17° at most (divider alone at slow_cold, 66.11 to 65.94°). At tt, ldo_ac, ldo_dc and ldo_line gave the same figures to the printed digits, and the ldo_start peak with the divider alone fell by 0.1 mV. A check of every kit device in the cells against the generators' limits (``make drawable``, also run by the tests) finds no other size that a generator refuses.

6 Whole chain
=============

1. **A 1.8 V stack node reached 3.08 V during the first 2 µs of a cold start.** Node ltx under a W 0.42, L 20 µm starving device in the rectifier has nothing but that device and an off switch on it while the rails ramp from zero. The kit model's charge partition pushes gate charge onto such a node (5.7 V in a four-device deck at L 20, 0.09 V at L 1). The starving device became a 320 kOhm res_high_po, so the node always has a path to ground, and the blanking delay stayed within 3 ns. Gating the long device from PULSE instead pulled its neighbour 0.29 V below ground on every cycle. The worst 1.8 V stress in the chain is now 1.83 V, on a latch stack node of boost_switch at slow_cold.
2. **SKIP went high for one cycle at a VBOOST of 1.26 V in some mismatch samples.** The comparator never glitched. The gated latch behind it flipped when PH2 fell in 0.15 ns and the solver stepped across the edge into the other state. The latch is now a pass gate writing a 200 fF MIM node held by a weak keeper, which no single step can flip.
3. **The first pulse after demagnetisation could start on +0.23 mA at slow_cold, 0.75 V input, VBOOST 1.50 V.** The damper from LX to VIN had its body at ground and 0.75 V of gate drive, so near LX = VIN it conducted about 1 µA and LX kept ringing into the next PH1. The damper is now two back-to-back g5v0d10v5 NMOS with the p-well on their shared source, in deep n-well, and PULSE pulls its gate down so it does not conduct across the switch. The current at turn-on is now reversed at every corner (-0.19 to -0.71 mA).
4. **The switch pulse of the handover cycle is cut short.** At slow_cold, 0.60 V, the delay from CLK to PH1 is 114 ns while VDDH is VIN and 38 ns once VDDH has moved to VBOOST (0.84 to 1.0 V). When RUN rises inside a cycle, that cycle's pulse starts on the slow path and ends on the fast one, so it shrinks to between 33 and 91 ns with mismatch, and a cycle can be skipped just after it. Sizing the clock path cannot close a 75 ns delay difference across ten gates below threshold. A PH1 minimum-width timer held the handover pulse at 105 ns but kept PH1 at 150 ns while VDDH is VIN, which left current in the inductor at the next PH1, so it was not used. The cold-start rows hold the switch pulse while VDDH is VIN, and the longest gap between pulses through the handover, which stays within two cycles. A slower handover in supply_select is the next thing to try.

7 Pump layout
=============

1. **The first extracted pump had VBOOST, vmid and GND on one net.** Neither deep n-well had been drawn. The kit's ring procedure reads the cursor box in internal units and the script worked in microns, so the procedure saw a box narrower than 3 µm, printed a warning and drew nothing, and both NMOS p-wells joined the substrate. The script now switches to internal units around that call, and LVS matches.
2. **The well and source of xr1p were left open.** The latch rails were cut at a coordinate taken from a loop variable that a later loop had reused, so they stopped short of the last column. The rail end is now kept in its own variable.
3. **Magic and KLayout found metal 3 at 0.27 µm from the latch rails (met3.2).** The NMOS drain links of the latch run 0.27 µm above the GND rail. The latch rails are 0.8 µm wide instead of 1.2 µm, which leaves 0.47 µm.
4. **The extracted pump cost 6.6 points of efficiency.** The chain bench at tt gave 38.6 % on the schematic and 32.0 % with the extracted pump. Each row of the capacitor array carried one metal 5 top-plate track per phase across the whole width, so every track lay over the metal 4 top plates of the other phase for half the row. The extraction put 2.70 pF between n1a and n1b and 2.71 pF between n2a and n2b, and these pairs swing in antiphase by about 2.8 V at 4 MHz, which is about 170 µW for both stages. The top plates are now strapped down the columns, each of which holds one phase, with one metal 5 track for each stage. The straps leave the array over their own phase's bottom-plate bus onto a metal 4 bus for stage 2 and a metal 5 bus beyond it for stage 1. In the new extraction (``make extract``) n1a to n1b is 0.056 pF and n2a to n2b is 0.060 pF, while n1a to n2a and n1b to n2b, which move together, rose from 0.14 to 2.73 pF. The pump's area is unchanged at 574 350 µm². The chain bench at tt with the extracted pump (``signoff sim``) now gives 35.3 % efficiency, 2.4005 V output at 0.60 V input and a 26.5 µs cold start. The 2.8 pF from each bottom-plate bus to GND, about 45 µW for both as C V² f, is part of the gap that remains to the schematic.
5. **The extracted pump still costs 3.4 points of efficiency and 179 µW at no load.** After the strap fix the chain bench at tt (``signoff sim``, same cells, pump schematic against extracted) gave 39.0 and 35.6 % efficiency, and the no_load bench 263 and 442 µW of input power against the specification's 500 µW. The pump alone, fed from a held 1.40 V rail with the divider as its only load, drew 142 µA as a schematic and 218 µA extracted, 107 µW more. Summing C ΔV² f over the extracted capacitors, with each plate swinging by VBOOST, accounts for 85 µW of that. The metal 3 bottom-plate buses over the substrate take 44 µW (2.86 and 2.79 pF to GND), the top plates 12 µW (0.4 pF each to GND) and the coupling between the two bottom-plate buses 11 µW (0.35 pF). These are the plates' own capacitance to the substrate and are the price of 0.57 mm² of flying capacitance, so the layout was kept and the extracted figures are the ones signed off.

8 Simulation time
=================

1. **CI failed on a slower machine of the same kind.** The first landing's sign-off took 10 216 s of ngspice CPU and 32 minutes of CI on one machine, and 67.5 minutes and SIGNOFF FAIL on another, where every chain and no_load run passed its 25-minute limit. The switching edges force about 300 time points a clock cycle, so a run's cost follows its simulated time. The budget is 500 s for the longest run and 6 000 s in all on a machine where boost_dcm at tt with the rail held at 1.30 V takes 65 s. That run takes 59 s here, which scales the budget to 454 s and 5 450 s. The benches were cut as follows, with the figures checked at one corner before and after each change:

   - The chain covers 65 µs (cold start, a 10 µs window at 0.60 V, the step at 50 µs and a 10 µs window at 0.75 V) instead of 100 µs, and no_load 60 µs instead of 85 µs, with a power window from 28 to 50 µs that holds 13 to 28 pulses with the extracted pump.
   - pump_drive and pump_load start from a settled pump rail (``.ic``) and end at 16 and 15 µs instead of 40 and 30 µs. An initial condition on VOUT as well stopped the operating point converging at ff, 0 °C, the solver's fallback then dropped every initial condition, and the run started from zero. The regulator's hold latch is now started released instead, and the input rail comes up after the operating point.
   - skip_threshold moves the rail at 15 mV/µs only across the band where the thresholds lie (17.8 µs instead of 50 µs), and boost_dcm ends at 8 µs instead of 15 µs.
   - The chain, no_load and pump_drive run at a relative tolerance of 2e-3. At tt the chain's figures moved by 0.07 point of efficiency, 11 mV of stress, 0.13 mV of ripple and 0.05 µs of start-up, and its time fell by a third. A tolerance of 3e-3 raised the stress figure to 2.004 V, a 5 ns maximum step raised the ripple by 2 mV and the stress by 0.09 V, and a charge tolerance of 1e-13 C put a 3.38 V spike on a stack node, so none of these was kept.
   - Magic extracts one device a finger, 320 in the pump against 28 in its schematic, which tripled the pump's simulation time. The fingers are merged back into one device each, which leaves the parasitic capacitors as they are and is checked against the schematic by the sign-off.
   - The time of each run is printed by ngspice's own ``rusage``. The installed ngspice has no CPU clock and prints elapsed time, so the first CI run, with ten simulations on eight cores, read every run 35 to 60 % over its time alone (5 967 s in all). The whole macro now signs off on every core but one and the other configurations follow one another on the last.

   The time of each bench in CI is listed in the following table, with the first landing's figures and those of the drawn pump's landing beside it. All are totals over the runs of the bench from clean-clone CI runs, and the limit is that of each run. A command bench (model, model_sweep) counts as one run a corner, timed by the sum of its simulations.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - First landing (s)
        - Drawn pump (s)
        - With the model (s)
        - Longest run (s)
        - Limit of a run (min)
      * - chain
        - 4
        - 3 323
        - 1 345
        - 1 259
        - 327
        - 30
      * - no_load
        - 3
        - 1 958
        - 820
        - 781
        - 268
        - 30
      * - skip_threshold
        - 30
        - 1 675
        - 583
        - 547
        - 22
        - 5
      * - pump_drive (awalift.toml)
        - 30
        - 2 361
        - 576
        - 500
        - 21
        - 5
      * - cold_start_cycles
        - 12
        - 313
        - 338
        - 296
        - 32
        - 5
      * - boost_dcm
        - 6
        - 390
        - 215
        - 212
        - 38
        - 5
      * - selector
        - 2
        - 93
        - 96
        - 94
        - 52
        - 5
      * - crossings.toml and pump.toml
        - 6
        - 148
        - 142
        - 129
        - 45
        - 5 and 6
      * - ldo_ac, ldo_dc, ldo_line, ldo_start, pump_load
        - 43
        - about 5
        - 49
        - 48
        - 23
        - 2 and 5
      * - model
        - 3
        - –
        - –
        - 512
        - 175
        - 15
      * - model_sweep
        - 3
        - –
        - –
        - 262
        - 89
        - 8
      * - planted circuit faults
        - 33
        - –
        - –
        - 275
        - 91
        - 2 and 8
      * - all
        - 175
        - 10 216
        - 4 164
        - 4 916
        - 327
        -

   The figures with the model come from the clean-clone CI run that the README's results come from, in which ``.ci/run`` took 15 min 17 s on 8 cores. The whole sign-off, faults included, took 4 916 s against 7 500 s scaled to 6 808 s, and its longest run 327 s against 454 s.


9 Model and planted faults
==========================

1. **The first boost fit missed the transistors by 3.9 points at tt.** The rectifier resistance was chosen so that the closed-form pulse drew the measured energy from VIN, which gave 21 Ω and a fixed loss of −102 pJ a pulse. The switch and rectifier resistances are now read from LX and the inductor current on each side of the peak of every pulse in the block run (4.6 Ω for the rectifier at tt, against about 5 Ω in its cell). An input correction and a fixed loss, each linear in VIN, take up what the closed-form pulse leaves out (the ring after demagnetisation, the dead-time diodes, the LX capacitance). The model bench at tt then gave 36.22 % against 35.23 % on transistors, 0.99 points apart.
2. **The model bench stopped at slow_cold on a solver note.** Its log check took ngspice's "Dynamic gmin stepping failed" line, which is followed by a converged operating point, for a failed run. The check now fails on errors, aborted runs and failed measures only.
3. **The model's regulator passed no ripple and met a load step without a dip.** It set VOUT on a first-order path and sourced whatever current the output needed, so model_sweep printed 0 mV of ripple. The pass current is now a transconductance of 2π·f_c·C_out with a leaky integral path, so the loop gain is the measured DC gain with one pole at the measured crossover, which is interpolated by pass current between the three loads of the block run. A supply path H0 + H∞·s/(s + ωh), fitted from an AC run from the pump rail, adds the pump rail's ripple. model_sweep at tt then gave 10.8 mV of ripple, and the rerun of the lowest-efficiency point on transistors at each corner gave 6.0, 9.3 and 6.1 mV against 5.6, 8.4 and 4.9 mV from the model.
4. **The planted flying-capacitor fault first failed to build.** Drawn in the layout alone, the slip stopped ``make extract`` in LVS (the MIM area of the schematic against a tenth of it in the layout), and a fault whose build fails is not a catch. The slip is now made in both views, as a wrong unit size would be copied from one to the other, so LVS passes and only the pump's performance shows it.
5. **Under that fault the pump fit stopped with an error at slow_cold and fast_hot.** The faulty pump's rail kept falling through the block run, the averages did not settle, and the bench ended without a figure, which is no catch either. A rail that keeps falling by steps that do not shrink is now taken at its floor, and a note is printed. model_sweep then gives a lowest output of 1.45, 1.48 and 1.40 V at tt, slow_cold and fast_hot, against 2.304 V for the row model_output_low. On the design the pump figures are unchanged.


10 Pump well junctions and the on-time limit
============================================

1. **The pump's p-well to deep n-well junctions were in no netlist.** Stage 1's nfet p-wells sat on VBOOST over a deep n-well on VPUMP, which a cold start forward-biases while VPUMP is still low, and Magic extracts no well junction. Each deep n-well is now tied to its own p-well (stage 1 to VBOOST, stage 2 to the middle rail), so that junction carries no bias, and only the deep n-well to substrate junctions remain, reverse-biased, as estimated parasitics of the top level.
2. **With the pump's pfet drain PNPs in the top level, the cold start failed at slow_cold.** While VBOOST is near 1.2 V the stage-1 pfets barely conduct, and their drain junctions to the well carried the middle rail's charge, so the estimated PNPs sent 8.9 nC to the substrate. The chain then read 40.47 µs of cold start and 84 mV of ripple at 0.60 V at slow_cold. A 5 V nfet diode from each flying node to its stage output, in a deep n-well of its own on its anode, now carries that charge. Clamping stage 1 alone moved the loss to stage 2 (1.7 nC, 37.2 µs), so both stages are clamped. The chain at slow_cold then gave 34.64 µs (``signoff sim``, bench chain, extracted pump).
3. **The first on-time timer cut pulses at a cold start.** Its reset nfet at L 0.15 stalled with VDDH at 0.6 V at slow_cold, the timer ratcheted up from cycle to cycle, and cold-start pulses were cut to 2 ns with 13 missed cycles. The reset nfet is 4 µm at L 0.35, and the charging pfet is a long standard-threshold device, which stalls while VDDH is still VIN.
4. **The timer first ended pulses near 100 ns,** inside a normal PH1, because its MOS capacitor is depleted at low voltage. The capacitor is larger and the resistor 400 kΩ.
5. **Clearing the enable latch alone did not turn the switch off while PH1 stayed high,** because the shifter's pull-up on lsa is gated by PH1. A weak pfet gated by the latch lifts lsa. At 1 µm it doubled the leak that the shifter's pull-down must beat at a cold start, so the shortest cold-start pulse fell to 92.9 ns and the 0.55 V stretch start missed a cycle. It is now 0.42 µm wide at L 1 µm.
6. **The held-input bench first read nonsense,** because a run from zero left VCASC low. The bench steps the input down from 0.60 V with VCASC preset.
7. **After the input sag the output stayed 2 % high for more than 7 µs at slow_cold** before the pump clamps existed, as the LDO overshot on leaving dropout. The clock stop now starts 14 µs after the input is back. With the clamps the recovery reads 0.5 µs, which was not analysed further.

11 Input rectifier
==================

1. **The active switch chattered at turn-on,** because the pin fell back to VIN as soon as the switch conducted. The comparator's turn-on is held 25 mV above VIN while the switch is off.
2. **Fast gate edges retriggered the comparator** through the switch's gate-drain capacitance. The output stage is weak, with edges of about 2 µs.
3. **The first switch latch settled at a mid-level of about 0.74 V** with its delay reset and a mutual interlock. It is a NAND latch, and the interlock was removed.
4. **The comparator's second stage gave +2, +20 and −2.6 mV of offset across the corners.** The second stage is differential and compares the two first-stage outputs, which meet exactly when the pin equals VIN, and the input devices are larger.
5. **A side could turn on while the opposite pin was high,** which shorted VIN through 0.1 to 0.3 A. A side may now set and hold only while the opposite pin is below about 0.37 V. The first inverter of that check tripped at 0.52 V and was resized.
6. **A turn-off at reverse current threw the opposite pin up** and flipped the bridge into backward conduction. The delay before conduction may end was cut from 50 µs to 3 to 4 µs. A variant with a positive offset, one enable a half-cycle and arming on a seen forward current collapsed VIN at 100 Hz and was not kept.
7. **The turn-off delay first held off for good,** with 16 % reverse charge at slow_cold. It was a stack of four long pfets, and the model charged their floating inner nodes to about 30 V. The delay is now charged through a resistor.
8. **A ``.meas`` parameter line failed in the deck,** so the figures are computed in the control block.
9. **Pins kicked to 2.2 V during an over-voltage stop at slow_cold,** because the weak pull-up that turned a switch off let its well drag the gate up to about 1.76 V. A pfet now switches the gate off at full drive and holds it near VDDH, so the switch carries the kick back into VIN and the pins peak near 1.8 V. Shunts on the pins during a stop were tried first and not kept, because the shunted coil current cut the efficiency to 33 to 49 %.
10. **Inner nodes of the latch NANDs and of the stop-gated output stack reached 2.2 to 3.7 V,** charged by the model while both devices of a stack were off. Each NAND has the input that rests high next to ground, and each such node has a 1 MΩ path that carries no current at rest.
11. **A latch sat at 0.72 V for milliseconds at fast_hot,** with 79 % efficiency, VIN down to 0.553 V and 35 mA flowing back. Its arming delay was cleared at once, so a reset could end while the latch was still balanced. The delay is cleared through its resistor, so a reset outlasts the latch's flip.
12. **A quarter of the comparators' mirror current made them chatter at a crossing** (one mismatch sample at 4.76 % reverse charge), so the full current was kept.
13. **In DC mode at slow_cold both upper switches conducted into the grounded pins,** from about 30 µs, when VOUT powered the over-voltage comparator and the stop let go. Both latches had been set by a glitch at the handover, and VIN drove 66.5 mA into the pins, so the chain read 1.53 % efficiency (``signoff sim``, bench chain at slow_cold). Each latch is now also held reset while its own pin is below about 0.37 V, which a conducting pin never is, and the same run gives 34.5 % with a cold start of 34.93 µs.
14. **In the cell's own bench the switches chatter backwards at 1 kHz at fast_hot,** with 27 to 29 % reverse charge at E 0.9 V before the own-pin reset of note 13 and 63.7 % after it, pins kicked to 2.54 V and a run of 237 s (``signoff sim``, bench rectifier_ac at fast_hot). That bench runs the cell without the substrate PNPs and NPNs that the top level places on AC1, AC2 and VIN, so these are figures of the cell alone, and the datasheet gives none for that case. At slow_cold a pin ramped below VIN makes the switch turn on again in reverse every few microseconds, so the model's fit finds no turn-off there. The VIN rows at 1 kHz hold (0.632 V lowest). The cell was not changed for either case.

12 Rectifier model
==================

1. **The model's boost never ended a long pulse,** because its step counter saturated at two clock cycles. A pulse with VBOOST far below its level then drew input current for good and VIN collapsed in the AC cold start. The counter now runs to the pulse's full length.
2. **The model's boost could not lift VBOOST from 0 V,** because its delivery was the pulse energy over VBOOST and the fixed loss exceeded the pulse energy. VBOOST has a 1 mV floor in that division, and the fixed loss scales with (VBOOST/VIN)² below VIN, which regulation never reaches.
3. **The rectifier model opened at the first step of every conduction,** where the drop is still tiny while the coil current rises. The end of conduction is judged only while the current falls or runs backwards.
4. **The turn-off fit broke in turn on three methods.** The steepest fall was not found at fast_hot, where the switch opens near zero current, and a departure from a straight line was thrown off by the path's curvature. The fit takes the last conducting sample before 1 µs without current.
5. **The passive-path block run measured a false path,** because a source on the grounded pin drove reverse current from the start, which a floating coil does not. The run drives the pins through the coil.
6. **The model missed the transistors' efficiency by 4.7 points with an instant stop.** On transistors the switch keeps conducting for about 30 µs after the stop and its current then collapses over about 20 µs. The model takes both times from the stop's block run, which brought it within 0.9 points at tt.
7. **The model's pump fit stopped at fast_hot once the pump had its start-up clamps.** VPUMP in the 12 µs block run creeps by about 1 mV/µs at 100 µA (window averages 3.9503, 3.9522 and 3.9544 V), so the extrapolation finds no limit, and model_efficiency, model_output_low and model_output_high have no figure at fast_hot (clean-clone run of ``.ci/run``). A 20 µs run with 4 µs windows settled the level, but then the input current's averages (0.4682, 0.4628 and 0.4649 mA) did not settle, so the run was put back and the rows stand open.
8. **The transistor run on the coil took 154 s at tt** with an earlier cell that chattered at the stop. A relative tolerance of 2e-3 and a 5 µs maximum step cut it to 50 s for 0.1 points, and with the latched cell it takes 4 s.

13 Undervoltage hold
====================

1. **Without a hold the AC cold start stalled at 0.510 V at slow_cold,** because the boost starts near 0.55 V and draws 4.16 mA (2.28 mW), more than the passive path gives (``signoff sim``, benches input_draw and rectifier_start). The hold keeps the boost switch off until VIN passes 0.571 V at slow_cold, where the draw is 52 µA.
2. **The first hold released at low VIN and held above,** from an even number of inverters. One inverter was added.
3. **The hold let the macro start at 0.548 V,** although a slow ramp gave 0.558 V, because its inverter and pull-up were too weak at slow_cold. The inverter is at L 0.35, the output swings fully on VIN, and the sense device is weaker.
4. **A HOLD at VIN level would leave the enable's pfet partly on once VDDH is VBOOST.** RUN clears the hold at the handover, and an input sag after the start is met by the boost and its on-time timer.
5. **The AC chain testbench first collapsed VIN,** because an initial condition on the storage capacitor's series-resistance node set the 220 µF to 0 V. A measurement at the last time point also failed, so the window ends 0.1 µs before the run.
