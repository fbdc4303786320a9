// ---------------------------------------------------------------------------
// rectifier.sv   Input rectifier with active and passive paths
// ---------------------------------------------------------------------------
module rectifier #(
  parameter real STEP = 250e-9
) (
  input  logic tick,
  input  logic reset,
  input  real  emf,
  input  real  vin,
  input  logic run,
  output real  coil_current,
  output real  terminal_voltage,
  output real  output_current,
  output real  supply_current,
  output real  vout_current,
  output logic stopped,
  output logic conducting
);
  real coil_ohms, coil_inductance;
  real path_ohms, turn_on, hold, offset, delay, quiescent, vout_quiescent, stop_rise, stop_fall, stop_lag, stop_collapse;
  real passive_threshold, passive_drop, passive_ohms;

  real  polarity, waited, since_stop, collapse_from, decay_active, decay_passive, on_for;
  logic stopping;

  initial begin
    coil_ohms       = parameters::value("coil_resistance");
    coil_inductance = parameters::value("coil_inductance");
    path_ohms       = parameters::value("rectifier_path_resistance");
    turn_on         = parameters::value("rectifier_turn_on");
    hold            = parameters::value("rectifier_hold");
    offset          = parameters::value("rectifier_offset");
    delay           = parameters::value("rectifier_delay");
    quiescent       = parameters::value("rectifier_quiescent_current");
    vout_quiescent  = parameters::value("rectifier_vout_current");
    stop_rise       = parameters::value("rectifier_stop_rise");
    stop_fall       = parameters::value("rectifier_stop_fall");
    stop_lag        = parameters::value("rectifier_stop_lag");
    stop_collapse   = parameters::value("rectifier_stop_collapse");
    passive_threshold = parameters::value("rectifier_passive_threshold");
    passive_drop    = parameters::value("rectifier_passive_drop");
    passive_ohms    = parameters::value("rectifier_passive_resistance");

    coil_current     = 0;
    terminal_voltage = 0;
    output_current   = 0;
    supply_current   = 0;
    vout_current     = 0;
    stopped          = 0;
    conducting       = 0;
    decay_active  = $exp(-(coil_ohms + path_ohms) * STEP / coil_inductance);
    decay_passive = $exp(-(coil_ohms + passive_ohms) * STEP / coil_inductance);

    polarity         = 1;
    waited           = 0;
    stopping         = 0;
    since_stop       = 0;
    collapse_from    = 0;
    on_for           = 0;
  end

  // ---------------------------------------------------------------------------
  // Paths
  // ---------------------------------------------------------------------------
  // Active, with RUN: comparator-driven switches of path_ohms on the pin that
  // leads VIN by more than turn_on, held on for at least the hold, and then
  // opened once the drop across them falls through the offset, one delay late. The over-voltage stop lets them carry
  // on for a lag and then ramps their current down over the collapse time,
  // and leaves no path once it is off. Passive, before RUN: the cross-coupled bridge, a drop and
  // a resistance, conducting either way while the pin is above the
  // threshold of its gates.

  function automatic real drop(input logic on_run);
    return on_run ? 0.0 : passive_drop;
  endfunction

  function automatic real ohms(input logic on_run);
    return on_run ? path_ohms : passive_ohms;
  endfunction

  // ---------------------------------------------------------------------------
  // Coil and bridge
  // ---------------------------------------------------------------------------
  // The coil current is stepped exactly for an EMF held over the step, since
  // the step can be a sizeable part of L / R.

  always @(posedge tick) begin
    logic stop_now, active_now, on, ending, stop_held;
    real  sign, across, total, settled, decay, amps, forward, voltage, since, from, held_for;

    stop_now = stopped;
    if (vin > stop_rise)      stop_now = 1;
    else if (vin < stop_fall) stop_now = 0;
    active_now = run && !stop_now;

    on       = conducting;
    sign     = polarity;
    amps     = coil_current;
    held_for = on ? on_for + STEP : 0.0;
    if (!on) begin
      sign = (emf >= 0) ? 1.0 : -1.0;
      amps = 0;
      if (run) on = !stop_now && sign * emf - vin > turn_on;
      else     on = sign * emf > passive_threshold;
    end

    // A stop that sets during a conduction keeps the active path for its lag.
    stop_held = on && run && stop_now;
    since     = (stop_held && stopping) ? since_stop + STEP : 0.0;
    from      = collapse_from;

    ending  = 0;
    voltage = emf;
    if (on) begin
      across  = sign * (vin + drop(run));
      total   = coil_ohms + ohms(run);
      settled = (emf - across) / total;
      decay   = run ? decay_active : decay_passive;

      if (stop_held && since > stop_lag) begin
        if (since - STEP <= stop_lag) from = sign * amps;
        forward = from * (1.0 - (since - stop_lag) / stop_collapse);
        amps    = sign * (forward > 0 ? forward : 0.0);
        voltage = emf - coil_ohms * amps + sign * coil_inductance * from / stop_collapse;
        ending  = forward <= 0;
      end else begin
        amps    = settled + (amps - settled) * decay;
        forward = sign * amps;
        voltage = across + amps * ohms(run);

        // Either path ends only while its current falls, or once it runs
        // backwards. While the coil current still rises, the pin carries the
        // EMF, not the low drop that the small current alone would leave.
        if (active_now || stop_held)
          ending = !stop_held && held_for >= hold && forward * path_ohms < offset &&
                   (sign * settled <= forward || forward < 0);
        else
          ending = vin + passive_drop + forward * passive_ohms < passive_threshold && sign * settled <= forward;
      end
    end

    if (reset) begin
      coil_current     <= 0;
      terminal_voltage <= 0;
      output_current   <= 0;
      conducting       <= 0;
      stopped          <= 0;
      waited           <= 0;
      stopping         <= 0;
      since_stop       <= 0;
    end else begin
      stopped       <= stop_now;
      stopping      <= stop_held;
      on_for        <= held_for;
      since_stop    <= since;
      collapse_from <= from;
      polarity      <= sign;
      if (on && ending && (stop_held || !run || waited + STEP > delay)) begin
        coil_current     <= 0;
        terminal_voltage <= emf;
        output_current   <= 0;
        conducting       <= 0;
        waited           <= 0;
      end else if (on) begin
        coil_current     <= amps;
        terminal_voltage <= voltage;
        output_current   <= sign * amps;
        conducting       <= 1;
        waited           <= ending ? waited + STEP : 0;
      end else begin
        coil_current     <= 0;
        terminal_voltage <= emf;
        output_current   <= 0;
        conducting       <= 0;
        waited           <= 0;
      end
    end

    supply_current <= run ? quiescent : 0.0;
    vout_current   <= run ? vout_quiescent : 0.0;
  end

endmodule
