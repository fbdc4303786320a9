// ---------------------------------------------------------------------------
// awalift_model.sv   Awalift macro with its bench source and load
// ---------------------------------------------------------------------------
module awalift_model #(
  parameter real    STEP        = 25e-9,
  parameter integer CYCLE_STEPS = 10
) (
  input  logic tick,
  input  logic reset,
  input  real  source_level,
  input  real  load_conductance,
  input  real  start_vboost,
  input  real  start_vpump,
  input  real  start_vout,
  output real  vin,
  output real  input_current,
  output real  vboost,
  output real  vpump,
  output real  vout,
  output logic pulse
);
  real source_ohms, board_capacitance, boost_capacitance, pump_capacitance;

  real  vddh, boost_in, boost_out, driver, vddh_load, vin_load;
  real  pump_out, pump_in, ldo_in;
  logic handed_over, skip, clock_edge;
  integer phase;

  initial begin
    source_ohms       = parameters::value("source_resistance");
    board_capacitance = parameters::value("board_capacitance");
    boost_capacitance = parameters::value("boost_capacitance");
    pump_capacitance  = parameters::value("pump_capacitance");
    phase = 0;
  end

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  assign clock_edge = (phase == 0);

  bias_clock supplies (
    .vin(vin), .vboost(vboost), .vddh(vddh), .vddh_current(vddh_load),
    .vin_current(vin_load), .handed_over(handed_over));

  boost #(.STEP(STEP), .CYCLE_STEPS(CYCLE_STEPS)) converter (
    .tick(tick), .reset(reset), .clock_edge(clock_edge), .vin(vin), .vboost(vboost), .vddh(vddh),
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

  always @* begin
    input_current = boost_in + vin_load + (handed_over ? 0.0 : vddh_load + driver);
  end

  always @(posedge tick) begin
    real boost_net, board_net;

    boost_net = boost_out - pump_in - (handed_over ? vddh_load + driver : 0.0);
    board_net = (source_level - vin) / source_ohms - input_current;

    if (reset) begin
      vin    <= source_level;
      vboost <= start_vboost;
      vpump  <= start_vpump;
      phase  <= 0;
    end else begin
      vin    <= vin    + STEP * board_net / board_capacitance;
      vboost <= vboost + STEP * boost_net / boost_capacitance;
      vpump  <= vpump  + STEP * (pump_out - ldo_in) / pump_capacitance;
      phase  <= (phase + 1) % CYCLE_STEPS;
    end
  end

endmodule
