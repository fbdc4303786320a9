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

2 Cascode bias
==============

1. **The clocked doubler stalled at 0.94 V at slow_cold.** Its charging nfets had their bulks at ground and the body effect left the flying capacitors refilled to 0.4 V only. The bulks are at VIN, in deep n-well.
2. **VCASC sagged below 1.1 V once the switch driver ran from it.** The driver takes about 3 pC a pulse, 10 to 23 µA, and the 12.8 pF doubler had an output resistance near 20 kOhm. The flying capacitors are 72 pF and the reservoir 146 pF.
3. **The larger doubler stuck near 0.3 V at a cold start.** With a large reservoir the output pfets clamp the loaded top plates, so the opposite charging nfet never gets gate drive. All switch gates now come from a separate, unloaded gate doubler that shares the bottom plates.
4. **The cycle minimum of VCASC is set by the fall of LX, not by the average load.** LX falling drags VCASC through the 7 mm cascode's channel capacitance. The reservoir was sized for that dip (45 to 62 mV).

3 Boost switch, rectifier and skip comparator
=============================================

1. **Cold-start pulses at slow_cold peaked at 1.1 mA.** With VDDH at 0.6 V the lvt switch gate stays below threshold. The switch is driven from VCASC through a level shifter and a tapered driver, and PH1 drives the shifter's pull-down directly so no slow VDDH gate sits in the turn-on path.
2. **The rectifier could latch on without a forward current.** DONE then stayed low and 55 mA flowed back from VBOOST. A late term clears the latch 20 to 40 ns after PULSE falls.
3. **An LC ring of about 1.6 mA followed each demagnetisation** and the next pulse could start on it. A 1.2 mm 5 V NMOS damper from LX to VIN is on while the rectifier is off.
4. **The zero-current detector node dipped to -0.34 V at each switch edge**, through a well tied to LX. The well moved to VBOOST.
5. **The comparator offset sigma was 15 mV** from 2 µm lvt loads. The loads are now 16 µm stacks of L 0.35 µm devices, which also stops the second stage sticking high through leakage at fast_hot.
6. **A floating PMOS stack node showed -0.54 V.** Trapezoidal integration rings on such nodes. Every run uses gear integration, and the first whole-chain run, made with trapezoidal integration, showed a 7.7 V spike on a logic stack node for the same reason.

4 Pump
======

1. **The pump could not hold 1.25 times its load at slow_cold.** The plan took the end-of-phase gate drive as VBOOST less I/(2fC), but stage 1 carries twice the load current, so its drive droops by 2I/(2fC), 0.44 V at 266 µA with 150 pF. With 100 and 200 µm switches VPUMP was 3.02 V at full load at slow_cold with low capacitors. Doubling the switches gave 3.18 V. Making stage 1's capacitors twice stage 2's at the same area was worse (3.04 V), because stage 2 then droops as much. At 1.25 times the load with the real clock path and low capacitors the pump gave 2.56 V, below the LDO's 2.78 V release. The flying capacitors went from 153 to 182 pF, which gives 2.87 V there.
2. **Both plates low, or both high, drains the pump.** With PH1 and PH2 straight on the plates the dead time turns both PMOS on (charge leaves VPUMP) or both NMOS on (charge returns to VBOOST). The plate drivers follow a latch set by PH1 and reset by PH2, so the plates swap at the same instant.

5 LDO and bias
==============

1. **mult= on a kit device does nothing.** The kit subcircuits use mult only in their mismatch term. Copies of kit devices use m=.
2. **The bias current rose 16 to 25 % with VDDH** from the unequal drain voltages of a short pfet mirror. A stack of six L 0.35 µm devices cuts it to about 4 %.
3. **VOUT overshot to 2.56 V at start-up with the divider alone.** After release the LDO emptied the pump capacitor and went into dropout. An RC soft start on the reference input holds the peak to 2.43 V.
4. **The pass gate floated after release** while the soft-start node was below the pair's threshold. The clamp lets go only once that node passes the threshold.
5. **The hold came back during start-up at slow_cold** when VPUMP dipped to 2.07 V. The hysteresis was widened so the hold returns below 1.81 V.
6. **The loop-gain bench landed in the hold state.** The hold latch gives the regulator a second DC solution with its pass gate shut, and the solver found it at slow_cold. The bench settles a start-up transient with the break network shorted, restarts the solver from its last point and prints the DC output at each load. The divider became a cell of its own so that the loop can be broken at the feedback gate, which draws no current.

6 Whole chain
=============

1. **A 1.8 V stack node reached 3.08 V during the first 2 µs of a cold start.** Node ltx under a W 0.42, L 20 µm starving device in the rectifier has nothing but that device and an off switch on it while the rails ramp from zero. The kit model's charge partition pushes gate charge onto such a node (5.7 V in a four-device deck at L 20, 0.09 V at L 1). The starving device became a 320 kOhm res_high_po, so the node always has a path to ground, and the blanking delay stayed within 3 ns. Gating the long device from PULSE instead pulled its neighbour 0.29 V below ground on every cycle. The worst 1.8 V stress in the chain is now 1.83 V, on a latch stack node of boost_switch at slow_cold.
2. **SKIP went high for one cycle at a VBOOST of 1.26 V in some mismatch samples.** The comparator never glitched. The gated latch behind it flipped when PH2 fell in 0.15 ns and the solver stepped across the edge into the other state. The latch is now a pass gate writing a 200 fF MIM node held by a weak keeper, which no single step can flip.
3. **The first pulse after demagnetisation could start on +0.23 mA at slow_cold, 0.75 V input, VBOOST 1.50 V.** The damper from LX to VIN had its body at ground and 0.75 V of gate drive, so near LX = VIN it conducted about 1 µA and LX kept ringing into the next PH1. The damper is now two back-to-back g5v0d10v5 NMOS with the p-well on their shared source, in deep n-well, and PULSE pulls its gate down so it does not conduct across the switch. The current at turn-on is now reversed at every corner (-0.19 to -0.71 mA).
4. **The switch pulse of the handover cycle is cut short.** At slow_cold, 0.60 V, the delay from CLK to PH1 is 114 ns while VDDH is VIN and 38 ns once VDDH has moved to VBOOST (0.84 to 1.0 V). When RUN rises inside a cycle, that cycle's pulse starts on the slow path and ends on the fast one, so it shrinks to between 33 and 91 ns with mismatch, and a cycle can be skipped just after it. Sizing the clock path cannot close a 75 ns delay difference across ten gates below threshold. A PH1 minimum-width timer held the handover pulse at 105 ns but kept PH1 at 150 ns while VDDH is VIN, which left current in the inductor at the next PH1, so it was not used. The cold-start rows hold the switch pulse while VDDH is VIN, and the longest gap between pulses through the handover, which stays within two cycles. A slower handover in supply_select is the next thing to try.
