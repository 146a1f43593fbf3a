// HEIPL feedback divider: divide-by-N, N = 4 ... 8, for the PLL's ring clock.
//
// n < 4 acts as 4 and n > 8 acts as 8. N is sampled from the pin only at the terminal count,
// so N may change every output cycle without a glitch (ready for a fractional-N modulator).
// fb is high for floor(N/2) clocks of each N-clock output cycle and comes straight from a
// register, so it cannot glitch. fb rises on the first clock edge of each output cycle.
//
// Reset rule: every register is cleared ASYNCHRONOUSLY by rst_n low (rst_n comes from en at the
// top level, and the ring clock is stopped while en is low, so a synchronous reset would never
// act). Reset puts the down-counter in its terminal state (cnt = 0) with fb = 0, so the first
// clock edge after rst_n rises already samples the pin's n: the first division uses the pin's N,
// and fb rises on that first edge.
//
// How it counts: cnt runs N-1, N-2, ..., 0 within an output cycle; at cnt = 0 the next edge
// reloads N-1 from the clamped pin value and latches thr = ceil(N/2). fb is registered from the
// next state: fb = (cnt_next >= thr_next), which is true for the first floor(N/2) clocks.
module divider (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] n,
    output logic       fb
);
  logic [3:0] cnt;       // clocks left in this output cycle, minus one
  logic [2:0] thr;       // ceil(N/2) of the N in use: fb is high while cnt >= thr
  logic [3:0] n_clamped; // the pin's n held to 4 ... 8
  logic [3:0] cnt_next;
  logic [2:0] thr_next;
  logic       terminal;

  always_comb begin
    if (n < 4'd4) n_clamped = 4'd4;
    else if (n > 4'd8) n_clamped = 4'd8;
    else n_clamped = n;
  end

  assign terminal = (cnt == 4'd0);

  always_comb begin
    if (terminal) begin
      cnt_next = n_clamped - 4'd1;
      thr_next = 3'((n_clamped + 4'd1) >> 1);
    end else begin
      cnt_next = cnt - 4'd1;
      thr_next = thr;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt <= 4'd0;   // terminal state: the first edge samples n
      thr <= 3'd2;   // overwritten by the first edge
      fb  <= 1'b0;
    end else begin
      cnt <= cnt_next;
      thr <= thr_next;
      fb  <= ({1'b0, cnt_next} >= {2'b00, thr_next});
    end
  end
endmodule
