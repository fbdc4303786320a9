// ---------------------------------------------------------------------------
// bias_clock.sv   Quiescent currents of bias and clock path
// ---------------------------------------------------------------------------
module bias_clock (
  input  real vin,
  input  real vboost,
  output real vddh,
  output real vddh_current,
  output real vin_current,
  output logic handed_over
);
  real vddh_quiescent, vin_quiescent, handover;

  initial begin
    vddh_quiescent = parameters::value("vddh_quiescent_current");
    vin_quiescent  = parameters::value("vin_quiescent_current");
    handover       = parameters::value("selector_handover");
  end

  // The selector hands VDDH to the boost rail once it clears the input.
  always @* begin
    handed_over  = vboost > vin + handover;
    vddh         = handed_over ? vboost : vin;
    vddh_current = vddh_quiescent;
    vin_current  = vin_quiescent;
  end

endmodule
