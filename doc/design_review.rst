.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings against the plan and their cover
.. ---------------------------------------------------------------------------

========================
Awalift design review
========================

1 Result
========

The plan was reviewed against the specification before design work. Each finding below is a failing case that was worked through from the plan's numbers, with its severity, the change that answers it and the run that covers it. Rows named in the last column are project rows of the sign-off configuration (``signoff/awalift.toml``) unless they are rows of the specification. A second review of the plan added findings 13 to 15, a review of the first landing, which also ran a clean clone's CI on a second machine, added findings 16 to 19, and a review of the drawn pump, the model and the datasheet added findings 20 to 25. Findings 26 to 30 are cases that the plan of the input rectifier did not hold, met while it was designed.

The findings and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Between switch turn-off and rectifier turn-on the inductor current flows in the rectifier's drain junction, so LX reaches VBOOST plus a diode (2.3 to 2.5 V) across the 1.8 V switch. A 5 V cascode gated from VDDH would stay off at a cold start, where VDDH equals VIN.
     - serious
     - A g5v0d10v5 cascode sits between LX and the switch, gated by VCASC from a clocked doubler on VIN. LX touches 5 V devices only. The switch driver also runs from VCASC, so the switch gets about 2·VIN of drive at a cold start, and the doubler was sized for that load.
     - ``stress_loaded``, ``stress_no_load``; ``cascode_first_pulses`` (cold start at slow_cold, 0.60 V)
   * - 2
     - A PMOS-input first stage cannot drive the pass gate above about 2.4 V, which the pass device needs at fast_hot and with the divider alone, so the output would follow the pump.
     - serious
     - NMOS-input pair with a PMOS mirror to VPUMP, output range up to VPUMP less about 0.2 V.
     - ``ldo_line_low``, ``ldo_line_high`` (pump rail from 4.8 down to 2.7 V at every corner); ``pm_10k``, ``pm_100k``, ``pm_divider``
   * - 3
     - One pulse lifts a 3 nF boost rail by 0.28 V at 0.75 V input, and the once-a-cycle skip decision makes a 40 to 300 kHz sawtooth that the LDO passes, so the 20 mV ripple budget does not close.
     - serious
     - boost_cap of 11 nF, pump_cap of 1.5 nF, and LDO first-stage bias that follows the pass current, so the loop crosses well above the skip sawtooth into 10 kOhm.
     - ``ripple_0v60``, ``ripple_0v75``; the model sweep over 0.60 to 0.75 V at 8 to 12 kOhm in ``make model-records``, whose lowest-efficiency point is rerun on transistors, and the rows ``model_output_low`` and ``model_output_high``
   * - 4
     - With 84 pF flying capacitors the pump's end-of-phase gate drive at slow_cold falls to the switch threshold and the pump cannot deliver its load.
     - serious
     - 182 pF flying capacitors and switches of 200 and 400 µm at L 0.5 µm. Note that stage 1 carries twice the load current, so its drive droops by 2I/(2fC), not I/(2fC).
     - ``pump_margin`` (slow_cold, 1.25 times full load); ``pump_branch_drive_output``, ``pump_branch_drive_ripple``
   * - 5
     - With VDDH = VIN = 0.60 V at slow_cold every gate of the clock path is below threshold and the switch pulse shrinks or vanishes.
     - serious
     - Clock path sized for that case with every low-voltage nfet at L 0.35 µm, a level shifter with a current-mirror set branch, and the switch driven from VCASC through a level shifter.
     - ``cold_start_gate_high``, ``cold_start_missed_cycles`` (slow_cold, 0.60 V, while VDDH is VIN); the 0.55 V case as stretch rows
   * - 6
     - Cross-coupled selector PMOS leave VDDH floating while VBOOST is within a threshold of VIN, so VDDH sags and pulses stop.
     - serious
     - A hysteretic detector holds the VIN-side switch on until VBOOST exceeds VIN by about 0.25 V, then hands over break before make. A start-up inverter on VIN holds the state while VDDH is too low for the logic.
     - ``selector_sag`` (slow_cold, ramps of 2 and 40 µs); VDDH is compared with VIN before RUN and with VBOOST from 100 ns after it
   * - 7
     - At 0.75 V the inductor needs longer to demagnetise than the rectifier window, so the next pulse starts on a live current and the rail climbs.
     - serious
     - Only the zero-current detector ends rectifier conduction, and a pulse is allowed only when DONE was high at the start of PH1. A damper from LX to VIN, two back-to-back NMOS in deep n-well, ends the ring after demagnetisation.
     - ``dcm_turn_on_current`` (0.75 V, boost rail held at 1.30 and 1.50 V, every corner)
   * - 8
     - The OTA tail conducts before its pair can regulate, so VOUT follows the pump up during start-up.
     - minor
     - The pass gate is held at VPUMP until VPUMP passes about 2.78 V, with a soft start on the reference input.
     - ``ldo_start_peak`` (10 kOhm and divider alone, every corner); ``cold_start``
   * - 9
     - A 10 µs window holds one or two no-load pulses, and leaves stored energy unaccounted in the efficiency.
     - minor
     - Each power window runs from one switch turn-on to a later one, holds at least ten pulses, and takes out the change of energy on boost_cap, pump_cap and the output capacitor.
     - measurement tests with a pulsed source, stored energy and a window moved by half a period
   * - 10
     - Twelve chain-length runs need two waves on 8 cores.
     - minor
     - At most eight chain-length runs, faults on short benches, and the CPU time of every run printed by CI.
     - the CPU time table that CI prints
   * - 11
     - Stage 1 pump NMOS in the substrate take 1.4 V of body bias and the pump output collapses.
     - minor
     - The NMOS of both stages sit in deep n-well with their bulks at the stage input.
     - the schematic's bulk nets; LVS with named bulks once the pump is drawn
   * - 12
     - The skip-threshold rows accept about ±90 mV and run at typical only, and the stress rows run without mismatch.
     - minor
     - No change to the locked rows. A 30-sample no-load stress run at fast_hot on the extracted pump is kept outside CI as the make target ``stress-mismatch``, whose result, misses included, is recorded in ``doc/stress_mismatch.rst``.
     - ``comparator_threshold_rise``, ``comparator_threshold_fall``; ``make stress-mismatch``
   * - 13
     - At a cold start the rectifier PMOS body diode carries the inductor current, and on silicon its p+/n-well/substrate PNP sends most of it to ground, which ngspice does not show.
     - serious
     - A 5 V NMOS in deep n-well, diode-connected from LX to VBOOST, carries the start-up and dead-time current so that the PMOS drain diode stays off, and its deep n-well is tied to LX. The kit's vertical PNPs under the rectifier drains and the cascode_bias output pfets, and the deep n-well junction, are estimated parasitics of the top level, so every whole-macro run carries them.
     - ``cascode_first_pulses`` and ``cold_start`` show the start-up through the NMOS diode; the chain prints the charge that the PNP collectors take up to the cold-start settling time (``substrate_nc``, ``substrate_injected_nc``)
   * - 14
     - The demagnetisation interlock can hold the switch off for good at a cold start while its detector is unbiased, and no cold start is run with mismatch.
     - serious
     - While RUN is low the rectifier is held off and DONE is forced high. A latch that was set without a forward current is cleared 20 to 40 ns after the pulse.
     - ``cold_start_interlock_mismatch`` (slow_cold, 10 samples, longest gap between pulses)
   * - 15
     - The pump's worst case, slow and cold with low capacitors, is run nowhere, and there VPUMP may stay below the LDO release.
     - serious
     - The pump was widened for slow_cold (finding 4). The crossing runs at ss, 0 °C with low capacitors are a configuration of their own.
     - ``signoff/crossings.toml``: ``pump_margin_low_caps``, ``pump_drive_low_caps``
   * - 16
     - The commit that passed CI in 32 minutes took 67.5 minutes on a second machine of the same kind and ended SIGNOFF FAIL, because every chain and no_load run passed its 25-minute limit. The extracted pump adds to every chain run.
     - serious
     - The chain covers 65 µs instead of 100 µs and no_load 60 µs instead of 85 µs. Block benches whose rows are not about start-up start from settled reservoirs (pump_drive, pump_load) or from a shorter ramp (skip_threshold, boost_dcm). The chain, no_load and pump_drive decks run at a relative tolerance of 2e-3, shown at tt to move no figure by more than 0.1 point or 11 mV. The extracted pump's fingers are merged back into one device each. Every bench has a time limit of at least four times its time on the machine that measured it, the other configurations run beside the whole macro on a core of their own, and CI prints the time of every run, longest first.
     - the time table that CI prints; a clean-clone run of ``.ci/run``
   * - 17
     - The Miller capacitor (55 × 55 µm) and the soft-start capacitor (32 × 32 µm) of the LDO exceed the 30 × 30 µm that the kit's MIM generator draws, which no bench shows.
     - minor
     - Both are split into kit-size units of the same capacitance, and a check of every kit device of every cell against the generators' limits runs with the tests.
     - ``make drawable`` and ``tests/test_drawable.py``; ``pm_10k``, ``pm_100k``, ``pm_divider``, ``ldo_start_peak`` rerun
   * - 18
     - With the deep n-well of the rectifier's NMOS diode on VBOOST, its p-well (at LX) to deep n-well junction is forward-biased by the same drop as the diode, and its vertical PNP sends the start-up current to the substrate.
     - minor
     - The deep n-well sits on LX, as the cell says beside the device, and its junction to the substrate is an estimated parasitic of the top level with the PNPs of finding 13.
     - ``cold_start`` at slow_cold with the parasitics; ``substrate_nc``, ``substrate_injected_nc`` of the chain at every corner
   * - 19
     - The ring after demagnetisation might meet PH1 in its forward half with the boost rail between the two held levels of the rows, near the regulated 1.41 V.
     - not shown
     - No change. boost_dcm at tt with the rail held at 1.40 and 1.42 V gave −0.449 and −0.509 mA at switch turn-on (``signoff sim``, schematic), reversed like the two locked levels.
     - ``dcm_turn_on_current`` (1.30 and 1.50 V, every corner)
   * - 20
     - Stage 1's nfet p-wells sit on VBOOST over a deep n-well on VPUMP, so a cold start forward-biases that junction while VPUMP is low, and the pfet drains do the same against their wells at each plate edge. Neither junction is in the MOS models or the capacitance-only extraction, so the chain credits that charge to VPUMP.
     - serious
     - Each deep n-well of the pump is tied to its own p-well, so that junction carries no bias. A 5 V nfet diode from each flying node to its stage output, in a deep n-well of its own on its anode, carries the start-up charge that the pfet drains would. A substrate tap ring surrounds the pump's devices. The pfet drain PNPs and the deep n-well to substrate junctions are estimated parasitics of the top level, so the chain prints their charge.
     - ``cold_start`` at slow_cold; ``substrate_nc`` and ``substrate_injected_nc`` of the chain at every corner; ``signoff/pump.toml`` (DRC, LVS, the planted layout fault)
   * - 21
     - The model and the stored-energy correction take the reservoir capacitances as constants (boost_cap 10.4 nF at every corner), while the MIM moves by about ±12 % between capacitor corners.
     - minor
     - The reservoirs are read at the corner from the netlist as simulated, by a 10 kHz AC run of the MIM and MOS capacitors on VBOOST, VPUMP and VOUT (10.97, 1.497 and 0.984 nF at tt, 11.27, 1.571 and 1.035 nF at slow_cold, 10.68, 1.427 and 0.935 nF at fast_hot). The model and the stored-energy correction of every power window take them from there.
     - ``model_efficiency``, ``model_output_low``, ``model_output_high``; the measurement tests
   * - 22
     - The 30-sample no-load stress record ran at fast_hot, while the nominal worst stress is at slow_cold, on a latch stack node whose dips follow edge timing.
     - minor
     - The record runs 30 samples at each of slow_cold and fast_hot and judges each corner on its own line. It was not rerun in this revision, because a no-load run with the input rectifier in the netlist takes about 400 s on the machine used and the 60 runs did not fit beside the sign-off. The fast_hot record of the earlier revision stands, and the item stays in the pending list.
     - ``make stress-mismatch``
   * - 23
     - ldo_ac and ldo_start at slow_cold feed 2.9 V through 1.7 kΩ, which leaves VPUMP near 2.45 V into 10 kΩ, with the pass device out of saturation, while the chain's VPUMP sits near 3.7 V.
     - minor
     - The LDO testbenches are fed from the pump's own open-circuit level (4.13 V) through its output resistance (1.3 kΩ), which puts VPUMP at 3.78 to 3.79 V into 10 kΩ at every corner. The old feed stays in ldo_ac as the printed dropout case.
     - ``pm_10k``, ``pm_100k``, ``pm_divider``, ``ldo_start_peak``; the printed figure ``ldo_ac.pm_low_rail_deg``
   * - 24
     - The datasheet said that every testbench holding the pump simulates its extraction, but the crossing table ran on the schematic netlists.
     - minor
     - The datasheet names the configurations and records that simulate the extraction, and says that the crossing table used the pump's schematic.
     - the datasheet, sections 4.1 and 4.2
   * - 25
     - With VBOOST regulated, an input that sags to 0.50 V (0.55 V at slow_cold) stops the duty shaper's level shifter, so PH1 stays high and the boost switch stays on. The input then carries 19 to 33 mA and VOUT falls to 1.1 V.
     - serious
     - An on-time timer in boost_switch starts with PH1, clears the enable latch 145 to 195 ns after PH1 rises whatever PH1 does, and is reset only when PH1 falls, so a clock that is frozen high, missing or too small for the shifter gives at most one pulse of one normal PH1 (up to 112 ns) plus the timer's spread. Its charging pfet stalls while VDDH is still VIN, so it never cuts a cold-start pulse.
     - ``on_time_held_input``, ``on_time_input_current``, ``on_time_frozen_clock`` (input held from 0.30 to 0.75 V with VBOOST held, every corner); ``input_sag_recovery``, ``clock_stop_recovery`` (every corner)
   * - 26
     - A full gate-cross-coupled bridge, as the plan's passive path, conducts backwards at low frequency once the EMF falls below VIN, and in DC mode its upper pfets, gated by the grounded opposite pin, short VIN to the AC pins.
     - serious
     - The passive upper pfets are small and are opened by RUN once the supply selector hands VDDH to VBOOST, so they carry only the cold start. The active path's comparators end conduction at zero current.
     - ``rectifier_reverse_mismatch``; the DC-mode rows of the specification with the rectifier in the netlist (``output_0v60``, ``cold_start``, ``no_load_power``)
   * - 27
     - VREF is a gate-load-only input, and a divider of VIN alone cannot reach 1.20 V, so the plan's over-voltage comparator on a VIN divider against VREF cannot trip at 0.75 V.
     - serious
     - The comparator takes a res_high_po divider from VOUT to VIN, whose tap is VIN + 0.294·(VOUT − VIN), against VREF, so it trips at VIN = 0.70 V with VOUT regulated. While VOUT is low at a start-up the threshold lies far above the range, so the stop cannot block a start.
     - ``rectifier_vin_high_no_load`` and ``rectifier_vin_high_no_load_1khz`` (E 1.2 V, no-load draw, every corner)
   * - 28
     - With an ideal rectifier, E 0.9 V and the full-load draw settle VIN near 0.77 V, above the range, so the over-voltage stop acts at full load as well as at light load.
     - minor
     - The stop trips at 0.708 V and releases at 0.690 V at tt (the model's fit of the stop's block run), so VIN stays inside the range at full load as at light load.
     - ``rectifier_vin_high_full_load`` and ``rectifier_vin_high_full_load_1khz`` (every corner)
   * - 29
     - A comparator that ends conduction at a positive current leaves the coil's 0.5 mH current with no path, so the pin is kicked up until a device conducts, which overstresses the 1.8 V devices on it.
     - serious
     - Conduction ends at zero current. When the stop acts, a pfet turns the gate off at full drive and holds it near VDDH, so the switch returns the kick to VIN once the pin passes VDDH by a threshold, and the pins peak near 1.8 V.
     - ``rectifier_stress`` (E 1.2 V with the stop acting, every corner)
   * - 30
     - A comparator offset of a few millivolts on a path of about 1 Ω lets milliamperes flow back at each crossing, near the 2 % limit at 100 Hz.
     - minor
     - The pin comparators are common-gate pairs of 20 µm² devices whose second stage adds no trip offset, with a systematic offset of −1.1 to −1.5 mV over the corners.
     - ``rectifier_reverse_mismatch`` (30 samples at tt)
   * - 31
     - The datasheet overstated slow_cold noise (taken near dropout), rectifier chatter (bench lacks pin parasitics) and the crossing record (no hold or rectifier).
     - minor
     - Each is said beside its figures; the chatter case is withdrawn.
     - datasheet sections 4.2, 4.3, 4.5
