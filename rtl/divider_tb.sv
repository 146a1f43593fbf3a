// Self-checking Verilator bench for the HEIPL feedback divider (rtl/divider.sv): make divider-tb.
//
// What it checks, at every output period: the number of clk rising edges from one fb rising
// edge to the next equals the expected N, and fb is high for floor(N/2) of those clocks. The
// expected N of a period is the pin's n, held to 4 ... 8, at the clock edge that starts it (the
// divider samples n only at its terminal count, which is the last clock of a period). The bench
// knows this from the divider's contract alone: it finds each period's first edge from fb itself
// (a rising edge of fb starts a period, so its high clocks are the period's first ones) and never
// looks inside the divider.
//
// Stimulus (fixed seed, its own xorshift32 so that the run is the same with any simulator): n
// changes at the falling clock edge, so it is never sampled as it moves. It changes often in the
// last clock of a period (the bench predicts the terminal count from the expected N), so that N
// changes between output cycles, and now and then at other clocks, where it must have no effect
// until the next period. One pin value in three is out of range (0 ... 3 act as 4, 9 ... 15 as 8).
// A few asynchronous reset pulses with the clock running check that fb is 0 within 1 ns of rst_n
// falling, and that the first clock edge after rst_n rises starts a period with the pin's N.
//
// Output: one line for each failure (the first MAX_PRINTED of them), the number of periods
// checked, and last `failures = K`. Too few periods checked, or a pin value 0 ... 15 that never
// started a checked period, counts as a failure too. The bench exits 0 whatever K is: only a
// tool failure gives a non-zero exit (signoff judges K).
`timescale 1ns / 1ps

module divider_tb;
  localparam logic [31:0] SEED = 32'h2f6b_4e1d;  // fixed: the run is the same every time
  localparam int PERIODS = 4000;        // periods to check, then stop
  localparam int MIN_PERIODS = 1000;    // fewer than this checked is a failure
  localparam int MIN_N_CHANGES = 500;   // periods whose N differs from the previous one's
  localparam int MAX_CLOCKS = 16 * PERIODS;  // stop even if fb never rises again
  localparam int MAX_PRINTED = 20;      // failure lines printed; all are counted
  localparam int RESET_EVERY = 1000;    // a reset pulse after about this many checked periods

  logic clk;
  logic rst_n;
  logic [3:0] n;
  logic fb;

  divider dut (
      .clk  (clk),
      .rst_n(rst_n),
      .n    (n),
      .fb   (fb)
  );

  // 100 MHz (only the order of events matters here), until the checks are done: the run then
  // ends with no events left, without $finish, whose note would follow the figure line
  bit done = 1'b0;
  initial begin
    clk = 1'b0;
    while (!done) #5 clk = ~clk;
  end

  int failures = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= MAX_PRINTED) $display("FAIL at %0t: %s", $realtime, what);
  endfunction

  // the divider's contract: pin n below 4 acts as 4, above 8 as 8
  function automatic int clamped(input logic [3:0] pin);
    if (pin < 4) return 4;
    if (pin > 8) return 8;
    return int'(pin);
  endfunction

  // xorshift32: the bench's own random numbers from SEED
  logic [31:0] state = SEED;
  function automatic int unsigned draw(input int unsigned below);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % below;
  endfunction

  // a pin value: 2 in 3 in range (4 ... 8), 1 in 6 low (0 ... 3), 1 in 6 high (9 ... 15)
  function automatic logic [3:0] pin_value();
    int unsigned pick = draw(6);
    if (pick < 4) return 4'(4 + draw(5));
    if (pick == 4) return 4'(draw(4));
    return 4'(9 + draw(7));
  endfunction

  int edge_count = 0;     // clk rising edges since the start
  int periods = 0;        // periods checked
  int n_changes = 0;      // checked periods whose N differs from the previous checked one's
  int terminal_moves = 0; // pin changes placed in the predicted last clock of a period
  int other_moves = 0;    // pin changes placed at other clocks
  int resets = 0;         // reset pulses with the clock running
  int next_reset = RESET_EVERY;  // periods checked before the next reset pulse
  int started_with[16];   // checked periods by the pin value that started them

  // the period being followed: its first edge, expected N, pin value, clocks and high clocks so far
  bit in_period = 1'b0;
  int start_edge, expect_n, start_pin, clocks, high, last_n;
  bit first_edge_due;     // the next rising edge is the first after a reset
  bit fb_before;          // fb after the previous rising edge
  logic [3:0] pin_at_edge;

  task automatic reset_pulse();
    // at a falling edge: rst_n low for two clocks, then high again at a falling edge
    rst_n = 1'b0;
    #1;
    if (fb !== 1'b0) fail($sformatf("fb is %b 1 ns after rst_n fell, not 0", fb));
    repeat (2) @(negedge clk);
    n = pin_value();
    rst_n = 1'b1;
    in_period = 1'b0;
    first_edge_due = 1'b1;
    fb_before = 1'b0;
    resets++;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    foreach (started_with[i]) started_with[i] = 0;
    // reset with the clock running, then release at a falling edge
    rst_n = 1'b0;
    n = pin_value();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    first_edge_due = 1'b1;
    fb_before = 1'b0;
    last_n = 0;

    while (periods < PERIODS && edge_count < MAX_CLOCKS) begin
      @(posedge clk);
      edge_count++;
      pin_at_edge = n;  // n moves only at falling edges, so this is what the divider sampled
      @(negedge clk);   // fb has settled after the rising edge

      if (fb && !fb_before) begin
        // a period starts at this edge: close the one before it
        if (in_period) begin
          if (clocks != expect_n)
            fail($sformatf("period from edge %0d (pin n %0d): %0d clocks, expected N %0d",
                           start_edge, start_pin, clocks, expect_n));
          if (high != expect_n / 2)
            fail($sformatf("period from edge %0d (pin n %0d, N %0d): fb high %0d clocks, expected %0d",
                           start_edge, start_pin, expect_n, high, expect_n / 2));
          periods++;
          started_with[start_pin]++;
          if (last_n != 0 && expect_n != last_n) n_changes++;
          last_n = expect_n;
        end
        in_period = 1'b1;
        start_edge = edge_count;
        start_pin = int'(pin_at_edge);
        expect_n = clamped(pin_at_edge);
        clocks = 1;
        high = 1;
      end else begin
        if (first_edge_due)
          fail("the first clock edge after rst_n rose did not start a period (fb did not rise)");
        if (in_period) begin
          clocks++;
          high += int'(fb);
          if (clocks > 16) begin
            fail($sformatf("fb has not risen for %0d clocks since edge %0d (expected N %0d)",
                           clocks, start_edge, expect_n));
            in_period = 1'b0;
            last_n = 0;
          end
        end
      end
      first_edge_due = 1'b0;
      fb_before = fb;

      // stimulus for the next rising edge
      if (in_period && periods >= next_reset && clocks == 2 + resets % 3) begin
        // inside a period, at its 2nd, 3rd or 4th clock: that period is left unchecked
        reset_pulse();
        next_reset += RESET_EVERY;
        last_n = 0;
      end else if (in_period && start_edge + expect_n == edge_count + 1) begin
        // the next edge should start a period: this is the terminal count
        if (draw(3) != 0) begin
          n = pin_value();
          terminal_moves++;
        end
      end else if (draw(8) == 0) begin
        n = pin_value();
        other_moves++;
      end
    end

    $display("bench: %0d clock edges, %0d pin changes at a terminal count and %0d at other clocks, %0d reset pulses",
             edge_count, terminal_moves, other_moves, resets);
    if (periods < MIN_PERIODS)
      fail($sformatf("only %0d periods checked, fewer than %0d", periods, MIN_PERIODS));
    if (n_changes < MIN_N_CHANGES)
      fail($sformatf("only %0d periods had another N than the one before, fewer than %0d",
                     n_changes, MIN_N_CHANGES));
    foreach (started_with[i])
      if (started_with[i] == 0) fail($sformatf("no checked period started with pin n = %0d", i));
    $write("bench: checked periods by the pin n that started them (0 ... 15):");
    foreach (started_with[i]) $write(" %0d", started_with[i]);
    $write("\n");
    if (failures > MAX_PRINTED) $display("(%0d more failures not printed)", failures - MAX_PRINTED);
    $display("periods = %0d", periods);
    $display("n_changes = %0d", n_changes);
    $display("failures = %0d", failures);
    done = 1'b1;
  end
endmodule
