// Conversion control of the pumrange auto-ranging single-slope ADC.
`timescale 1ns / 1ps

module pumrange_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,     // 01 forced gain 1, 10 forced gain 8, else auto
    input  logic       rdec,     // held sample above the 80 mV threshold
    input  logic       cdec,     // ramp above the signal
    output logic       trk,      // input gates closed
    output logic       bps,      // track-and-hold bottom plates grounded
    output logic       rst8,     // gain-8 stage in reset
    output logic       amp8,     // gain-8 bottom plates grounded
    output logic       selamp,   // mux on the gain-8 output
    output logic       rramp,    // ramp held at ground
    output logic       rwin,     // range comparator window
    output logic       cwin,     // ramp comparator window
    output logic       range,    // 1 at gain 1
    output logic [5:0] code,
    output logic       done
);

  // FRAME EDGES
  localparam logic [7:0] FRAME = 8'd160;
  localparam logic [7:0] SAMPLE = 8'd16;
  localparam logic [7:0] HOLD = 8'd17;
  localparam logic [7:0] DECIDE = 8'd18;
  localparam logic [7:0] RAMP_START = 8'd50;
  localparam logic [7:0] RAMP_COUNTS = 8'd80;
  localparam logic [7:0] OUTPUT = RAMP_START + RAMP_COUNTS;
  localparam logic [6:0] PEDESTAL = 7'd16;
  localparam logic [6:0] LATENCY = 7'd1;
  localparam logic [2:0] HOLDOFF = 3'd4;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset = !reset_sync[1];

  // FRAME COUNTER
  logic [7:0] edge_count;
  logic [7:0] next_edge;

  assign next_edge = (edge_count == FRAME - 8'd1) ? 8'd0 : edge_count + 8'd1;

  always_ff @(posedge clk or posedge reset)
    if (reset) edge_count <= FRAME - 8'd1;
    else edge_count <= next_edge;

  // MODE AND RANGE SELECTION
  logic [1:0] frame_mode;
  logic       selector_gain1;
  logic [2:0] below_count;
  logic       frame_gain1;
  logic       decide_gain1;
  logic       forced;

  assign forced = (frame_mode == 2'b01) || (frame_mode == 2'b10);

  always_comb begin
    if (frame_mode == 2'b01) decide_gain1 = 1'b1;
    else if (frame_mode == 2'b10) decide_gain1 = 1'b0;
    else decide_gain1 = rdec || selector_gain1;
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      frame_mode     <= 2'b00;
      selector_gain1 <= 1'b0;
      below_count    <= '0;
      frame_gain1    <= 1'b0;
    end else begin
      if (next_edge == 8'd0) frame_mode <= mode;

      if (next_edge == DECIDE) begin
        frame_gain1 <= decide_gain1;

        // Forced modes leave the selector on the range just used, with no count.
        if (forced || rdec) begin
          selector_gain1 <= decide_gain1;
          below_count    <= '0;
        end else if (selector_gain1) begin
          if (below_count == HOLDOFF - 3'd1) begin
            selector_gain1 <= 1'b0;
            below_count    <= '0;
          end else begin
            below_count <= below_count + 3'd1;
          end
        end
      end
    end

  // SWITCH PHASES
  logic trk_rise;  // closed from edge 0
  logic trk_fall;  // held open until the falling edge after SAMPLE

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      trk_rise <= 1'b1;
      bps      <= 1'b1;
      rst8     <= 1'b1;
      amp8     <= 1'b0;
      rramp    <= 1'b1;
      rwin     <= 1'b0;
      cwin     <= 1'b0;
    end else begin
      trk_rise <= next_edge < SAMPLE;
      bps      <= next_edge != SAMPLE;
      rwin     <= next_edge == HOLD;
      cwin     <= (next_edge >= RAMP_START) && (next_edge < OUTPUT);
      rramp    <= !((next_edge >= RAMP_START) && (next_edge < OUTPUT));

      if (next_edge < SAMPLE) begin
        rst8   <= 1'b1;
        amp8   <= 1'b0;
      end else if (next_edge < DECIDE) begin
        rst8   <= 1'b0;
      end else if (next_edge == DECIDE) begin
        rst8   <= decide_gain1;
        amp8   <= !decide_gain1;
      end else if (next_edge == OUTPUT) begin
        rst8   <= 1'b1;
        amp8   <= 1'b0;
      end
    end

  // The mux moves with the array's bottom plates, so one register drives both.
  assign selamp = amp8;

  always_ff @(negedge clk or posedge reset)
    if (reset) trk_fall <= 1'b1;
    else trk_fall <= trk_rise;

  assign trk = trk_rise || trk_fall;

  // SLOPE COUNTER
  // cdec still holds the last frame's trip until the first evaluation of this ramp,
  // so it is sampled only from edge RAMP_START + 1 on.
  logic [6:0] counts;
  logic       tripped;
  logic       sampling;

  assign sampling = (edge_count >= RAMP_START) && (edge_count < OUTPUT);

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      counts  <= '0;
      tripped <= 1'b0;
    end else if (next_edge == RAMP_START) begin
      counts  <= '0;
      tripped <= 1'b0;
    end else if (sampling && !tripped) begin
      counts  <= counts + 7'd1;
      tripped <= cdec;
    end

  // OUTPUT REGISTER
  // A trip on the 80th evaluation reaches the counter only on the output edge, and it reads
  // 63 at either gain, the same as no trip. Only the trips counted before that edge need a sum.
  logic [6:0] removed;
  logic [5:0] result;

  assign removed = frame_gain1 ? LATENCY : LATENCY + PEDESTAL;

  always_comb begin
    if (!tripped) result = 6'd63;
    else if (counts <= removed) result = 6'd0;
    else if (counts - removed > 7'd63) result = 6'd63;
    else result = 6'(counts - removed);
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      range <= 1'b0;
      code  <= '0;
      done  <= 1'b0;
    end else begin
      done <= next_edge == OUTPUT;
      if (next_edge == OUTPUT) begin
        range <= frame_gain1;
        code  <= result;
      end
    end

endmodule
