// ------------------------------------------------------------------------------------------------
// pll_tb: runs the HEIPL loop model (pll_model) with parameters from the command line
// ------------------------------------------------------------------------------------------------
// Every parameter is a plusarg in SI units (+f0=300e6 +kvco=3.6e8 ...); none has a default, so a
// run whose bench forgot one stops with a message. Steps of 1 ps (pll_model's DT); a time in
// steps is the nearest whole number (SystemVerilog's real to integer conversion rounds).
//
//   +t_stop     s, length of the run        +t_en     s, en rises (vctrl discharged before)
//   +n          divide ratio pin, 0...15    +vctrl_init  V, vctrl and C1 at enable
//   +t_ref0 +t_ref  first reference edge and period (s)
//   +f0 +kvco +v0 +tau_v2i  +t_rst +iup +idn +q_ovl +i_leak  +r1 +c1 +c2 +vdd   (pll_model)
//   +events=FILE   every rising edge: "r T", "f T" or "c T" (ref, fb, clk), T in s
//   +trace=FILE    "T vctrl f_ring" every +trace_dt seconds
//   +phase=FILE    "T phase" (ring cycles since enable) every +phase_dt seconds from +phase_t0
// Ends with "model: done, S steps".
`timescale 1ns / 1ps
module pll_tb;
  localparam real DT = 1e-12;

  logic tick = 1'b0;
  logic init = 1'b1;
  // en is the divider's asynchronous reset and the model's synchronous clear, as at the top level
  /* verilator lint_off SYNCASYNCNET */
  logic en = 1'b0;
  /* verilator lint_on SYNCASYNCNET */
  logic [3:0] n;
  real t_stop, t_en, vctrl_init, t_ref0, t_ref, f0, kvco, v0, tau_v2i, t_rst, iup, idn, q_ovl;
  real i_leak, r1, c1, c2, vdd, trace_dt, phase_dt, phase_t0;
  int  n_pin;
  string events_file, trace_file, phase_file;
  int  fe, ft, fp;
  longint steps, trace_every, phase_every, phase_first;

  real t_now, vctrl, f_ring, phase, t_clk, t_ref_ev, t_fb_ev;
  logic clk, fb, ev_clk, ev_ref, ev_fb, up, dn;

  pll_model #(.DT(DT)) dut (.*);

  // a real plusarg that must be given
  function automatic real need(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) begin
      $display("model: +%s is not given", name);
      $fatal(1);
    end
    return v;
  endfunction

  initial begin
    t_stop = need("t_stop");
    t_en = need("t_en");
    vctrl_init = need("vctrl_init");
    t_ref0 = need("t_ref0");
    t_ref = need("t_ref");
    f0 = need("f0");
    kvco = need("kvco");
    v0 = need("v0");
    tau_v2i = need("tau_v2i");
    t_rst = need("t_rst");
    iup = need("iup");
    idn = need("idn");
    q_ovl = need("q_ovl");
    i_leak = need("i_leak");
    r1 = need("r1");
    c1 = need("c1");
    c2 = need("c2");
    vdd = need("vdd");
    if (!$value$plusargs("n=%d", n_pin)) begin
      $display("model: +n is not given");
      $fatal(1);
    end
    if (n_pin < 0 || n_pin > 15 || t_stop <= 0.0 || t_ref <= 0.0 || t_rst <= 0.0
        || tau_v2i <= 0.0 || r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || vdd <= 0.0) begin
      $display("model: a parameter is out of range (n 0...15; times, R and C positive)");
      $fatal(1);
    end
    n = 4'(n_pin);
    fe = 0;
    ft = 0;
    fp = 0;
    if ($value$plusargs("events=%s", events_file)) fe = $fopen(events_file, "w");
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_dt = need("trace_dt");
      trace_every = longint'(trace_dt / DT);
      ft = $fopen(trace_file, "w");
    end
    if ($value$plusargs("phase=%s", phase_file)) begin
      phase_dt = need("phase_dt");
      phase_t0 = need("phase_t0");
      phase_every = longint'(phase_dt / DT);
      phase_first = longint'(phase_t0 / DT);
      fp = $fopen(phase_file, "w");
    end
    steps = longint'(t_stop / DT);
    for (longint k = 0; k < steps; k++) begin
      init = (k == 0);
      en = (k > 0) && (real'(k) * DT >= t_en);
      tick = 1'b1;
      #1;
      tick = 1'b0;
      #1;
      if (fe != 0) begin
        if (ev_ref) $fdisplay(fe, "r %.15e", t_ref_ev);
        if (ev_fb) $fdisplay(fe, "f %.15e", t_fb_ev);
        if (ev_clk) $fdisplay(fe, "c %.15e", t_clk);
      end
      if (ft != 0 && (k + 1) % trace_every == 0)
        $fdisplay(ft, "%.9e %.9e %.9e", t_now, vctrl, f_ring);
      if (fp != 0 && k + 1 >= phase_first && (k + 1 - phase_first) % phase_every == 0)
        $fdisplay(fp, "%.12e %.17e", t_now, phase);
    end
    if (fe != 0) $fclose(fe);
    if (ft != 0) $fclose(ft);
    if (fp != 0) $fclose(fp);
    $display("model: done, %0d steps", steps);
    $finish;
  end
endmodule
