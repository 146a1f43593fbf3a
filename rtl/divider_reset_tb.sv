// Reset test of the HEIPL feedback divider (rtl/divider.sv) in Icarus: make divider-reset.
//
// The case of the plan's second review: at the top level rst_n comes from en and the ring clock
// is stopped while en is low, so only the asynchronous reset can clear the divider's registers.
// Here rst_n is low from time 0 with the clock held still at 0; rst_n rises at RST_RISE, the
// clock is still held until CLOCK_START and then runs a few hundred clocks at several pin values
// (in range and out of it). Every sample of fb taken after rst_n has risen that is X or Z is
// counted: samples every SAMPLE_NS (offset from the clock edges) from the rise of rst_n to the
// end, plus at every clock edge (the value the edge meets) and 1 ns after it (the value it
// leaves).
//
// Output: the number of samples and `unknown_outputs = K`. A run with no samples prints no
// figure and ends with $fatal (non-zero exit).
`timescale 1ns / 1ps

module divider_reset_tb;
  localparam realtime RST_RISE = 20ns;       // rst_n rises, the clock still held
  localparam realtime CLOCK_START = 100ns;   // the first clock edge comes after this
  localparam realtime HALF = 5ns;            // half a clock period
  localparam realtime SAMPLE_NS = 1ns;       // the fixed sampling interval
  localparam int MAX_PRINTED = 20;           // unknown samples printed; all are counted

  logic clk = 1'b0;  // held at 0 until CLOCK_START
  logic rst_n;       // X until the first assignment below drives it low
  logic [3:0] n = 4'd6;
  wire fb;

  divider dut (
      .clk  (clk),
      .rst_n(rst_n),
      .n    (n),
      .fb   (fb)
  );

  bit released = 1'b0;  // rst_n has risen
  bit running = 1'b0;   // the clock has started
  int samples = 0;
  int held_samples = 0; // of them, taken before CLOCK_START (the clock held still)
  int unknown = 0;
  int rises = 0;        // fb rising edges once the clock runs (for the record)

  task automatic sample(input string where);
    if (!released) return;
    samples++;
    if (!running) held_samples++;
    if ($isunknown(fb)) begin
      unknown++;
      if (unknown <= MAX_PRINTED) $display("UNKNOWN: fb is %b at %0t (%s)", fb, $realtime, where);
    end
  endtask

  // rst_n low from time 0: a non-blocking assignment, so that the divider's always_ff is already
  // waiting for the falling edge (X to 0) when it comes, whatever order the processes start in
  initial rst_n <= 1'b0;

  // fixed-interval samples, a quarter nanosecond off the clock edges, from the rise of rst_n on
  initial begin
    #(RST_RISE + 0.25ns);
    forever begin
      sample(running ? "fixed interval, clock running" : "fixed interval, clock held");
      #(SAMPLE_NS);
    end
  end

  // at every clock edge and 1 ns after it
  always @(clk) begin
    sample("at a clock edge");
    #1ns sample("1 ns after a clock edge");
  end

  always @(posedge fb) if (running) rises++;

  // the pin values the clock runs at: in range, and out of range at both ends
  logic [3:0] pins[7] = '{4'd4, 4'd7, 4'd5, 4'd8, 4'd2, 4'd13, 4'd6};

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #(RST_RISE) rst_n = 1'b1;
    released = 1'b1;
    #(CLOCK_START - RST_RISE);
    running = 1'b1;
    foreach (pins[i]) begin
      n = pins[i];
      repeat (60) begin  // 60 clocks at each pin value, 420 in all
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
      end
    end
    #(4 * SAMPLE_NS);
    $display("reset test: rst_n rose at %0t, the clock started after %0t (%0d samples while held), %0d clocks, fb rose %0d times",
             RST_RISE, CLOCK_START, held_samples, 60 * $size(pins), rises);
    if (samples == 0) $fatal(1, "no sample of fb was taken after rst_n rose");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end
endmodule
