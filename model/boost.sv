// ---------------------------------------------------------------------------
// boost.sv   DCM boost with once-a-cycle skip decision
// ---------------------------------------------------------------------------
module boost #(
  parameter real    STEP        = 25e-9,
  parameter integer CYCLE_STEPS = 10
) (
  input  logic tick,
  input  logic reset,
  input  logic clock_edge,
  input  real  vin,
  input  real  vboost,
  input  real  vddh,
  output real  input_current,
  output real  output_current,
  output real  driver_current,
  output logic pulse,
  output logic skip
);
  import boost_pulse::*;

  real inductance, on_time, switch_ohms, rectifier_ohms, inductor_ohms;
  real fixed_loss, fixed_loss_slope, correction, correction_slope, driver_energy;
  real rise_threshold, fall_threshold;

  real    peak, off_time, input_charge, input_energy, output_energy;
  integer on_steps, off_steps, elapsed;
  real    draw_current, extra_current, deliver_current, drive_current;

  initial begin
    inductance        = parameters::value("inductance");
    inductor_ohms     = parameters::value("inductor_resistance");
    on_time           = parameters::value("boost_on_time");
    switch_ohms       = parameters::value("boost_switch_resistance");
    rectifier_ohms    = parameters::value("boost_rectifier_resistance");
    fixed_loss        = parameters::value("boost_fixed_loss");
    fixed_loss_slope  = parameters::value("boost_fixed_loss_slope");
    correction        = parameters::value("boost_input_correction");
    correction_slope  = parameters::value("boost_input_correction_slope");
    driver_energy     = parameters::value("boost_driver_energy");
    rise_threshold    = parameters::value("skip_rise");
    fall_threshold    = parameters::value("skip_fall");

    skip           = 0;
    pulse          = 0;
    elapsed        = 2 * CYCLE_STEPS;
    on_steps       = 1;
    off_steps      = 1;
    input_current  = 0;
    output_current = 0;
    driver_current = 0;
  end

  always @(posedge tick) begin
    logic skip_now;
    real  extra, loss, rail;

    // skip latch, sampled at the clock edge and held for the cycle
    skip_now = skip;
    if (clock_edge) begin
      if (vboost > rise_threshold)      skip_now = 1;
      else if (vboost < fall_threshold) skip_now = 0;
      skip <= skip_now;
    end

    // A pulse that has not demagnetised by the edge skips that cycle. The input
    // correction and the fixed loss hold what the two-resistance pulse leaves
    // out (the ring after demagnetisation, dead-time diodes, LX capacitance),
    // each fitted linear in VIN about 0.60 V.
    if (clock_edge && !reset && !skip_now && elapsed + 1 >= on_steps + off_steps) begin
      // Below the input, at a cold start, the fixed loss is scaled with the
      // square of the rail, as that of the LX capacitance, so that the first
      // pulses can lift the rail from ground. Regulation never reaches it.
      rail = (vboost > 1e-3) ? vboost : 1e-3;
      loss = fixed_loss + fixed_loss_slope * (vin - 0.6);
      if (rail < vin) loss = loss * (rail / vin) * (rail / vin);
      energy(vin, rail, inductance, on_time, inductor_ohms + switch_ohms, inductor_ohms + rectifier_ohms, loss,
             peak, off_time, input_charge, input_energy, output_energy);
      on_steps  = (on_time  / STEP < 1.0) ? 1 : $rtoi(on_time  / STEP + 0.5);
      off_steps = (off_time / STEP < 1.0) ? 1 : $rtoi(off_time / STEP + 0.5);
      extra     = correction + correction_slope * (vin - 0.6);

      // Each charge is spread evenly over whole steps, which keeps the
      // energy of the pulse exact at a 25 ns step.
      draw_current    = input_charge / ((on_steps + off_steps) * STEP);
      extra_current   = extra / (vin * on_steps * STEP);
      deliver_current = output_energy / (rail * off_steps * STEP);
      drive_current   = driver_energy / (vddh * on_steps * STEP);
      elapsed = 0;
    end else if (elapsed < 2 * CYCLE_STEPS || elapsed < on_steps + off_steps) begin
      // A rail far below its level, as at a cold start, stretches the
      // off-time over several cycles, which must run out before the next pulse.
      elapsed = elapsed + 1;
    end

    // currents of this step
    if (elapsed < on_steps) begin
      pulse          <= 1;
      input_current  <= draw_current + extra_current;
      output_current <= 0;
      driver_current <= drive_current;
    end else if (elapsed < on_steps + off_steps) begin
      pulse          <= 0;
      input_current  <= draw_current;
      output_current <= deliver_current;
      driver_current <= 0;
    end else begin
      pulse          <= 0;
      input_current  <= 0;
      output_current <= 0;
      driver_current <= 0;
    end
  end

endmodule
