// ---------------------------------------------------------------------------
// boost_pulse.sv   Energy of one DCM boost pulse
// ---------------------------------------------------------------------------
package boost_pulse;

  // The inductor current rises through the inductor and switch resistance for
  // the on-time, then falls through the inductor and rectifier resistance into
  // VBOOST until it reaches zero. With both resistances at zero the input
  // energy is the hand value L*Ipk^2/2 * VBOOST/(VBOOST - VIN).
  task automatic energy(
    input  real vin, vboost, inductance, on_time, on_ohms, off_ohms, fixed_loss,
    output real peak, off_time, input_charge, input_energy, output_energy);
    real rise, fall, across, charge_on, charge_off;

    rise = on_ohms * on_time / inductance;
    if (rise < 1e-9) begin
      peak      = vin * on_time / inductance;
      charge_on = 0.5 * peak * on_time;
    end else begin
      peak      = vin / on_ohms * (1.0 - $exp(-rise));
      charge_on = vin / on_ohms * (on_time - peak * inductance / vin);
    end

    // A boost rail at or below the input, never met in regulation, is held at
    // 50 mV of demagnetising voltage to keep the off-time finite.
    across = (vboost - vin > 0.05) ? vboost - vin : 0.05;
    fall   = off_ohms * peak / across;
    if (fall < 1e-9) begin
      off_time   = inductance * peak / across;
      charge_off = 0.5 * peak * off_time;
    end else begin
      off_time   = inductance / off_ohms * $ln(1.0 + fall);
      charge_off = (inductance * peak - across * off_time) / off_ohms;
    end

    input_charge  = charge_on + charge_off;
    input_energy  = vin * input_charge;
    output_energy = vboost * charge_off - fixed_loss;
  endtask

endpackage
