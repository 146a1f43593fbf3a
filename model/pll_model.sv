// ------------------------------------------------------------------------------------------------
// pll_model: HEIPL real-number model of the whole loop
// ------------------------------------------------------------------------------------------------
// A fixed-step model of the loop, one step of DT seconds for each period of `tick`. Each step
// stands for the interval [t, t + DT): on tick's rising edge the ring advances over it, on its
// falling edge the PFD, the pump and the filter do. Edges keep their exact times inside a step,
// so no figure is quantised to DT: the pump's charge in a step is its current times the exact
// time each state lasts.
//
//   ring     f = F0 + KVCO * (v_v2i - V0), never below 0; phase += f * DT (cycles);
//            a rising edge where the phase passes a whole number; clk is high for the first
//            half of each cycle. Stopped (phase 0) while en is low.
//   V2I      its pole: v_v2i follows vctrl with time constant TAU_V2I (exact first order).
//   divider  rtl/divider.sv itself, clocked by clk, reset by en (as at the top level).
//   PFD      tri-state: a ref edge sets UP, an fb edge sets DN; once both are set they clear
//            T_RST later (the reset pulse); edges meanwhile are lost. Held clear while en is low.
//   pump     UP alone sources IUP into vctrl, DN alone sinks IDN; while both are on (the reset
//            pulse) the pump delivers Q_OVL over T_RST: the net charge that the transistor pump
//            delivers in one cycle at zero phase error. I_LEAK leaves vctrl all the time.
//   filter   R1 from vctrl to C1, C2 on vctrl. The step's charge lands on C2, then the two
//            capacitors share through R1 for DT (exact exponential); vctrl stays within 0...VDD.
//            Both held at 0 while en is low (the discharge switches).
//
// Parameters are real inputs, so one build serves every corner (model/pll_tb.sv sets them).
// Style: each edge of tick registers state that an always_comb block computes from the state
// before it; `init` (the bench's first step) clears everything, time included, and en low
// clears the loop as the discharge switches and the PFD's reset do.
module pll_model #(
    parameter real DT = 1e-12            // s, one step
) (
    input  logic       tick,             // one period a step
    input  logic       init,             // high for the first step: time and state to zero
    input  logic       en,
    input  logic [3:0] n,
    // the reference: first rising edge and period (s)
    input  real        t_ref0,
    input  real        t_ref,
    // ring and V2I
    input  real        f0,               // Hz at V0
    input  real        kvco,             // Hz/V
    input  real        v0,               // V
    input  real        tau_v2i,          // s
    // PFD and pump
    input  real        t_rst,            // s, reset pulse
    input  real        iup,              // A
    input  real        idn,              // A
    input  real        q_ovl,            // C, net charge of the reset pulse
    input  real        i_leak,           // A, out of vctrl
    // filter and supply
    input  real        r1,               // ohm
    input  real        c1,               // F
    input  real        c2,               // F
    input  real        vdd,              // V
    input  real        vctrl_init,       // V, vctrl and C1 at the first enabled step
    // the state after the last step, for the bench's records
    output real        t_now,            // s, end of the last step
    output real        vctrl,            // V
    output real        f_ring,           // Hz
    output real        phase,            // cycles of the ring since enable
    output logic       clk,
    output logic       fb,
    output logic       ev_clk,           // a ring rising edge in the last step, at t_clk
    output real        t_clk,
    output logic       ev_ref,           // a reference edge in the last step, at t_ref_ev
    output real        t_ref_ev,
    output logic       ev_fb,            // an fb rising edge in the last step, at t_fb_ev
    output real        t_fb_ev,
    output logic       up,
    output logic       dn
);
  real  v_v2i;                           // V, the V2I's view of vctrl, behind its pole
  real  v1;                              // V on C1
  real  t_next_ref;                      // s, the next reference edge
  real  t_clear;                         // s, when the reset pulse ends (both on), else -1
  logic fb_q;                            // fb at the previous step
  logic started;                         // vctrl_init applied

  // ---- ring over [t_now, t_now + DT): rising edge of tick ----
  real  f_n, ph_n, t_edge_n;
  logic edge_n;
  always_comb begin
    f_n = f0 + kvco * (v_v2i - v0);
    if (f_n < 0.0) f_n = 0.0;
    ph_n = phase + f_n * DT;
    // the rising edge is half way through each cycle (phase k + 1/2): clk starts low at enable
    edge_n = $floor(ph_n - 0.5) > $floor(phase - 0.5);
    t_edge_n = edge_n ? t_now + ($floor(ph_n - 0.5) + 0.5 - phase) / f_n : t_clk;
  end

  always_ff @(posedge tick) begin
    if (init || !en) begin
      phase  <= 0.0;
      clk    <= 1'b0;
      ev_clk <= 1'b0;
      f_ring <= 0.0;
    end else begin
      phase  <= ph_n;
      clk    <= (ph_n - $floor(ph_n)) >= 0.5;   // high for the second half of each cycle
      ev_clk <= edge_n;
      t_clk  <= t_edge_n;
      f_ring <= f_n;
    end
  end

  divider u_div (
      .clk  (clk),
      .rst_n(en),
      .n    (n),
      .fb   (fb)
  );

  // ---- PFD, pump and filter over the same step: falling edge of tick ----
  // pump current for a PFD state
  function automatic real i_pump(input logic u, input logic d);
    if (u && !d) return iup;
    if (d && !u) return -idn;
    if (u && d) return q_ovl / t_rst;
    return 0.0;
  endfunction

  real  q_n, vc_n, v1_n, v2i_n, tnr_n, tcl_n;
  logic up_n, dn_n, ref_hit, fb_hit;
  always_comb begin
    real t1, ts, te, tref, vc, ctot, vm, d, decay;
    logic rh, fh;
    t1 = t_now + DT;
    tref = t_next_ref;
    rh = (tref >= t_now) && (tref < t1);
    fh = fb && !fb_q;
    ref_hit = rh;
    fb_hit = fh;
    up_n = up;
    dn_n = dn;
    tcl_n = t_clear;
    q_n = 0.0;
    ts = t_now;
    // the step's events in time order, with the pump's charge between them
    for (int k = 0; k < 4; k++) begin
      te = t1;
      if (rh && tref < te) te = tref;
      if (fh && t_clk < te) te = t_clk;
      if (tcl_n >= 0.0 && tcl_n < te) te = tcl_n;
      q_n = q_n + i_pump(up_n, dn_n) * (te - ts);
      ts = te;
      if (te < t1) begin
        if (tcl_n >= 0.0 && tcl_n <= te) begin          // the reset pulse ends: both clear
          up_n = 1'b0;
          dn_n = 1'b0;
          tcl_n = -1.0;
        end else if (rh && tref <= te) begin            // reference edge: UP
          rh = 1'b0;
          up_n = 1'b1;
          if (dn_n && tcl_n < 0.0) tcl_n = te + t_rst;
        end else begin                                  // fb edge: DN
          fh = 1'b0;
          dn_n = 1'b1;
          if (up_n && tcl_n < 0.0) tcl_n = te + t_rst;
        end
      end
    end
    q_n = q_n - i_leak * DT;
    tnr_n = (tref < t1) ? tref + t_ref : tref;
    // filter: the charge onto C2, then C1 and C2 share through R1 for DT (exact)
    vc = started ? vctrl : vctrl_init;
    v1_n = started ? v1 : vctrl_init;
    v2i_n = started ? v_v2i : vctrl_init;
    vc = vc + q_n / c2;
    ctot = c1 + c2;
    vm = (c1 * v1_n + c2 * vc) / ctot;
    d = vc - v1_n;
    decay = $exp(-DT * ctot / (r1 * c1 * c2));
    vc = vm + d * decay * c1 / ctot;
    v1_n = vm - d * decay * c2 / ctot;
    if (vc < 0.0) vc = 0.0;
    if (vc > vdd) vc = vdd;
    vc_n = vc;
    // the V2I's pole (exact first order over the step)
    v2i_n = v2i_n + (vc - v2i_n) * (1.0 - $exp(-DT / tau_v2i));
  end

  always_ff @(negedge tick) begin
    if (init) begin
      t_now      <= DT;
      t_next_ref <= (t_ref0 < DT) ? t_ref0 + t_ref : t_ref0;
    end else begin
      t_now      <= t_now + DT;
      t_next_ref <= tnr_n;
    end
    if (init || !en) begin
      // PFD in reset, filter discharged
      up      <= 1'b0;
      dn      <= 1'b0;
      t_clear <= -1.0;
      vctrl   <= 0.0;
      v1      <= 0.0;
      v_v2i   <= 0.0;
      fb_q    <= 1'b0;
      started <= 1'b0;
      ev_fb   <= 1'b0;
    end else begin
      up      <= up_n;
      dn      <= dn_n;
      t_clear <= tcl_n;
      vctrl   <= vc_n;
      v1      <= v1_n;
      v_v2i   <= v2i_n;
      fb_q    <= fb;
      started <= 1'b1;
      ev_fb   <= fb_hit;
      if (fb_hit) t_fb_ev <= t_clk;
    end
    // the reference runs whether or not the loop is enabled
    ev_ref <= !init && ref_hit;
    if (ref_hit) t_ref_ev <= t_next_ref;
  end
endmodule
