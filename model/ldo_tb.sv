// ---------------------------------------------------------------------------
// ldo_tb.sv   Regulator load step and supply ripple
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ldo_tb;
  localparam real STEP = 25e-9;
  localparam real PI   = 3.141592653589793;

  logic tick = 0, reset = 1;
  real  start_level, vpump, conductance, vout, supply_current;
  real  rail, amplitude, frequency, first_load, second_load, settle, elapsed;
  real  low, high, level;

  // A load of zero ohms stands for the divider alone.
  function automatic real siemens(input real ohms);
    return (ohms > 0) ? 1.0 / ohms : 0.0;
  endfunction

  ldo #(.STEP(STEP)) regulator (
    .tick(tick), .reset(reset), .start_level(start_level), .vpump(vpump),
    .load_conductance(conductance), .vout(vout), .supply_current(supply_current));

  // Runs for a time, with the pump rail a sine about its level when a
  // frequency is given, and keeps the output extremes.
  task automatic run(input real duration, input real wave);
    int steps;
    steps = $rtoi(duration / STEP + 0.5);
    low   = 1e9;
    high  = -1e9;
    for (int k = 0; k < steps; k++) begin
      vpump = rail + ((wave > 0) ? amplitude * $sin(2.0 * PI * wave * elapsed) : 0.0);
      #(STEP * 1e9 / 2) tick = 1;
      #(STEP * 1e9 / 2) tick = 0;
      elapsed += STEP;
      if (vout < low)  low  = vout;
      if (vout > high) high = vout;
    end
  endtask

  initial begin
    start_level = parameters::argument("start");
    rail        = parameters::argument("vpump");
    first_load  = parameters::argument("load_before");
    second_load = parameters::argument("load_after");
    amplitude   = parameters::argument("amplitude");
    frequency   = parameters::argument("frequency");
    settle      = parameters::argument("settle");
    elapsed     = 0;
    vpump       = rail;
    conductance = siemens(first_load);

    // reset and settle
    #(STEP * 1e9 / 2) tick = 1;
    #(STEP * 1e9 / 2) tick = 0;
    reset = 0;
    run(settle, 0);
    level = vout;
    $display("settled = %.9e", level);

    // load step
    conductance = siemens(second_load);
    run(settle, 0);
    $display("step_low = %.9e", low - level);
    $display("step_high = %.9e", high - level);
    $display("step_final = %.9e", vout - level);

    // supply ripple, the first half left to settle
    level = vout;
    run(settle / 2, frequency);
    run(settle / 2, frequency);
    $display("ripple = %.9e", (high - low) / 2);

    // supply step, settled
    rail = rail + amplitude;
    run(settle, 0);
    $display("supply_shift = %.9e", vout - level);
    $finish;
  end

endmodule
