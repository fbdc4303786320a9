// ---------------------------------------------------------------------------
// rectifier_tb.sv   Rectifier alone on a storage rail and a load
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module rectifier_tb;
  localparam real STEP = 250e-9;
  localparam real PI   = 3.141592653589793;

  logic tick = 0, reset = 1, run;
  real  amplitude, frequency, capacitance, power, duration, emf, vin, now;
  real  coil_current, terminal_voltage, output_current, supply_current, vout_current;
  logic stopped, conducting;
  string  trace_file;
  integer trace, steps, every, rows;

  rectifier #(.STEP(STEP)) bridge (
    .tick(tick), .reset(reset), .emf(emf), .vin(vin), .run(run),
    .coil_current(coil_current), .terminal_voltage(terminal_voltage), .output_current(output_current),
    .supply_current(supply_current), .vout_current(vout_current), .stopped(stopped), .conducting(conducting));

  // the macro's input power, falling off linearly below 0.3 V
  function automatic real draw(input real volts);
    return (volts > 0.3) ? power / volts : power / 0.3 * (volts > 0 ? volts / 0.3 : 0.0);
  endfunction

  initial begin
    amplitude   = parameters::argument("amplitude");
    frequency   = parameters::argument("frequency");
    capacitance = parameters::argument("capacitance");
    power       = parameters::argument("power");
    duration    = parameters::argument("duration");
    vin         = parameters::argument("start_vin");
    run         = parameters::argument("run") > 0.5;
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "no +trace given");
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (every < 1) $fatal(1, "+every=%0d must be at least 1", every);
    if (capacitance <= 0) $fatal(1, "+capacitance must be positive");

    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "trace file %s cannot be written", trace_file);
    $fdisplay(trace, "time emf vin coil_current terminal_voltage output_current supply_current vout_current stopped");

    emf = 0;
    #(STEP * 1e9 / 2) tick = 1;
    #(STEP * 1e9 / 2) tick = 0;
    reset = 0;
    $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d", 0.0, emf, vin, coil_current,
              terminal_voltage, output_current, supply_current, vout_current, stopped);

    // The EMF of each step is taken at its middle.
    steps = $rtoi(duration / STEP + 0.5);
    rows  = 1;
    for (int k = 1; k <= steps; k++) begin
      now = k * STEP;
      emf = amplitude * $sin(2.0 * PI * frequency * (now - STEP / 2));
      #(STEP * 1e9 / 2) tick = 1;
      #(STEP * 1e9 / 2) tick = 0;
      vin = vin + STEP * (output_current - draw(vin)) / capacitance;
      if (k % every == 0 || k == steps) begin
        $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d", now, emf, vin, coil_current,
                  terminal_voltage, output_current, supply_current, vout_current, stopped);
        rows++;
      end
    end
    $fclose(trace);

    $display("rows = %0d", rows);
    $finish;
  end

endmodule
