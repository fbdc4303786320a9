// ---------------------------------------------------------------------------
// blocks_tb.sv   Boost pulse and pump at set operating points
// ---------------------------------------------------------------------------
module blocks_tb;
  import boost_pulse::*;

  real vin, vboost, inductance, on_time, on_ohms, off_ohms, fixed_loss;
  real peak, off_time, input_charge, input_energy, output_energy;
  real pump_vboost, pump_vpump, pump_out, pump_in;

  pump tripler (.vboost(pump_vboost), .vpump(pump_vpump), .output_current(pump_out), .input_current(pump_in));

  initial begin
    // boost pulse
    vin        = parameters::argument("vin");
    vboost     = parameters::argument("vboost");
    inductance = parameters::argument("inductance");
    on_time    = parameters::argument("on_time");
    on_ohms    = parameters::argument("on_ohms");
    off_ohms   = parameters::argument("off_ohms");
    fixed_loss = parameters::argument("fixed_loss");
    energy(vin, vboost, inductance, on_time, on_ohms, off_ohms, fixed_loss,
           peak, off_time, input_charge, input_energy, output_energy);
    $display("peak = %.9e", peak);
    $display("off_time = %.9e", off_time);
    $display("input_energy = %.9e", input_energy);
    $display("output_energy = %.9e", output_energy);

    // pump, with its parameters from the file
    pump_vboost = parameters::argument("pump_vboost");
    pump_vpump  = parameters::argument("pump_vpump");
    #1;
    $display("pump_output_current = %.9e", pump_out);
    $display("pump_input_current = %.9e", pump_in);
    $finish;
  end

endmodule
