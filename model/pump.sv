// ---------------------------------------------------------------------------
// pump.sv   Two-stage charge pump as a tripler with Rout
// ---------------------------------------------------------------------------
module pump (
  input  real vboost,
  input  real vpump,
  output real output_current,
  output real input_current
);
  real drop, output_ohms, loss_current, loss_slope;

  initial begin
    drop         = parameters::value("pump_drop");
    output_ohms  = parameters::value("pump_output_resistance");
    loss_current = parameters::value("pump_loss_current");
    loss_slope   = parameters::value("pump_loss_slope");
  end

  // The cross-coupled switches block reverse current, so the pump only sources.
  always @* begin
    output_current = (3.0 * vboost - drop - vpump) / output_ohms;
    if (output_current < 0) output_current = 0;
    input_current = 3.0 * output_current + loss_current + loss_slope * output_current;
  end

endmodule
