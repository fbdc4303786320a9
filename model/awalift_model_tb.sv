// ---------------------------------------------------------------------------
// awalift_model_tb.sv   Settled model run, load steps and trace
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module awalift_model_tb;
  localparam real STEP = 25e-9;

  logic tick = 0, reset = 1;
  real  source_level, load_conductance, start_vboost, start_vpump, start_vout;
  real  settle, window, load_ohms, dwell, now;
  real  loads[$];
  real  vin, input_current, vboost, vpump, vout;
  logic pulse;
  string trace_file, schedule;
  integer trace, steps, rows, every, stage;

  // A load of zero ohms stands for the divider alone.
  function automatic real conductance(input real ohms);
    return (ohms > 0) ? 1.0 / ohms : 0.0;
  endfunction

  // comma-separated load list, one load a dwell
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

  awalift_model #(.STEP(STEP)) dut (
    .tick(tick), .reset(reset), .source_level(source_level), .load_conductance(load_conductance),
    .start_vboost(start_vboost), .start_vpump(start_vpump), .start_vout(start_vout),
    .vin(vin), .input_current(input_current), .vboost(vboost), .vpump(vpump), .vout(vout),
    .pulse(pulse));

  initial begin
    source_level = parameters::argument("vin");
    load_ohms    = parameters::argument("load");
    start_vboost = parameters::argument("start_vboost");
    start_vpump  = parameters::argument("start_vpump");
    start_vout   = parameters::argument("start_vout");
    settle       = parameters::argument("settle");
    window       = parameters::argument("window");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "no +trace given");
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (every < 1) $fatal(1, "+every=%0d must be at least 1", every);

    // Load steps: the first load of the list replaces +load, and each holds
    // for one dwell from the start of the window.
    dwell = 0;
    if ($value$plusargs("loads=%s", schedule)) begin
      read_loads(schedule);
      dwell = parameters::argument("dwell");
      if (dwell <= 0) $fatal(1, "+dwell must be positive");
      load_ohms = loads[0];
    end
    load_conductance = conductance(load_ohms);

    trace = $fopen(trace_file, "w");
    if (trace == 0) $fatal(1, "trace file %s cannot be written", trace_file);
    $fdisplay(trace, "time vin input_current vboost vpump vout pulse");

    // reset, then settle and trace
    #(STEP * 1e9 / 2) tick = 1;
    #(STEP * 1e9 / 2) tick = 0;
    reset = 0;

    steps = $rtoi((settle + window) / STEP + 0.5);
    rows  = 0;
    for (int k = 1; k <= steps; k++) begin
      #(STEP * 1e9 / 2) tick = 1;
      #(STEP * 1e9 / 2) tick = 0;
      now = k * STEP;
      if (dwell > 0 && now >= settle) begin
        stage = $rtoi((now - settle) / dwell);
        if (stage >= loads.size()) stage = loads.size() - 1;
        load_conductance = conductance(loads[stage]);
      end
      if (now >= settle - STEP / 2 && (k % every == 0 || k == steps)) begin
        $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %0d", now - settle, vin, input_current,
                  vboost, vpump, vout, pulse);
        rows++;
      end
    end
    $fclose(trace);

    $display("rows = %0d", rows);
    $finish;
  end

endmodule
