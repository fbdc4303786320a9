// ---------------------------------------------------------------------------
// awalift_ac_tb.sv   Macro on the coil with load steps, binned trace
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module awalift_ac_tb;
  localparam real STEP = 50e-9;
  localparam real PI   = 3.141592653589793;

  logic tick = 0, reset = 1;
  real  amplitude, frequency, duration, dwell, bin, now, emf, load_conductance;
  real  start_vin, start_vboost, start_vpump, start_vout;
  real  vin, coil_current, vboost, vpump, vout;
  real  vin_low, vin_high, vout_low, vout_high, vboost_sum, vpump_sum, emf_energy, output_energy;
  real  loads[$];
  logic pulse, stopped;
  string  trace_file, schedule;
  integer trace, steps, bin_steps, counted, pulses, stopped_steps, stage;

  // A load of zero ohms stands for the divider alone.
  function automatic real conductance(input real ohms);
    return (ohms > 0) ? 1.0 / ohms : 0.0;
  endfunction

  // comma-separated load list, one load a dwell, repeated
  function automatic void read_loads(input string text);
    string piece;
    real   number;
    int    start;
    start = 0;
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == ",") begin
        piece = text.substr(start, i - 1);
        if ($sscanf(piece, "%f", number) != 1) $fatal(1, "+loads=%s: %s is no number", text, piece);
        loads.push_back(number);
        start = i + 1;
      end
    end
  endfunction

  function automatic void clear_bin();
    vin_low = 1e9;  vin_high = -1e9;  vout_low = 1e9;  vout_high = -1e9;
    vboost_sum = 0; vpump_sum = 0; counted = 0; pulses = 0; stopped_steps = 0;
  endfunction

  awalift_ac_model #(.STEP(STEP)) dut (
    .tick(tick), .reset(reset), .emf(emf), .load_conductance(load_conductance),
    .start_vin(start_vin), .start_vboost(start_vboost), .start_vpump(start_vpump), .start_vout(start_vout),
    .vin(vin), .coil_current(coil_current), .vboost(vboost), .vpump(vpump), .vout(vout),
    .pulse(pulse), .stopped(stopped));

  initial begin
    logic was_pulse;

    amplitude    = parameters::argument("amplitude");
    frequency    = parameters::argument("frequency");
    duration     = parameters::argument("duration");
    dwell        = parameters::argument("dwell");
    bin          = parameters::argument("bin");
    start_vin    = parameters::argument("start_vin");
    start_vboost = parameters::argument("start_vboost");
    start_vpump  = parameters::argument("start_vpump");
    start_vout   = parameters::argument("start_vout");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "no +trace given");
    if (!$value$plusargs("loads=%s", schedule)) $fatal(1, "no +loads given");
    read_loads(schedule);
    if (dwell <= 0 || bin < STEP) $fatal(1, "+dwell and +bin must be positive");
    load_conductance = conductance(loads[0]);

    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "trace file %s cannot be written", trace_file);
    $fdisplay(trace, "time vin_low vin_high vout_low vout_high vboost vpump emf_energy output_energy pulses stopped");

    emf = 0;
    #(STEP * 1e9 / 2) tick = 1;
    #(STEP * 1e9 / 2) tick = 0;
    reset = 0;

    // The EMF of each step is taken at its middle. Energies count from the
    // start, the output's into the load alone.
    steps      = $rtoi(duration / STEP + 0.5);
    bin_steps  = $rtoi(bin / STEP + 0.5);
    emf_energy = 0;
    output_energy = 0;
    was_pulse  = 0;
    clear_bin();
    for (int k = 1; k <= steps; k++) begin
      now   = k * STEP;
      emf   = amplitude * $sin(2.0 * PI * frequency * (now - STEP / 2));
      stage = $rtoi((now - STEP / 2) / dwell) % loads.size();
      load_conductance = conductance(loads[stage]);
      #(STEP * 1e9 / 2) tick = 1;
      #(STEP * 1e9 / 2) tick = 0;

      emf_energy    += STEP * emf * coil_current;
      output_energy += STEP * vout * vout * load_conductance;
      if (vin < vin_low)   vin_low = vin;
      if (vin > vin_high)  vin_high = vin;
      if (vout < vout_low)  vout_low = vout;
      if (vout > vout_high) vout_high = vout;
      vboost_sum += vboost;
      vpump_sum  += vpump;
      if (pulse && !was_pulse) pulses++;
      was_pulse = pulse;
      if (stopped) stopped_steps++;
      counted++;
      if (counted == bin_steps || k == steps) begin
        $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d %.4f", now, vin_low, vin_high,
                  vout_low, vout_high, vboost_sum / counted, vpump_sum / counted, emf_energy, output_energy,
                  pulses, 1.0 * stopped_steps / counted);
        clear_bin();
      end
    end
    $fclose(trace);

    $display("steps = %0d", steps);
    $finish;
  end

endmodule
