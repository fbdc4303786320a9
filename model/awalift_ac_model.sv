// ---------------------------------------------------------------------------
// awalift_ac_model.sv   Awalift macro on the harvester coil
// ---------------------------------------------------------------------------
module awalift_ac_model #(
  parameter real    STEP        = 50e-9,
  parameter integer CYCLE_STEPS = 5
) (
  input  logic tick,
  input  logic reset,
  input  real  emf,
  input  real  load_conductance,
  input  real  start_vin,
  input  real  start_vboost,
  input  real  start_vpump,
  input  real  start_vout,
  output real  vin,
  output real  coil_current,
  output real  vboost,
  output real  vpump,
  output real  vout,
  output logic pulse,
  output logic stopped
);
  real storage_capacitance, boost_capacitance, pump_capacitance, hold_rise, hold_fall;

  real  vddh, boost_in, boost_out, driver, vddh_load, vin_load, rectifier_out, rectifier_supply;
  real  terminal_voltage, rectifier_vout, pump_out, pump_in, ldo_in;
  logic handed_over, skip, clock_edge, conducting, held;
  integer phase;

  initial begin
    storage_capacitance = parameters::value("storage_capacitance");
    boost_capacitance   = parameters::value("boost_capacitance");
    pump_capacitance    = parameters::value("pump_capacitance");
    hold_rise           = parameters::value("undervoltage_rise");
    hold_fall           = parameters::value("undervoltage_fall");
    phase = 0;
    held  = 1;
  end

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  assign clock_edge = (phase == 0);

  rectifier #(.STEP(STEP)) bridge (
    .tick(tick), .reset(reset), .emf(emf), .vin(vin), .run(handed_over),
    .coil_current(coil_current), .terminal_voltage(terminal_voltage), .output_current(rectifier_out),
    .supply_current(rectifier_supply), .vout_current(rectifier_vout), .stopped(stopped),
    .conducting(conducting));

  bias_clock supplies (
    .vin(vin), .vboost(vboost), .vddh(vddh), .vddh_current(vddh_load),
    .vin_current(vin_load), .handed_over(handed_over));

  // The undervoltage hold keeps the boost from pulsing on an input too low
  // for the clock path.
  boost #(.STEP(STEP), .CYCLE_STEPS(CYCLE_STEPS)) converter (
    .tick(tick), .reset(reset || held), .clock_edge(clock_edge), .vin(vin), .vboost(vboost), .vddh(vddh),
    .input_current(boost_in), .output_current(boost_out), .driver_current(driver),
    .pulse(pulse), .skip(skip));

  pump tripler (
    .vboost(vboost), .vpump(vpump), .output_current(pump_out), .input_current(pump_in));

  ldo #(.STEP(STEP)) regulator (
    .tick(tick), .reset(reset), .start_level(start_vout), .vpump(vpump),
    .load_conductance(load_conductance), .vout(vout), .supply_current(ldo_in));

  // ---------------------------------------------------------------------------
  // Rails
  // ---------------------------------------------------------------------------
  // Every rail takes the block currents of the step before (forward Euler).
  // The fixed loss currents of the pump and the regulator would pull an
  // unpowered rail below ground at a cold start, so each rail stops at 0 V.

  function automatic real floor_zero(input real volts);
    return volts > 0.0 ? volts : 0.0;
  endfunction

  always @(posedge tick) begin
    real vddh_total, input_current, boost_net;

    vddh_total    = vddh_load + driver + rectifier_supply;
    input_current = boost_in + vin_load + (handed_over ? 0.0 : vddh_total);
    boost_net     = boost_out - pump_in - (handed_over ? vddh_total : 0.0);

    if (reset) begin
      vin    <= start_vin;
      vboost <= start_vboost;
      vpump  <= start_vpump;
      phase  <= 0;
      held   <= start_vin < hold_rise;
    end else begin
      vin    <= floor_zero(vin    + STEP * (rectifier_out - input_current) / storage_capacitance);
      vboost <= floor_zero(vboost + STEP * boost_net / boost_capacitance);
      vpump  <= floor_zero(vpump  + STEP * (pump_out - ldo_in) / pump_capacitance);
      phase  <= (phase + 1) % CYCLE_STEPS;
      if (vin > hold_rise)      held <= 0;
      else if (vin < hold_fall) held <= 1;
    end
  end

endmodule
