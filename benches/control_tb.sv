// Testbench of the pumrange control with a behavioural stand-in for the analog side.
`timescale 1ns / 1ps

module control_tb;

  localparam realtime PERIOD = 125.0;
  parameter int STEP_UV = 12500;  // ramp rise a clock
  parameter int THRESHOLD_UV = 80000;
  parameter int PEDESTAL_UV = 200000;
  parameter int GAIN = 8;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode;
  logic       rdec = 1'b0;
  logic       cdec = 1'b0;
  logic       trk, bps, rst8, amp8, selamp, rramp, rwin, cwin, range, done;
  logic [5:0] code;

  pumrange_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ANALOG STAND-IN
  // Both comparators keep their last decision between evaluations, as their output latches do.
  int      vin_uv;
  int      held_uv = 0;
  int      signal_uv;
  int      ramp_uv;
  realtime ramp_start = 0.0;

  always @(negedge trk) held_uv = vin_uv;

  always @(negedge rramp) ramp_start = $realtime;

  always @(negedge clk) begin
    if (rwin === 1'b1) rdec <= #2 held_uv > THRESHOLD_UV;

    if (cwin === 1'b1) begin
      signal_uv = (selamp === 1'b1) ? PEDESTAL_UV + GAIN * held_uv : held_uv;
      ramp_uv = (rramp === 1'b0) ? int'(STEP_UV * ($realtime - ramp_start) / PERIOD) : 0;
      cdec <= #2 ramp_uv > signal_uv;
    end
  end

  // STIMULUS AND TRACE
  // Step k is applied a quarter period before rising edge k. The outputs are traced 1 ns before
  // every clock edge, so each line holds the state left by the edge before it.
  int    stimulus, trace, fields, steps, index;
  int    reset_level, mode_level, vin_level;
  string stimulus_name, trace_name;

  task automatic sample();
    $fdisplay(trace, "%0d %b %b %b %b %b %b %b %b %b %b %b %b %b", index, rst_n, mode, trk, bps, rst8, amp8,
              selamp, rramp, rwin, cwin, range, code, done);
    index++;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name))
      $fatal(1, "give +stimulus=FILE and +trace=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_name);
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_name);

    steps = 0;
    index = 0;
    fields = $fscanf(stimulus, "%d %d %d\n", reset_level, mode_level, vin_level);
    rst_n = reset_level[0];
    mode = mode_level[1:0];
    vin_uv = vin_level;

    #(PERIOD / 4);
    while (fields == 3) begin
      rst_n = reset_level[0];
      mode = mode_level[1:0];
      vin_uv = vin_level;
      steps++;
      #(PERIOD / 4 - 1.0) sample();
      #(PERIOD / 2) sample();
      #(1.0 + PERIOD / 4);
      fields = $fscanf(stimulus, "%d %d %d\n", reset_level, mode_level, vin_level);
    end

    $fdisplay(trace, "end %0d", steps);
    $fclose(trace);
    $finish;
  end

endmodule
