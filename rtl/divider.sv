// HEIPL feedback divider: divide-by-N, N = 4 ... 8, for the PLL's ring clock.
//
// n < 4 acts as 4 and n > 8 acts as 8. N is sampled from the pin only at the terminal count,
// so N may change every output cycle without a glitch (ready for a fractional-N modulator).
// fb is high for floor(N/2) clocks of each N-clock output cycle and comes straight from a
// register, so it cannot glitch. fb rises on the first clock edge of each output cycle.
//
// Reset rule: every register is cleared ASYNCHRONOUSLY by rst_n low (rst_n comes from en at the
// top level, and the ring clock is stopped while en is low, so a synchronous reset would never
// act). Reset puts the divider in its terminal state (the token at position 0) with fb = 0, so
// the first clock edge after rst_n rises already samples the pin's n: the first division uses
// the pin's N, and fb rises on that first edge.
//
// How it counts: a one-hot token marks the clocks left in the output cycle, minus one; it runs
// from position N-1 down to 0, one place a clock. Position 0 is the terminal count: the next
// edge reloads the token at position N-1, decoded from the pin (only positions 3 ... 7 can take
// it). fb is high at that reload edge, at the edge after it, and at floor(N/2)-2 more: ext is
// loaded at the reload edge with N >= 6 (a 3rd high clock) and one clock later with N = 8
// (tok[7], set only then: a 4th), and reaches fb through ext_d_n one clock later.
//
// Built for the slow corners at 500 MHz: each register's next state is one gate of register
// outputs and the decoded pin, and
// - position 0 is stored inverted (tc_n = 0 at the terminal count), so that reset, which clears
//   every register, puts the token there without a slow set-type flop. tc_d_n and ext_d_n are
//   inverted too: their reset value 0 stands for 1, which is harmless, since fb rises at the
//   first edge anyway;
// - tc_n is held twice, for the token and for fb, so that each copy drives few gates (keep on
//   the two blocks: synthesis merges equal registers otherwise);
// - the pin's decode is kept apart (keep on its wires), so that synthesis leaves its gates on
//   the paths from n, which the SDC times as a multicycle path (n matters only at the terminal
//   count, where tc_n = 0 opens the gates it meets), and tc_n at most two small gates from each
//   register. Without the keep, synthesis folded tc_n into the decode's 4-input gates.
// The token is not self-starting: only reset puts it in a legal state (one position set).
module divider (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] n,
    output logic       fb
);
  logic [3:0]            n_clamped; // the pin's n held to 4 ... 8
  (* keep *) logic [7:3] reload_n;  // 0 at the token's reload position N-1
  (* keep *) logic       third_n;   // 0 if fb has a 3rd high clock (N >= 6)
  logic [7:1] tok;                  // token positions 7 ... 1 (position 0 is tc_n)
  logic       tc_n_tok, tc_n_fb;    // 0 at the terminal count: for the token, for fb
  logic       tc_d_n;               // tc_n one clock later: 0 in fb's 2nd high clock
  logic       ext;                  // fb's 3rd or 4th high clock, two clocks ahead
  logic       ext_d_n;              // ext one clock later, inverted: one clock ahead

  // the pin, decoded; it matters only at the terminal count
  always_comb begin
    if (n < 4'd4) n_clamped = 4'd4;
    else if (n > 4'd8) n_clamped = 4'd8;
    else n_clamped = n;
    for (int k = 3; k <= 7; k++) reload_n[k] = (n_clamped != 4'(k + 1));
    third_n = (n_clamped < 4'd6);
  end

  // the terminal count, twice (keep on the blocks: on the cells, not only on their outputs)
  (* keep *)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tc_n_tok <= 1'b0;  // terminal state: the first edge samples n
    else tc_n_tok <= !tok[1];
  end
  (* keep *)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tc_n_fb <= 1'b0;
    else tc_n_fb <= !tok[1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tok      <= '0;
      tc_d_n   <= 1'b0;
      ext      <= 1'b0;
      ext_d_n  <= 1'b0;
      fb       <= 1'b0;
    end else begin
      // the token: one place down a clock, reloaded at N-1 after the terminal count
      tok[7]   <= !(tc_n_tok || reload_n[7]);
      for (int k = 3; k <= 6; k++) tok[k] <= !(tc_n_tok || reload_n[k]) || tok[k+1];
      tok[2]   <= tok[3];
      tok[1]   <= tok[2];
      // fb: high at the reload edge, the edge after it, and ext's clocks
      tc_d_n   <= tc_n_fb;
      ext      <= !(tc_n_fb || third_n) || tok[7];
      ext_d_n  <= !ext;
      fb       <= !(tc_n_fb && tc_d_n && ext_d_n);
    end
  end
endmodule
