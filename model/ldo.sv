// ---------------------------------------------------------------------------
// ldo.sv   Regulator with one dominant pole and dropout
// ---------------------------------------------------------------------------
module ldo #(
  parameter real STEP = 25e-9
) (
  input  logic tick,
  input  logic reset,
  input  real  start_level,
  input  real  vpump,
  input  real  load_conductance,
  output real  vout,
  output real  supply_current
);
  localparam real PI = 3.141592653589793;

  real loop_gain, set_level, reference, dropout, quiescent, divider_ohms, capacitance;
  real crossover_full, crossover_light, crossover_divider;
  real current_full, current_light, current_divider;
  real supply_dc, supply_high, supply_corner, supply_level, supply_settle;

  // loop and supply-path states
  real held, integral, pass, vpump_slow;

  initial begin
    loop_gain         = parameters::value("ldo_loop_gain");
    crossover_full    = parameters::value("ldo_crossover_10k");
    crossover_light   = parameters::value("ldo_crossover_100k");
    crossover_divider = parameters::value("ldo_crossover_divider");
    current_full      = parameters::value("ldo_current_10k");
    current_light     = parameters::value("ldo_current_100k");
    current_divider   = parameters::value("ldo_current_divider");
    set_level         = parameters::value("ldo_output");
    dropout           = parameters::value("ldo_dropout");
    quiescent         = parameters::value("ldo_quiescent_current");
    divider_ohms      = parameters::value("ldo_divider_resistance");
    supply_dc         = parameters::value("ldo_supply_dc");
    supply_high       = parameters::value("ldo_supply_high");
    supply_corner     = parameters::value("ldo_supply_corner");
    supply_level      = parameters::value("ldo_supply_level");
    capacitance       = parameters::value("output_capacitance");

    // A finite loop gain leaves an error of VOUT / A0, so the reference sits
    // that much above the measured output.
    reference     = set_level * (1.0 + 1.0 / loop_gain);
    supply_settle = 1.0 - $exp(-2.0 * PI * supply_corner * STEP);

    vout           = 0;
    supply_current = 0;
    held           = 0;
    integral       = 0;
    pass           = 0;
    vpump_slow     = 0;
  end

  // ---------------------------------------------------------------------------
  // Crossover against pass current
  // ---------------------------------------------------------------------------
  // Straight lines on log-log axes through the three measured loads, held
  // flat beyond the ends.

  function automatic real crossover(input real current);
    real below, above, slow, fast;
    if (current <= current_divider) return crossover_divider;
    if (current >= current_full)    return crossover_full;
    if (current < current_light) begin
      below = current_divider; above = current_light; slow = crossover_divider; fast = crossover_light;
    end else begin
      below = current_light;   above = current_full;  slow = crossover_light;   fast = crossover_full;
    end
    return slow * $exp($ln(fast / slow) * $ln(current / below) / $ln(above / below));
  endfunction

  // ---------------------------------------------------------------------------
  // Loop and supply path
  // ---------------------------------------------------------------------------
  // The pass current is gm * e plus an integral path with a pole at wc / A0
  // and a zero on the load pole Y / C. With gm = wc * C the loop gain is then
  // A0 / (1 + s * A0 / wc) at every load, and a load step dI dips the output
  // by about dI / (wc * C). The supply reaches VOUT as
  // H0 + Hinf * s / (s + wh), added after the loop.

  always @(posedge tick) begin
    real  conductance, drain, error, omega, gm, pole, zero, amps, ceiling, next, growth, slow;
    logic pinned;

    conductance = load_conductance + 1.0 / divider_ohms;
    drain       = held * conductance;
    error       = reference - held;
    omega       = 2.0 * PI * crossover(pass);
    gm          = omega * capacitance;
    pole        = omega / loop_gain;
    zero        = conductance / capacitance - pole;

    // The pass device sources only, and saturates at the dropout.
    amps    = gm * error + integral;
    ceiling = vpump - dropout;
    pinned  = held + STEP * (amps - drain) / capacitance > ceiling;
    if (pinned) amps = capacitance * (ceiling - held) / STEP + drain;
    if (amps < 0) amps = 0;
    next = held + STEP * (amps - drain) / capacitance;
    if (next < 0) next = 0;

    // The integral is held while the pass device is pinned, to avoid windup.
    growth = pinned ? 0.0 : STEP * (gm * zero * error - pole * integral);

    slow = vpump_slow + (vpump - vpump_slow) * supply_settle;

    if (reset) begin
      held           <= start_level;
      integral       <= start_level * conductance - gm * (reference - start_level);
      pass           <= start_level * conductance;
      vpump_slow     <= vpump;
      vout           <= start_level + supply_dc * (vpump - supply_level);
      supply_current <= 0;
    end else begin
      held           <= next;
      integral       <= integral + growth;
      pass           <= amps;
      vpump_slow     <= slow;
      vout           <= next + supply_dc * (vpump - supply_level) + supply_high * (vpump - slow);
      supply_current <= amps + quiescent;
    end
  end

endmodule
