# HEIPL design notes

Each design failure met while building the macro: what failed, its cause, and the fix. Newest last.
Figures name the run that made them.

## PFD

- **Reset pulse spread too wide.** A reset loop of short-channel gates (a separate AND gate) gave
  146 / 225 / 111 ps at tt / ss / ff, a 2x spread that cannot fit the 120–200 ps window. Fix: the
  AND is a series NMOS pair with L = 0.35 inside each flip-flop (mobility-limited rather than
  velocity-saturated), which cut the spread to 1.36x: 150 / 180 / 132 ps (benches/pfd.sp, plain
  ngspice at each corner).
- **up lost by itself at ff, 1.98 V, 125 °C.** The falling clock edge coupled the floating armed
  node down about 0.15 V, and the wide, low-threshold pull-up PMOS then leaked the output node
  up; up collapsed on the next ref edge with fb stopped. Fix: a weak PMOS keeper (0.42/2) gated
  by the output holds the armed node high (about 20 ps more reset).
- **The PFD never armed.** The first keeper was a full feedback pair whose NMOS half (0.42/1) was
  stronger than the three-PMOS arming stack. Fix: keep only the PMOS keeper.

- **Dead zone at the pump: the PFD drove 15 fF, the pump presents 200–250 fF.** Each of up, upb,
  dn and dnb drives the steering-switch gates of the pump's eight units; with one 1/2 µm output
  inverter the 150 ps reset pulse peaked at 0.55 V at the pump and never switched it, so the
  loop sat in a dead zone with −163 ps of phase error drifting 1 ps a cycle at 4 µs (tt lock
  run). Fix: a three-inverter taper (1/2, 3.3/6.6, 11/22 µm) after the first stage. Taken inside
  the flops, the reset pulse was then swallowed by the taper at ss (up peaked at 1.07 V);
  taken from the outputs it grew to 410 / 570 / 340 ps (tt / ss / ff). The reset now comes after
  the taper's second stage: 257 / 339 / 219 ps, full swing at the pump, above the 120–200 ps
  budget (benches/pfd.sp with 250 fF loads, `signoff sim signoff/heipl.toml pfd` at each corner).
  The PFD's power with this load is 0.19–0.31 mW against its 0.05 mW budget; both budgets stay
  open (they are the plan's, not rows).

- **Rebuilt for 30 fF a line (review R-6).** The rebuilt pump puts at most 30 fF of switch gates
  on each of up, upb, dn, dnb, so the taper went: each half is now a TSPC flop, a transmission
  gate and an inverter, and one driver per output (38 MOSFETs, was 58). `signoff sim
  signoff/heipl.toml pfd --corner C` with 30 fF a line: reset 194 / 264 / 172 ps, power 35.8 /
  28.3 / 49.2 µW, least swing during the overlap 95.5 / 93.0 / 96.7 % of vdd, step gains 54 / 56 /
  51 ps, complements within 1.6 / 16.7 / 8.9 ps (tt / ss / ff).
- **AND at the outputs: reset 363 / 537 / 285 ps (tt / ss / ff), step gain 34–39 ps.** The first sizes
  (0.84/2.1 drivers) took the AND from up and dn themselves. After the trigger the loop still
  ran through the stack, the y pull-up, the transmission gate and the driver, and the series
  AND sat on the slow output edges, so a 50 ps step grew the pulse by only 39 / 34 ps (same
  command, tt / ss). Fix: the AND takes the inputs of the upb/dnb drivers (one stage before
  the outputs, fast edges): gains 51–56 ps.
- **Equal drivers: up peaked at 71–84 % of vdd at ss** for resets of 190–240 ps (exploration
  runs, build/sim-pfd/sweep.py: plain ngspice on the corner headers that signoff wrote). The AND
  input rose well before up, whose rise goes through the gate and a pfet that is slow at ss,
  1.62 V, −40 °C. Fix: skewed drivers, the set edges strong (up pfet 5, upb nfet 2.2), the reset
  edges weaker (up nfet 1.0, upb pfet 2.8): the overlap stretches instead of the swing being cut.
- **Still open: reset 264 ps at ss** (limit 200). The stack step holds 59–74 ps from ff to ss,
  but the two pfet rises in the loop (the AND input and y) are 2.3 times slower at ss than at ff.
  A shorter ss pulse cuts up's swing (245 ps: 88 %, sweep runs); pfet steps twice as fast need
  about twice the internal capacitance, and the power at ff is already 49.2 µW of 50.

### Second pass: the 20 fF load, the ss reset, the ff offset

Outcome: the 42-device circuit described below met the reset pulse at every corner but moved the
PFD/pump offset further out (three rows of the pfd_cp bench missed instead of one), and the lock
runs had been made with the 38-device circuit, so the 38-device circuit stays in circuits/pfd.spice
(the 42-device netlist is not in the project). The bench keeps the 20 fF load and the 30 fF check.

- **The bench loaded the PFD with 30 fF; the pump presents 17-19 fF a line.** benches/pfd.sp now
  loads its copies with 20 fF and keeps a fourth copy at 30 fF (figures with suffix 30). The
  38-device circuit at 20 fF: reset 194.6 / 274.0 / 169.0 ps, swing 101.2 / 102.1 / 100.5 %
  (`signoff sim signoff/heipl.toml pfd --corner C --out build/sim-pfd2/base_C`, tt / ss / ff).
  The lighter load made the ss pulse longer (264 ps at 30 fF): the outputs rise sooner, the reset
  loop does not move.
- **Reset 274 ps at ss: two pfet steps in the loop that nothing cancelled.** Step delays (50 %
  crossings, exploration runs build/sim-pfd2/ex.py on signoff's corner headers, ss / ff): r rise
  (xi_p) and AND 161 / 97, y rise (xm3) 86 / 38, yt rise through the TG (its pfet) 53 / 22,
  up fall 110 / 76, minus the up-rise path (TG fall 46 / 26, xo_p 90 / 38). r's rise cancels
  against xo_p's, but the y rise and the TG's rising pass stayed, each 2.3-2.4x slower at ss.
  Wider xi_p / xm3 gave only 237 / 146 ps (r waits for y to fall below vdd - |Vtp| at ss).
  Tried (not kept, see the outcome above): both outputs from r: o = not(not r) through an inverter and its driver, ob = not r through
  the TG and its driver, so each output edge is one pfet and one nfet step and only the y rise is
  left uncancelled: 203 / 140 ps (ss / ff). Then xm3 as pfet_01v8_lvt 4/0.35 (lower threshold,
  longer channel: the y rise spreads less; no static leak, it is off only while y is high or during
  a pulse) and a faster AND (1.6/0.22): 179.3 / 153.5 ps, 42 MOSFETs (`signoff sim
  signoff/heipl.toml pfd --corner C --out build/sim-pfd2/C`).
  Tried and dropped (exploration runs): an AND of L = 0.5 tracks (95 / 104 ps) but lengthens
  everything; xi_p as pfet_01v8_lvt brings ss and ff within 20 ps but leaks ~1 uA/um at ff,
  125 C (L = 0.35; 0.21 at L = 0.5, op run) and its gate load took the ff power to 56-61 uW.
- **Open: at 30 fF, upb's trough at ss is 0.32 V (80.4 % swing)** (same run; 99.2 % at 20 fF).
  xob_n 3 with xo_p 6 lifts it to 90 % but costs 51 uW at ff and puts upb's fall 19 ps before up's
  rise at ff (exploration runs); left for the real 20 fF load.
- **Open, off the row's corners: reset 113 ps at ff, -40 C, 1.98 V** (195 ps at ff, 125 C, 1.62 V;
  189 at ss, 125 C, 1.98 V; exploration runs on signoff's ff and ss headers with temp and vdd
  changed, build/sim-pfd2/ex.py). The long-L and lvt steps gain most when cold and at full supply.
- **pfd_cp with the 42-device PFD: offset -32.5 / +14.1 / -70.1 ps, gain 42.6 / 48.9 / 39.0 uA**
  (tt / ss / ff; `signoff sim signoff/heipl.toml pfd_cp --corner C --out build/sim-pfd2/cp_C`),
  against 16.3 / -15.7 / 56.1 ps and 41.4 / 42.8 / 41.5 uA with the 38-device one. At ss the
  charge against offset is steeper near zero (61 uA between -30 and +30 ps, 46 uA from -300 to
  -100). Saved nodes of a one-copy probe (PFD and pump at zero offset, vctrl held at vdd/2:
  build/sim-pfd2/probe_C/run.sp and pr.py, plain ngspice on signoff's headers) put all the net
  charge within 0.7 ns of the edge: -2.22 fC a cycle at ff with the old PFD, +2.31 with the new.
  In 50 ps bins the old PFD lost -4.7 fC while both pulses were on (the up current came late
  against its line) and the new one only +0.2; the new one's +2.3 fC comes at
  the end of the pulse (+2.85 fC in the 50 ps after up falls, then -1.45) although dn falls 11 ps
  after up: the vctrl-side up gate (group 2's lvt pfet, 3.2/0.35, beside a 1.68/0.15 nfet) gives
  its channel charge to vctrl as it turns off (estimated, not separated by a run). The ff figure
  barely moves with the PFD's edges or the pump's padding (probe runs at ff: pulse 142-194 ps
  2.2-2.3 fC; xo_n 1.0-2.2 2.3-2.6; xob_n/xob_p 2.1-2.7; XCLUB 0 / 2 / 3.5 / 5 um: 3.2 / 2.3 / 1.9 /
  3.1 fC; XCLDN, XCLDB 1.5 or 3.2: 2.4 fC), so the padding caps were left as they are. Open: the
  cancellation belongs in the pump's up switch (a half-size dummy or equal charge on both sides),
  not in the PFD's file. A weaker TG in the PFD (0.42/0.84) brought ff to +1.36 fC and tt
  to +0.75 but ss to -3.3 fC (upb 64 ps late at ss; probe runs): not kept.

## Divider in the transistor run

- **fb 1 ns late.** d_cosim's own output delay defaults to 1 ns, like the bridges'. Fix:
  `delay=10p` on its `.model` line, as on the bridges (review DR-4).
- **vlnggen build.** vlnggen names the library after the first `*.v` argument (a `.sv`-only
  source list gave a library named `.so`), and ngspice takes `--top-module` as its own option.
  Fix: the make rule copies the wrapper into build/divider/ as divider_cosim.v and passes no
  Verilator options.
- **Several d_cosim instances crash ngspice 45** ("Duplicate value 1 in cm_irreversible()"), even
  with separate copies of the library. The top level needs one instance; the divider's own deck
  re-runs one instance for each N.

## Ring VCO, V-to-I and loop filter

- **The current-starved ring stopped** at ff, 125 °C, 1.98 V and 10–20 µA: at mid-swing both
  starving devices saturate, the stage has no gain and the oscillation decays (a wider enable
  device made it worse). Fix: a weak, unstarved, long-channel inverter in parallel with each
  stage gives gain there; the switches could then be strong.
- **V2I mirror at L = 0.15 copied 32 µA as 38–57 µA** from −40 to 125 °C (drain-voltage
  dependence at short L, the two drains 0.2–0.4 V apart); f(VDD) reached 575 MHz at tt, 125 °C.
  Fix: W = 40, L = 0.35, with `pin` near `vbn`: the copy is within 4 %.
- **One degenerated lvt input device could not fit the window:** its turn-on spread from 0.44 V
  (ff) to 0.60 V (ss), which with the ring's own spread needed Kvco above 500 MHz/V. Fix: a
  degenerated lvt differential pair against 0.47·VDD whose tail is also the current clamp
  (review DR-3 and DR-5): the turn-on follows the reference, not the threshold.
- **The first cut missed the VCO's top end at ss** (279 MHz at VDD − 0.5 V, −40 °C, against
  330). Its pin mirror was out of headroom: pfet_01v8's |Vth| is about 1.1 V at ss, −40 °C, so at
  1.62 V the pin node sat at 0.45 V, the input device and its tail went into triode, and the ring
  got 60 of the 78 µA clamp. Fix: a pfet_01v8_lvt pin mirror at L = 1 (pin near 0.75 V).
- **The ring's MHz per µA differed by corner** (357 against 446 MHz at 80 µA, ss against ff): with
  standard PMOS the stage is PMOS-limited at 1.62 V; making only the starving PMOS lvt made the
  spread worse. Fix: starving and switch PMOS both lvt: 324 against 324 MHz at 80 µA, so one
  fixed clamp serves ss and ff (`vco` bench at the three corners).
- **lvt PMOS at L = 0.35 is no copy mirror:** its output resistance is so low that a 20 µA copy
  gave 16–37 µA over 1 V of drain. Fix: lvt mirrors at L = 1, and vbp is made from vbn by an
  nfet copy. Tried and rejected: L = 2 tails (ss, −40 °C lost headroom: f(VDD) fell to 283 MHz);
  an L = 1 starving PMOS (ss and ff 22 % apart).
- **lpf needs a supply port.** Discharge NMOS that conduct while en is low need an inverted
  enable, and an inverter needs vdd; the architecture's `lpf vctrl en vss` became
  `lpf vctrl en vdd vss` (a PMOS pull-down driven by en would stop a threshold above 0 V).

## Charge pump, its op-amp and the bias

- **DC sweeps unusable under signoff's ngspice settings** (ngbehavior=hsa): the high-gain replica
  loop restarted with gmin stepping at every `.dc` or `op` point, 2.3 min a corner. Fix: the
  `cp` bench is a staircase transient, each current read at the end of its step.
- **Op-amp loop with a 31° margin.** The replica node is a second integrator, and the Miller
  zero (Cc 2 pF, Rz 46 kΩ) sat at 1.7 MHz, above the 1.2 MHz crossover. Fix: Rz 200 kΩ and
  Cc 4 pF put the zero at 0.2 MHz; a shorter second-stage input device keeps the Rz·C pole high.
- **0.35 % systematic mismatch at ff, 125 °C** from off-state leakage: pfet_01v8 at L = 0.15
  leaks about 40 nA/µm there, and the disabled units' enable switches leaked through their
  trim devices into vctrl. Fix: L = 0.35 enable switches, 0.25 steering pfets. pfet_01v8_lvt is
  nearly depletion-mode at ff, 125 °C, so it is used only for sources and inputs, never as a
  switch.
- **Mismatch run failed, 9 of 30 samples over 3 % (worst 9.7 %).** The bench compared the up
  current of one pump instance with the down current of another, and pfet_01v8_lvt's matching
  (10.9 mV·µm) gave about 1.7 % a unit at 27 µm². Fix: one instance with both switches on
  gives Iup − Idn of one pump; fixed sources W = 24, L = 8, down sources L = 8, a larger trim
  device and a two-unit replica: worst sample 1.12 % (30-sample run at tt).
- **The loop locked in frequency with a 700 ps static phase error** (first whole-circuit run at
  tt, `python3 -m heipl.lockbench --corner tt_1v80_27`; the error was still 683 ps at 4 µs). The
  idle up sources were steered into a 0.7 V diode and the idle down sources took from vdd (their
  drains at vdd − Vtn), so each switching event shared the drains' charge with vctrl: about
  28 fC a reference cycle, which the loop cancelled with 700 ps of extra up current.
- **First fix, dumping into the replica node, failed: 3.6 ns of phase error** (same run). The
  idle units' trim devices joined the op-amp's loop, whose gain then grew fivefold at code 0
  (crossover 9.4 MHz, margin 42°, `opamp` bench at tt; C_rep 12 pF restored 67°). Worse, the
  op-amp slews at about 0.25 V/µs from pgate = VDD, and during acquisition the long up pulses
  drained the replica node through the idle down sources to 0.18 V while vctrl was at 0.87 V;
  every up pulse then started with a 66 mV drop of vctrl (the drains' charge), and the loop sat
  at 3.6 ns of error (saved nodes of a 2.2 µs lock run).
- **Fix: a dump node held at vctrl by its own follower** (cp_buf, a five-transistor lvt-input
  stage on 20 µA, with 1 pF on the node), as in the pump of the published synthesizer's
  reference (Lee et al.). The replica loop is the first cut's again (C_rep 3 pF). With ideal
  reference and feedback edges in phase, the pump, filter and PFD net −1.25 fC a cycle (tt,
  about 30 ps of phase offset at 40 µA), against −28 fC and −80 fC before.
- **Still −150 ps and drifting at 4 µs** (tt lock run with the follower). The op-amp's output
  was forced to VDD while en was low and then slewed at about 0.35 V/µs (the slew its
  compensation fixes: slew = I/Cc with the zero Rz·Cc and the crossover gm1·Rz both set for
  stability), so the trim was still off at 4 µs; the replica node sat at 0.19 V, the up sources
  gave 86 % of the down sources, and the dump follower had to carry the difference (about
  5.6 µA, i.e. 31 mV of offset at its 180 µS), whose charge sharing the loop cancelled with
  phase error. The bias lines also took about 1 µs to settle after enable (over 15 pF of source
  gates on ib_cp at 10 µA). Fix: the bias and the pump's bias diodes run while en is low, and en
  low turns off only the op-amp's output stage and presets pgate to ib_cp (the trim devices then
  carry 1.6/28 of a unit, near their matched ~1.5 µA), so the op-amp starts near its operating
  point. Disabled, the macro now draws the bias branches' current (about 0.1 mW).
- **Phase still swinging ±450 ps at 4 µs** (tt lock run with the preset and the PFD drivers;
  frequency held within 0.5 % from 2.3 µs). Early in acquisition vctrl is below the op-amp's
  input range, so the op-amp rails pgate high (1.76 V) and then needs about 2.5 µs at its slew to
  reach the matched point (0.78 V), dragging the dump follower's offset with it. Fix: a clamp
  (pfet_01v8_lvt, gate on ib_cp) keeps opa_out within about one lvt threshold of ib_cp, and the
  fixed up source went from 24/28 to 26/28 of the unit so that the matched pgate sits just below
  ib_cp, the preset: the op-amp now moves a few hundred millivolts at most.
- **Open: no phase lock within 4 µs at any corner** (one `bash .ci/run` on a clean clone of
  c64ce8d, with the clamp). The output frequency is held within 0.5 % from about 2.2 µs at tt,
  but the phase error wanders between about +150 and −350 ps with a period near 1.4 µs, drifting
  steadily one way and then correcting at once, as if small phase errors moved no charge; 41 /
  11 / 45 good cycles in all at tt / ss / ff. Not yet explained; the next runs should save the
  pump's output current and pgate through a whole wander period. The lock row stays open.

### Per-bit rebuild (after the review of the first landing)

- **The rebuild.** Groups of 1, 2, 4 and 1 units, each one device per function (fingers, not
  copies): up = enable pfet, fixed pfet_01v8_lvt source on vbp, trim on pgate, lvt cascode,
  transmission gates to vctrl and to dmp; down = enable, source, cascode, one nfet_01v8_lvt switch
  each way. One replica unit, the two-stage Miller op-amp fed max(vctrl, vref) by a parallel
  input device, and the five-device follower: 109 MOSFETs (206 before). The loop stays closed
  while en is low (only the units' cascode gates are switched), so rep sits at vref and pgate at
  its matched value when en rises.
- **pfet_01v8_lvt has a minimum L of 0.35 um.** The first netlist (L = 0.15 switches) did not load.
- **Systematic 1.3-2 % mismatch from the kit's width bins.** A group's device of width k x W
  (nf = 1) falls in another model bin than the replica's W, so group and replica differ by more
  than any drain-voltage effect (pdev probe runs at three corners: down > up by 0.5-0.8 uA at
  code 4). Fix: each group device is one device of k fingers of the unit width (nf = k): 0.03-0.3 %.
- **Down sources at the edge of triode** (nfet_01v8 W=8 L=8 at 1.25 uA/um, Vds 0.27 V): 14 mV
  between a unit's and the replica's source drain gave ~2 %. Fix: W=16 per unit (Vov / 1.4) and
  vcn 0.36 V above vbn; the replica also carries a unit's switches held on (the up switch drop
  reached 0.4 V at ss), so its drains sit where a unit's do.
- **7 of 30 mismatch samples out (worst 184 %)** in the first 30-sample run (tt): at the top of
  the window the op-amp's random offset put rep above vctrl, the replica's up cascode left
  saturation and the loop railed pgate low, where the trim has full authority. Estimated cause:
  the op-amp's mirror (pfet_01v8_lvt W=2 L=0.5) mismatch over the degenerated stage's low Gm
  (~160 mV sigma). Fix: mirror W=4 L=4, Gm 8 uS, Rz 150k; a wider up switch pfet and 0.2 V less
  on the up sources for cascode headroom. Then all 30 samples held: worst 1.72 %
  (`signoff sim signoff/heipl.toml cp --corner tt_1v80_27 --samples 30`).
- **Follower margin read 52.8 deg at ss, code 0** (C_dmp 2 pF; 62 deg at tt with 1 pF), and C_dmp
  went to 4 pF. The figure was the bench's error: it takes T = H/(1-H) from the closed-loop
  response vctrl -> dmp, and with opa_out joined to pgate the op-amp carried vctrl to the idle
  units' trims and so to dmp, about half the follower's own gm. With pgate held for AC (1 H to
  opa_out, 1 F to ground) the margin is 88 deg at every corner (follower bench); 4 pF stays, for
  a 3 mV droop of dmp under a 300 ps pulse.
- **Unequal PFD line loads made up/dn skew.** The switches load up, upb, dn, dnb with 18.8, 9.6,
  3.5 and 5.5 fF (AC run, code 0, tt); with the PFD's identical drivers dn rose 17 ps before up
  at the pump (-1.4 fC a cycle at zero offset). MIM caps bring each line to ~17-19 fF: -0.65 fC,
  offset 19 ps (pfd_cp at tt).
- **pfd_cp gain 44.6-45.2 uA against 40** (tt): the slope differed by side (44.6 uA with fb
  leading, 39.8 with ref leading) although the down pulse grew 205.8 ps for 200 ps of offset and
  delivered 40.5 uA in a two-copy probe run. The gated cascode lines (vcpu, vcnu: high-impedance,
  fed through pass devices) are kicked through the cascodes' Cgd by the ~0.3 V swing of the
  switched nodes at each event. 1 pF MIM on each gave 41.1 uA, offset 18.9 ps (pfd_cp at tt), but
  had to be charged through the pass devices at each enable: the replica's bias dipped and pgate
  railed to 1.73 V (scratch ramp transient, tt). Fix: 2 pF on ib_cp and vcn, where the lines are
  made, instead.
- **Op-amp offset 72 mV at ff, 125 C**: the second-stage pfet (W=4 L=0.5) and the mirror (L=4) part
  in threshold at ff, so o1 rests away from d2 and rep sat 72 mV below vref while en was low.
  Fix: second stage at the mirror's L-class and twice its W/L (W=4 L=1, mirror W=8 L=4): 2.4 mV.
  (W=2 L=1 halved gm2 and the margin fell to 51 deg at ss.)
- **Op-amp margin 51 deg at ss for vctrl 0.5-0.7 V** (crossover 13 MHz, against 3 MHz higher up):
  with vref = 0.42 VDD (0.68 V at ss) the nfet pair's tails went into triode, shunted RS and
  tripled the stage's Gm. vref = 0.47 VDD (0.76 V at ss) gave 71 deg, but sat 50 mV under the
  lock point at tt, where the parallel vref device still shares the tail (soft maximum): rep
  settled 17 mV above vctrl (scratch ramp transient). Fix: input pair W=16 (weak inversion, 48 mV
  less Vgs) and vref = 0.44 VDD: rep 2-3 mV above vctrl at tt.
- **Matching loop tail after a ramp** (open): with vctrl ramped 0 -> 0.9 V in 1 us (tt, scratch
  transient, up held on), |rep - vctrl| stays under 10 mV only 0.73 us after the ramp ends; the
  Miller zero (Rz Cc = 0.36 us) leaves a slow doublet. Moving the zero up costs margin at ff and
  ss (59 deg with C_rep 0.2 pF and Rz 100k). The lock bench's match_lag_us will tell whether it
  matters in a real acquisition, where vctrl does not stop abruptly.
- **Open: static phase offset at ff, 125 C** (pfd_cp: 56 ps, q0 -2.3 fC a cycle; tt 16 ps, ss
  -16 ps). A one-copy probe at zero offset (ff) shows the present PFD's dn falling 17 ps after up
  (0.7 fC) and its complementary outputs apart by 8-25 ps (upb 13-25 ps after up); the rest
  (~1.5 fC) is the pump's switch feedthrough under that skew. The PFD is being redesigned for the
  lighter load; the figure should be taken again with it before the pump is changed.
  Tried: down switches at the minimum width (0.42 um a unit) moved q0 by only +0.3 fC at ff
  (one-copy probe); not kept.
- **Switched nodes** (estimated by hand from the kit's junction and overlap parameters, not
  simulated): group 2's up node ~15-19 fF (cascode drain ~8-12 fF of it), its down node ~10 fF;
  the PFD lines carry 17-19 fF each (AC run at tt, code 0).
- Figures of this cut (schematic; `signoff sim build/scratch/pump.toml cp opamp follower --samples 0
  --corner C` and `... pfd_cp --corner C`, tt / ss / ff): mismatch 0.31 / 0.27 / 0.67 %, worst
  of 30 samples 1.27 % (tt); icp 40.2 / 39.8 / 40.2 uA; leakage 0.56 / 0.46 / 0.43 nA; op-amp
  margin 65.4 / 69.5 / 60.3 deg at >= 2.4 / 3.1 / 1.7 MHz; follower 88 deg, offset over the lock
  range (0.7-1.1 V) <= 2.5 / 7.4 / 6.6 mV (window: 7.8 / 8.3 / 11.9 mV, at 0.5 V); pfd_cp gain
  41.4 / 42.8 / 41.5 uA, offset 16 / -16 / 56 ps.

### Matching loop settling (row match_settling)

Stand-in for the lock run: the pump alone (code 4, up = dn = 0, 10 uA on ib_cp, en at 30 ns) with its
output driven by the lock runs' vctrl(t) (a PWL file per corner made from the lock runs' vctrl), lag = heipl.lockdetect.match_time on
50 MHz edges minus the lock run's acquisition (`signoff sim build/scratch/match.toml match_stand --corner
C`, deck build/sim-match/match_stand.sp from gen_match.py). With the pump of 8e317f4 it gave lag 1.34 us
at tt (lock run 1.74) and no match at ff, floors +6.6 / +12.3 mV at tt / ff (lock run +6.7 / +12.5).

- **Floor from the soft maximum.** vref = 0.44 VDD rises with the supply while the lock voltage does not
  (0.87-0.94 V at every corner): 65 mV below it at ff, where nVt is largest. Fix: vref is an nfet_01v8
  diode (W=3.5 L=4) fed from vdd by ~200k, 0.77 / 0.75 / 0.74 V at ss / tt / ff, high at ss for the
  tails, lower at tt and ff: floor +2.2 / 0.0 / -0.4 mV at tt / ss / ff (match_stand). W=4 (0.76 V at
  ss) let the tails reach triode at code 0, vctrl 0.5-0.6 V: crossover 20 MHz, 43 deg (opamp at ss).
- **Windup: C_rep to dmp.** While vctrl climbs, rep followed only through trim current, so pgate left
  its matched value and came back through the integrator. C_rep now goes to dmp (held at vctrl by the
  follower), so rep rides on vctrl's ramps; 0.9 pF rather than 0.5 pF puts more of rep's capacitance
  there (lag at tt with Cc 0.6 pF: 0.30 us with 0.5 pF, 0.06 us with 0.9 pF; match_stand).
- **The slow tail is Rz Cc.** After a ramp the loop's error decays with the Miller zero's time
  constant (0.36 us), whatever the gains. Fix: Cc 1.0 pF, Rz 200k (0.2 us); the higher Rz keeps the
  zero below the crossover. Cc 0.6 pF with Rz 150k: 46 deg at ff, code 1 (opamp); the second stage at
  21 uA (W=8 / W=32) gives 62.0 deg at ff against 58.0 at 10.7 uA.
- **Tried and dropped:** a resistor from rep to dmp (turns the plant into a low-pass, type-1 loop;
  lag 0.14-0.16 us, 60-66 deg) breaks the matching below vref, where rep sits at vref and dmp at vctrl
  (cp bench: 9.9 % at 0.5 V, icp 59 uA, tt); a series resistor with C_rep made the plant flat above its
  zero (crossover 50 MHz, negative margin); an RC filter on the op-amp's vctrl input (ripple
  rectification) made the tail longer; C_rep 0.2 pF or part of it to ground: more windup (lag 0.40-0.44
  us at tt).
- Figures (schematic, tt / ss / ff; `signoff sim build/scratch/match.toml cp opamp follower match_stand
  --samples 0 --corner C`): match lag 0.084 / 0.06 / 0.00 us on the stand-in (1.34 / - / no match
  before); mismatch 0.24 / 0.32 / 0.48 %, worst of 30 samples 1.53 % (tt, `--samples 30`); icp 40.2 /
  39.8 / 40.2 uA; iup at 0 V 40.4 / 40.0 / 40.5 uA, at 0.25 V 40.3 / 39.9 / 40.4 uA; leakage 0.46 /
  1.45 / 1.20 nA; op-amp margin 70.8 / 78.1 / 62.0 deg at >= 2.1 / 2.5 / 1.6 MHz; follower 88.5 / 89.0
  / 88.1 deg; pump supply idle at code 4 with the 10 uA bias sink 0.23 / 0.21 / 0.26 mW (stand-in at
  3.5-4 us). 110 MOSFETs. The lock runs are still to be repeated with this pump.

## Whole circuit: the lock after the per-bit pump

- **The loop locks at every corner** with the per-bit pump, its degenerated op-amp fed
  max(vctrl, vref) and the rebuilt PFD (`python3 -m heipl.lockbench --corner C --n 6`, this
  session, pump of 8e317f4): lock 1.81 / 1.91 / 1.35 µs at tt / ss / ff, acquisition 0.69 / 0.81 /
  1.05 µs, static phase offset +23 / +11 / +56 ps, 147k / 144k / 148k time points. N = 5 at
  60 MHz, tt: 1.81 µs (150k points). The first landing's phase wander is gone: the dump node stays
  within 1-7 mV of vctrl once frequency is acquired (saved nodes of the same runs), against
  −21 to +35 mV before.
- **The matching loop settles late although the lock does not wait for it** (same runs, reference-
  cycle means of rep − vctrl): while vctrl climbs during acquisition the replica node follows only
  through trim current into C_rep, so the op-amp pulls pgate 0.2–0.35 V off its matched value
  (tt: 0.79–0.89 V against 1.023 V); afterwards only its integrating path (the Miller zero near
  0.45 MHz) brings it back, and rep − vctrl decays from +66 mV (tt, 1.24 µs) or +105 mV (ff,
  1.16 µs) with a 0.35 µs time constant. Under it lies a floor of +6.7 mV at tt and +12.5 mV at ff:
  the parallel vref input (0.44 VDD) still shares its tail when vctrl is only 65–75 mV above it,
  most at 125 °C. match_lag_us 1.74 / 1.32 µs at tt / ss; at ff the 10 mV match never holds. The
  cascoded sources make the phase almost blind to it (dmp − vctrl 1–7 mV), which is why the loop
  locks; the row `match_settling` stays open until the loop is mended.
- **Referred to dmp, C_rep kicked rep while the follower lost dmp** (lock runs after the matching-
  loop changes, `python3 -m heipl.lockbench --corner C --n 6` on the circuits of ff055e9): lock 1.69 / 1.89 /
  1.43 µs, but match_lag_us 0.38 / 0.62 / 0.36 µs at tt / ss / ff. During acquisition the long up
  pulses leave the down sources' 40 µA on dmp and the follower (21 µA tail, which bounds what its
  mirror can source) let dmp fall 0.5–0.75 V below vctrl; its recovery at 1.2–1.4 µs pushed rep
  up through the 0.9 pF (+118 mV at ss). Fix: follower tail 63 µA (W = 96, mirror W = 12):
  dmp recovers with vctrl and the ss lag fell to 0.08 µs (follower margin ≥ 85°, opamp margin
  58.8° at ff, cp mismatch 0.25–0.48 %: `signoff sim signoff/heipl.toml follower cp opamp
  --samples 0`).
- **Open: match_lag_us 0.38 / 0.08 / 0.86 µs at tt / ss / ff** (lock runs with the 63 µA
  follower: lock 1.79 / 2.13 / 1.53 µs, N = 5 at tt 1.81 µs). The match itself holds from 1.51 /
  1.45 / 1.43 µs, before the lock at every corner, but pgate is still pulled 0.2–0.38 V off its
  matched value while dmp is low early in acquisition (ff: 1.01 V against 1.39 V) and returns
  through the integrating path (rep − vctrl 61 mV at 0.92 µs, 9 mV at 1.48 µs at ff). The lag also
  moves with acquisition_us, which the first frequency overshoot sometimes satisfies early (0.57 µs
  at ff in this run). Attempts recorded above: vref, C_rep and zero (stand-in runs and lock runs);
  the follower tail; and the tried-and-dropped variants of the matching-loop section. Next: limit
  pgate's excursion below its matched value (anti-windup) now that the cascoded sources need only
  6–44 mV of pgate over the window.

## Layout of the pump (layout/cp.py)

The script reads the three schematic files, flattens them, and draws every device from its own
rectangles (diffusion, poly with a top bar and one gate contact, licon/li1/mcon/metal-1 columns);
the hand-written part is the floorplan: bands of rows in tap rings, resistors and capacitors beside
and above them, and a fixed wiring scheme (gate stubs up and source/drain stubs down into the
channels, one metal-2 track a net and side in each channel, one metal-3 trunk a net joining its
tracks and capacitor plates). The first complete drawing passed LVS at once (123 devices after
parallel fingers are merged, 14 ports; 124 with the trim-gate feed resistor added later); DRC took the following rounds, each run with signoff on a
scratch configuration (`signoff run ... --only drc,lvs,pex` on the drawings before 5361ee5).

- **mcon spacing and metal-1 area** (ct.2, mcon.2, m1.6/met1.6, on a one-transistor test cell):
  contacts at 0.34 um pitch are too close for mcon (0.19 um spacing), and a bare gate pad is under
  0.083 um². Fix: 0.36 um contact pitch; every pad continues as a stub to its track.
- **Tap ring li1** (li.5): li1 strips that ended on the ring's last licon lacked the 0.08 um end
  enclosure. Fix: li1 over the whole 0.41 um tap strip.
- **Latch-up distance in the up-source row** (LU.3, Magic: p-diffusion 15 um or more from an
  n-tap): the W = 94 and W = 104 fingers had taps only at the row's edges. Fix: a tap strip between
  every two islands of a row whose devices are taller than 25 um.
- **Gate contact near p-diffusion** (licon.9 + psdm.5a, 0.235 um): the poly contact sat 0.22 um
  above the diffusion. Fix: 0.40 um gate bar with the contact 0.27 um above the diffusion.
- **Contact widths and ring corners** (licon.1, licon.2): contacts placed from off-grid centres
  came out 0.165 um wide after snapping each edge, and the ring's corners had two contacts on top
  of each other. Fix: the centre is snapped first and the cut drawn at its exact size; no ring
  contact within 0.5 um of a corner or an inner strip.
- **Resistor implant spacing** (rpm.2, 0.84 um): resistors 0.7 um apart. Fix: 1.0 um in the
  resistor row.
- **Metal 3 by a MIM plate** (capm.11, capm.2b_a: 1.34 / 1.2 um from the bottom plate): a trunk
  from a capacitor above the stack ran down to the lowest tab of its net, past a capacitor below it,
  and a trunk ran 0.8 um past its own tab towards the plate. Fix: each tab's trunk spans only its
  own tab and the net's tracks, lands 0.25 um inside the tab's outer edge, and other nets' trunks
  keep 1.3 um from every capacitor.
- **Two capacitor tabs on one x** (the script's own stop: a fixed trunk blocked): the bottom
  capacitors' tabs fell under the top ones. Fix: the bottom capacitors stand beside the resistors.
- **Long trunks on the PFD lines**: with the three padding capacitors below the stack, their trunks
  added 20-45 fF to upb, dn and dnb (extracted wiring, the first extraction before 5361ee5: upb 45 fF
  against 20 fF on up). Fix, in three steps: the padding capacitors beside the switch band (upb 30,
  dn 28, dnb 27, up 21 fF of wiring); then between the n and p switch rows, the switches of both
  rows meeting there (13.2-19.6 fF, of it coupling between neighbouring tracks: dn-en 4.6 fF,
  dn-dnb 3.5 fF, up-upb 4.0 fF); then an empty track on each side of each line (11.5-15.6 fF;
  next section).

### What extraction moved (the drawn pump against its schematic)

Each row that the pump bears was first run on the extracted netlist with `signoff sim
signoff/heipl.toml BENCH --corner C` (on the drawings before 5361ee5); three of them moved, each traced to its
mechanism before a change.

- **PFD/pump gain and offset: the heavier lines cut the reset-only pulse.** First drawing
  (padding capacitors below the stack, PFD lines routed past them): gain 60.9 / 59.1 / 58.6 µA
  and offset −37 / −110 / −24 ps at tt / ss / ff (rows 36–44 µA, ±30 ps), and no lock at ss
  within the 4 µs record (21 good cycles, none at the end). Saved nodes of copies 0 ps and
  +300 ps (pu2, pn2, vcpu, vcnu, dmp and the four lines, a scratch copy of the bench): the
  wiring added 20–45 fF to each line (extracted: upb 45 fF, dn 36 fF), and during the ~200 ps
  reset-only pulse dn peaked at 0.88 V instead of 1.8 V (tt), so the short pulse delivered only
  part of its charge and the charge-against-offset slope rose. Attempt 1, layout: the padding
  capacitors stand between the n and p switch rows, the switches of both rows meet there, each
  line has an empty track on each side: wiring 11.5–15.6 fF a line; gain 48.6 / 55.1 / 43.3 µA,
  offset −4 / −54 / −1 ps (still out at tt and ss). Line loads then, AC at 10 MHz, code 4, tt:
  31.6 / 31.4 / 25.5 / 25.7 fF on up / upb / dn / dnb against 20.8 / 18.5 / 16.4 / 16.8 fF on
  the schematic. Attempt 2, AC-equal padding (dn and dnb padding 2.95 and 2.75 um, every line
  32 fF) with PFD drivers 1.6 times wider: dn then lagged up by ~25 ps at ss (three-copy
  scratch bench: gain 47.0 µA, offset −31 ps); the switch gates' loads are not equal in
  switching, so the schematic's padding (equal crossings) was kept. Attempt 3, the kept fix:
  PFD output drivers 1.6 times wider (o 1.6/8, ob 3.5/4.5) and their pre-drivers 1.3 times,
  padding as before: three-copy bench 43.7 / 44.8 / 41.0 µA, +7 / −14 / −10 ps; the seven-copy
  bench 44.0 / 45.1 / 42.9 µA and −4 / −10 / +9 ps (on the layout before the op-amp's resistors
  moved); the lock at ss came back (2.01 µs) and the static phase offset fell to +11 / −17 /
  +16 ps (lock runs, same layout). The pfd bench now loads each line with 32 fF (45 fF in its
  heavier copy); the PFD's reset pulse grew to 205 / 296 / 174 ps (row pfd_reset, open).
- **Op-amp margin at ss, code 0, vctrl 0.5 V: 32 deg drawn against 83 deg on the schematic.**
  At code 0 with vctrl below vref the eight units' trim current reaches rep through dmp and
  C_rep wherever the follower lets dmp go (from about 1 MHz at ss), so the matching loop crosses
  at 12–17 MHz there, where the drawn op-amp's node capacitance decides the phase. Netlist
  experiments on the extracted pump (ngspice on edited copies, code 0 only): removing the wiring
  capacitance of every op-amp node restored 85 deg, of o1 alone 37 deg, of s1 and s2 alone
  43 deg, of o1, s1 and s2 together 85 deg. Attempt 1, layout: the op-amp's resistors, its
  pmos and its nmos in one band (o1 53 → 29 fF, s1/s2 coupling 7.8 → 2.8 fF): 10 deg, worse
  (the crossover moved to 17.7 MHz). Attempt 2, Rz 150k: 93 deg at this point but 50.2 deg at
  ff (the zero moves up to the ordinary 1.3 MHz crossover). Attempt 3, the kept fix: the units'
  trim gates (pgu) fed from pgate through 150k (their ~0.8 pF make a 1.3 MHz low-pass), so that
  above it only the replica's trim answers the op-amp: 76.1 / 69.4 / 60.7 deg at ss / tt / ff
  over the window and codes (full opamp bench on the edited extracted netlist), Rz back at 200k.
- **Where the drawn pump stands** (CI run of 5361ee5, README): DRC and LVS clean, 57,465 µm²,
  4,624 fF of wiring; cp_mismatch 0.22 / 0.35 / 0.37 % and 1.17 % over the 30 samples; op-amp
  68.6 / 75.6 / 60.0°, follower 86.5 / 87.3 / 85.8°; lock 1.83 / 2.09 / 1.53 µs; PFD/pump gain
  44.30 / 45.46 / 43.98 µA (open at tt and ss), offset −0.5 / −9.1 / +1.3 ps; static phase
  offset +15 / −14 / +19 ps, met at every corner for the first time; PFD reset 205 / 296 / 174 ps
  (open at tt and ss); match_lag_us 0.90 / 0.52 / 0.86 µs (open).

## Real-number model (model/) and the reference spur

The model (model/pll_model.sv, run by model/pll_tb.sv, built by `make model`) steps the loop in
1 ps steps but keeps every edge's exact time inside a step, so that the pump's charge in a step is
its current times the time each PFD state lasts: no figure is quantised to the step. The divider in
it is rtl/divider.sv itself. Its parameters come from block runs in the bench that uses them
(heipl/modelparams.py): Kvco and V_lock from the loop bench's Kvco decks, the V2I pole and
R1–C1‖C2 from its AC deck (the filter with the pump's and V2I's inputs on vctrl), the up and down
currents at V_lock, the reset pulse and the net charge per cycle of the PFD driving the pump at zero
phase error, and the idle leakage of vctrl.

First figures, before CI (parameters simulated by heipl.modelparams on the header and netlists of the
CI run of 7db5ca6 (extracted pump), the model run by heipl.model.lock, compared with that run's
transistor lock times): lock 1.830 / 2.150 / 1.450 µs at tt / ss / ff against 1.83 / 2.09 / 1.53 µs
(0.0 / 2.9 / 5.2 %). The spur bench (`signoff sim signoff/heipl.toml spur --corner C`, extracted
pump, before the net-charge measure below was changed): −99.0 / −93.0 / −94.6 dBc, with leakage at
125 °C of 0.11–0.12 nA and a net charge per cycle of −0.39 / +0.73 / −0.74 fC.

Failures met on the way, each with its cause and fix:
- **A false fb edge at enable.** The first ring had clk high for the first half of each cycle, so
  clk rose in the step where en did, with no ring edge behind it; the divider's fb rose at once and
  the PFD saw an fb edge at t = 0. Fix: clk is low for the first half and rises where the phase
  passes k + 1/2.
- **Records 0.1 % long.** `longint'(x / DT + 0.5)` rounds twice (SystemVerilog's real-to-integer
  conversion rounds already), so every 1000-step interval took 1001. Fix: `longint'(x / DT)`.
- **No lock at ss on a locked loop.** The model settles with fb 18.7 ps before ref at ss (its net
  charge per cycle is positive there); the last fb edge of a 4 µs record then fell just before
  4 µs and its reference edge just after, and the detector paired it with the edge 20 ns earlier.
  Fix: the model runs half a reference period past the record and the detector takes fb and
  clk_out edges up to the record's end only (heipl.model.lock).
- **The filter's three elements from three frequencies missed Z(s) by 4–6 %** (C2 at 1 GHz sees
  res_high_po's own capacitance). Fix: a least-squares fit of log Z from 1 kHz to 50 MHz, held to
  5 % (it misses by 3.2 % at 50 MHz at tt).
- **ngspice's `meas integ` reads short on the pump's currents.** On the pfdq deck at tt it gave
  −1.165 fC over cycles 3–5 where ngspice's own integ() function, `meas avg` times the window and a
  trapezoid over the written vector all gave −1.639 fC; on the pfd_cp deck (CI run of 7db5ca6's
  folder, rerun with both) the difference is −0.66 fC at 0 ps and ±1.0 fC at ±300 ps (2.5 %). A
  plain pulse into a resistor gives the same from all three, so it is the spiky current, not the
  window. Fix: the net charge is `meas avg` times the window in the model's pfdq deck and in
  benches/pfd_cp.sp. On that rerun the PFD/pump gain at tt reads 44.86 µA (44.30 by meas integ)
  and the offset +4.3 ps (−0.5).

In the CI run of 17faa5b (README): model lock 1.83 / 2.15 / 1.45 µs against 1.83 / 2.09 / 1.53 µs on
transistors (model_error_pct 0.00 / 2.87 / 5.23 %); spur −95.9 / −93.4 / −91.7 dBc with a net
charge per cycle (meas avg) of −0.55 / +0.71 / −1.00 fC and leakage at 125 °C of 0.114 / 0.111 /
0.124 nA; PFD/pump gain 44.86 / 45.32 / 43.95 µA and offset +4.3 / −11.1 / +13.0 ps by meas avg.
Where the model parts from the transistors: it has no matching loop (the pump's currents are their
settled values at the lock voltage from the first cycle) and its ring is linear from the lock point
down to 0 Hz, where the transistor ring keeps about 100 MHz below the V2I's turn-on; at ff its
acquisition reads 1.13 µs against 0.67 µs on transistors: the transistors' first cycle within 0.5 %
is a pass on the way up to a 314 MHz overshoot (their cycles read again from the run's lock.raw),
and they re-enter the window at 1.13 µs, where the model does; the lock times agree within 5.3 %.

The reference spur on the model. At lock the loop sits at the phase where the up pulse's extension
cancels the reset pulse's net charge and the leakage, so what reaches the 50 MHz offset is a
doublet of charges a few hundred ps apart, far below the review's bound (which took the net charge
as an impulse, DR-9), plus the leakage's pulse (0.11 nA at 125 °C: about −100 dBc; 5 nA gave
−81.4 dBc in a scratch run with the tt parameters). Left out: inside the reset pulse the model's
pump delivers its net charge as a constant current, while the transistor pump's current has a
shape; the shape's share of one cycle's 50 MHz component at tt (pfdq current saved, |∫ i e^(−jωt)|
0.554 fC against a net 0.546 fC) is about 0.09 fC, which by the review's scaling is near −80 dBc.
That is an estimate from the pfdq deck at zero phase error, not a run of the locked loop's current;
the spur on the transistors is not characterised (review B-2, open).

## Divider through the stock flow (flow/divider/, heipl/dividerflow.py)

`divider_flow` runs ORFS on sky130hd at 330 MHz and at 500 MHz (the ring's ceiling), repairing at
three Liberty corners (slow ss_100C_1v60, cold ss_n40C_1v60, fast ff_n40C_1v95: at 1.60 V the cold
slow Liberty is the slower one, about 0.8 ns more on this block, so the flow must see both), then
times each routed layout with its parasitics one Liberty at a time with the SDC's 5 % derate.
Figures of each attempt (runs of `python3 -m heipl.dividerflow`, NUM_CORES=2, before 17faa5b):

- **The binary down-counter missed setup by 2.5 ns.** The first RTL (cnt, thr, a clamp, a
  compare and a subtract) put about ten gates between cnt[2] and fb; at ss_n40C_1v60 a flop's
  clock-to-output is 0.8 ns and an or4 1.15 ns. Worst setup −2.48 ns at 330 MHz, −3.58 ns at
  500 MHz; hold +0.14 ns, routing clean, 0.468 mW at 300 MHz (over the plan's 0.3 mW). The flow's
  repair gave up at both clocks, whatever ABC's delay target.
- **Attempt 2, a one-hot token with a pattern register** (a scratch prototype equal to the first
  RTL cycle for cycle in Icarus): +0.21 ns at 330 MHz, −0.72 ns at 500 MHz. Its select flop was a
  set-type flop driving 16 loads (1.51 ns) in front of a mux (0.77 ns).
- **Attempt 3, the token with the terminal count stored inverted in reset flops**: −0.015 ns at
  500 MHz. Yosys had merged the two copies of the terminal flop (a keep on the variable saves only
  the wire) and folded it into the pin decode's 4-input gates: tc_n drove 9 loads (0.93 ns) into
  an or2b (0.66 ns).
- **Kept: the same with keep on the two terminal flops' always_ff blocks and on the decode's
  wires**, so that tc_n is one gate from every register but tok[3] (two). Worst setup +1.128 ns
  at 330 MHz and +0.172 ns at 500 MHz (ss_n40C_1v60, tc_n_tok → nor2 → a21o → tok[3]), hold
  +0.064 ns, routing clean, 0.298 mW at 300 MHz. It matches the first RTL cycle for cycle in
  Icarus (200,706 compared outputs, n random every clock, random resets) and passes divider_tb
  and divider_reset unchanged. Its limit, stated in its header: the token is not self-starting;
  only reset (en low) puts it in a legal state, where the binary counter recovered by itself from
  any state.
- Traps met in the flow, each fixed in flow/divider/ or heipl/dividerflow.py: ORFS guessed ABC's
  delay target from the SDC's text and read the Tcl variable's name (ABC_CLOCK_PERIOD_IN_PS set);
  `openroad -exit` returns 0 after a Tcl error (timing.tcl catches and exits 1, and the script
  insists on every figure); the clock tree's dummy load has no parasitics (the annotation check
  skips drivers without loads); a plain input delay on rst_n made the flow add 1.7 ns of hold
  buffers to the reset net (a half-period bound with no removal check: the reset is released
  while the ring is stopped).

## CI time with the leaves drawn (review B-7)

Pinned to two cores, `.ci/run` on 65db6bb took 6183 s (the review's run), and every leaf drawn
makes each lock run heavier. Where a lock run's time goes, measured on the first 0.5 µs of the tt
lock deck (one ngspice run on one core each, four side by side, deck from `make lock` on the
working tree after 65db6bb, `/usr/bin/time ngspice -b lock.sp`):

| variant | time points | CPU | ms a point |
|---|---|---|---|
| extracted pump, 50 ps largest step (as before) | 13,803 | 160 s | 11.6 |
| extracted pump, 100 ps | 9,794 | 116 s | 11.8 |
| the same with `.options bypass=1` | 10,182 | 98 s | 9.6 |
| the pump's schematic, 100 ps | 9,869 | 54 s | 5.4 |
| extracted pump without its 1,170 net-to-net capacitors, 100 ps | 9,856 | 101 s | 10.2 |

- **The step limit, not the edges, set most points early in the run:** 100 ps in place of 50 ps
  took 29 % fewer points over the first 0.5 µs (9 % over a whole 4 µs run at tt, review B-7), with
  vctrl at 0.5 µs within 0.4 mV and every clk_out edge within 30 ps. Kept: 100 ps.
- **Bypass is not a lever:** it moved vctrl at 0.5 µs from 0.482 to 0.662 V and the fb edges by
  14 ns. Not kept.
- **Extraction doubles the pump's cost a point.** The extracted pump has 181 MOSFETs against the
  schematic's 110 (each finger of a split or common-centroid device is its own instance), 38
  resistor segments against 8 resistors, and 1,273 capacitors; the net-to-net capacitors account
  for only 13 % of the cost; the rest comes with the extra instances (fingers and resistor
  segments, not separated further). A drawn leaf costs its instances: the leaves are drawn with as
  few fingers as their matching needs.
- **The record:** 2.8 µs in place of 4.0 µs (3.0 µs in bdc3acd's CI run). The worst lock (2.09 µs
  at ss in that run) with its 16 cycles ends at 2.41 µs; a lock after 2.48 µs reads as no lock,
  which fails the row as a late lock would. lock_n5 (1.91 µs at tt) runs 2.5 µs.
- **The short decks:** the `cp` staircase holds each of 20 window points (≤ 49 mV apart, review
  DR-2) for 1.5 µs instead of 24 for 3 µs (the matching loop's zero has a 0.2 µs time constant),
  and the up-only and both-on copies stay, the leakage copy goes (vctrl's leakage for the spur is
  the model's own run): 25 s a run at ss against about 70 s. `pfd_cp` takes five offsets (−300,
  −30, 0, +30, +300 ps) over two cycles: at tt on the drawn pump, gain 44.47 µA and offset
  +2.4 ps against 44.86 µA and +4.3 ps from seven offsets over three cycles (CI run of 17faa5b), in
  4.3 min instead of about 8. Five offsets of ±100 ps at most gave 49.1 µA: the charge against
  offset is steeper near zero than over ±300 ps, so the span was kept.
- **The small configurations** (cp, vco, pfd, bias, lpf) run beside heipl.toml (`make signoff`),
  not after it.
- **What the drawing first came to: no cut.** `.ci/run` on a clean clone of bdc3acd took 3018 s
  and 12,655 CPU-seconds on six cores (`taskset -c 2-7`, a two-core run beside it), on a68cc91
  3183 s and 14,478 CPU-seconds, against about 12,000 CPU-seconds before the leaves were drawn (the
  review's estimate for 65db6bb). The shorter records and decks saved about a fifth of the old
  work, and the drawn VCO core, PFD and bias took it back: a lock run simulates 338 MOSFET
  instances (pump 181, VCO core 89, PFD 52, bias 12, filter 4) where the schematic has 212, and the
  model's Kvco decks ran nine extracted VCO cores. One lock run took 40–41 minutes of wall time in
  the a68cc91 run (6 of them the model's parameters); pinned to two cores, bdc3acd took 126 minutes.

### Where the extracted pump's cost goes, and the cut

Measured on the first 0.3 µs of the tt lock deck, every leaf but the filter extracted (a deck of
`signoff sim` on a copy of heipl.toml at 09cdf58 with a 0.6 µs record, then
`ngspice -b` with `rusage all`, one core each; netlist variants edited by hand in a scratch
folder, for the measurement only):

| variant | time points | analysis | matrix load | matrix factor | equations |
|---|---|---|---|---|---|
| as signed off (Sparse 1.3) | 5,122 | 40–45 s | 26–30 s | 8.5–9.3 s | 1,922 |
| the pump's 1,273 coupling capacitors left out | 5,191 | 36.6 s | 26.8 s | 5.0 s | 1,922 |
| the pump's parallel fingers merged into `m` | 5,120 | 35.7 s | 22.4 s | 7.9 s | 1,582 |
| the 24 shorted dummies left out | 5,127 | 42.6 s | 27.5 s | 8.8 s | 1,802 |
| as signed off, `.options klu` | 5,125 | 33.6–36.5 s | 23–25 s | 5.6–5.8 s | 1,922 |
| the pump's schematic, the other leaves extracted | 5,158 | 25.1 s | 18.0 s | 3.6 s | 1,503 |

- **The coupling capacitors cost in the factoring, not in the load:** they join nets that the
  devices leave apart, and Sparse 1.3's ordering fills the matrix (factor time 9.3 → 5.0 s without
  them). KLU orders it better: 16–20 % less time for the same time points, and the same figures.
  This reverses the tool notes' measurement on the 212-MOSFET schematic (no faster there).
  Kept: `options = "klu"` in heipl.toml, cp.toml, pfd.toml and vco.toml.
- **The same figures with KLU, but for the static phase offset:** lock 1.89 / 2.09 / 1.51 µs at
  tt / ss / ff, acquisition, match_lag and power 1.386 mW as in the CI run of a68cc91 to the printed
  digits, model agreement 4.23 / 1.91 / 7.95 % (`signoff sim` of lock on a copy of heipl.toml with
  KLU, 53efd4d's tree). spo moved from +14.8 / −35.2 / +36.5 to +14.35 / −30.57 / +36.44 ps: the
  fb edges carry the few picoseconds by which d_cosim's edges move where ngspice rejects a step
  (tool notes), and another solver rejects other steps. pfd_cp at
  tt gain 42.608 µA, offset +0.32 ps with and without it, in 161 s against 261 s; cp at tt with its
  30 samples in 363 s against 461 s, the same rows. The full lock runs took 14.3–15.0 minutes each
  (ngspice 11.3–11.7 minutes to 2.5 µs), three side by side with four other runs, against 36
  minutes in the a68cc91 CI run: most of the rest of the difference was that run's load.
- **Merged fingers and fewer dummies are not open to the layout:** Magic extracts each finger as
  its own device, and the pump's units are one finger each by design (per-bit groups of separate
  units, the tool notes' mismatch rule). Not pursued.
- **The model's Kvco decks:** the coarse deck ran nine extracted VCO cores over 71 ns, with en
  rising at 1 ns, read over 30–70 ns. Now each copy starts enabled from the operating point with
  its ring's node held low (as benches/vco.sp does), is read over 10–34 ns, and the coarse deck
  holds five copies (vdd/2 − 0.2 … + 0.2 V: the lock point lies within 0.1 V of vdd/2 at every
  corner). The fine deck keeps its four. The loop bench at tt: PM 56.12° against 56.11°, Kvco
  346.5 against 347.1 MHz/V, V_lock 0.8695 V unchanged; the model's parameters take about 1.5
  minutes a run instead of 5–6.
- **The drawn core's own row** (vco.toml, vco_high_end) reads one copy, benches/vco_high.sp, at
  VDD − 0.5 V: 350.64 MHz at ss, −40 °C, as the seven-copy deck in heipl.toml reads it; nine runs
  in about 30 s.
- **What it came to:** `bash .ci/run` on a clean clone of 53efd4d pinned to two cores (`taskset -c
  0,1`, HOME empty, CI=true) took 3739 s (62 minutes) and 7,188 CPU-seconds, green; the same commit
  on four cores (`taskset -c 4-7`) beside it took 2482 s (41 minutes) and 7,582 CPU-seconds and
  wrote the same values.csv. With the static-phase-offset repair (c18a508, the same
  commands): 3344 s (56 minutes) and 6,447 CPU-seconds on two cores, 2137 s (36 minutes) and 6,816
  CPU-seconds on four, both green, the same values.csv. On two cores the lock runs took 22 minutes
  each at tt and ss (side by side, with the leaves' configurations beside them), 14 at ff and 13 for
  lock_n5; signoff starts lock_n5 after the other rows' benches, so it and the faults are the run's
  tail. About half the CPU time of the a68cc91 run.

## The bias drawn (layout/bias.py, benches/bias.sp)

- **W = 16, L = 8 met its row on one draw but not over mismatch.** bias_match read 1.21 / 1.38 /
  1.05 % at tt / ss / ff (schematic, `signoff sim signoff/bias.toml bias --schematic --corner C`),
  but 5 of 30 mismatch samples at tt went over 2 % (worst 2.57 %, sigma 0.39 %; `--samples 30`).
  Cause: the diode sat at 0.73 V, far below the 1.2 V top of the drain range, so channel-length
  modulation alone gave +1.2 %, and at that low overdrive the threshold mismatch moved the current
  strongly. Fix: W = 12, L = 12 (about the same gate area): the diode moves to 0.81 V, mid-range;
  0.73 / 0.86 / 0.68 % on the schematic, 0.740 / 0.880 / 0.694 % extracted (`signoff run
  signoff/bias.toml`), worst of 30 samples 1.79 % at ss (schematic) and 1.43 % at tt (extracted).
  W = 8 and 6 at L = 16 lost saturation at 0.5 V of drain at ff (1.60 and 3.20 %); W = 10, L = 12
  did about as well; W = 16, L = 12 and W = 12, L = 10 were worse. Each output at 1.0 V of drain
  gives 0.35 % less current than before (10.07 to 10.04 µA at tt), which the pump's code current
  follows.
- **Metal-1 minimum area at the tap rings' corner pins** (m1.6 in KLayout, met1.6 in Magic): the
  ring's corner pads alone are 0.067 µm², under 0.083; the pump's script always extends them with a
  stub, a leaf that leaves them unwired fails. Fix: metal 1 up each ring strip from the corner pad.
- The drawing: each device as two W = 6, L = 12 fingers, in three rows of two, common-centroid
  (XMCP XMV2I / XMD XMD / XMV2I XMCP), a short dummy at each row's end; 32.1 × 26.3 µm
  (843 µm²), 42 fF of wiring. en and vdd are ports the bias does not use (it runs while en is low,
  so that the pump's and the V2I's bias lines are settled when en rises); they are labelled stubs.

## The filter's discharge (benches/lpf.sp)

Before the redesign below, with vctrl and C1's node at VDD − 0.5 V when en fell, both were below
10 mV after 0.883 / 0.880 / 0.923 µs at tt / ss / ff on the schematic (each node its own W = 1,
L = 2 switch). With C1 between vctrl and nb (next section) C1's charge leaves through vctrl's
switch too: 1.65 / 1.60 / 1.79 µs with W = 1 (`signoff sim signoff/lpf.toml lpf`, schematic), so
vctrl's switch is W = 2, L = 2 (0.91 / 0.87 / 1.03 µs); nb's switch is W = 1, L = 0.5, since
nb's leakage is harmless. The bench runs at code 1, R1's largest level. Drawn and extracted:
0.951 / 0.909 / 1.080 µs (`signoff run signoff/lpf.toml`).

## Loop filter following the code (circuits/lpf.spice, layout/lpf.py)

Reviews B-3, BR-1 and BR-2: with R1 fixed at 7.5 kΩ the margin was 38.6–49.9° at every code but 4;
a switch across a segment of R1 on vctrl's side would be off at ss.

- **Topology.** C1 runs from vctrl to the C1–R1 node nb and R1 from nb to vss. nb carries no DC
  (C1 blocks it), so R1's taps sit within the pump pulses' few hundred mV of vss, and nfet
  switches with their gates at vdd short R1's grounded end with the whole supply of gate drive.
  C1's bottom plates, with their substrate capacitance, are on nb. Both of C1's plates have a
  discharge switch.
- **Where the margin went.** A fit of the loop bench's Z(s) (R1–C1‖C2 with C2 including the
  pump's and the V2I's inputs) at each corner (7.80 / 8.51 / 7.11 kΩ, 29.9 / 33.5 / 26.4 pF,
  1.28 / 1.40 / 1.14 pF at tt / ss / ff, the CI run of c18a508's circuits) and that corner's Kvco,
  Icp, V2I transfer and the half-period delay reproduces the bench's code-4 margins within 0.7°.
  With it, R1 ∝ 1/√Icp at N = 6 leaves code 0 at 49.4° at ff, and even code 0's best R1 gives
  only 49.8°: C2 (1.28 pF on the node) caps the phase boost at C1/C2 ≈ 23, and code 0's
  crossover (3.4 MHz) costs 12° of delay. With C2 at 0.5 pF (0.78 pF on the node) code 0's best
  worst-corner margin is 52.9° (fit), 53.6° on the bench.
- **The steps.** Four levels, each set at its group's best worst-corner margin over the cases that
  use it (every code at N = 6; N = 4, 5, 7, 8 at codes 3, 3, 4, 4, 3): 19.3 kΩ for code 1,
  10.8 kΩ for codes 2 and 3, 8.3 kΩ for codes 4 and 5, 6.1 kΩ for codes 6, 7 and 0 (7.5 kΩ being
  the old design's value at each corner's resistor scale). The groups cost no margin at the worst
  case, code 0: as five levels ({6, 7} apart from 0) the worst stays 52.9° (fit). R1 is four
  res_high_po_0p35 bars (963 Ω of heads and 995 Ω/µm at tt, op runs) with three nested W = 10
  switches (80 Ω at tt, 110 at ff) and a 28-device static decoder.
- **Result on the loop bench** (`signoff sim signoff/heipl.toml loop`, filter schematic, every
  other leaf extracted): code 4 59.8 / 62.7 / 58.0° (was 56.1 / 58.8 / 53.8), the lowest over the
  modes (`pm_modes_deg`) 54.3 / 58.7 / 53.6°, at code 0 at every corner; crossover at code 4
  3.04 / 2.48 / 2.63 MHz.
- **Lock** (`signoff sim signoff/heipl.toml lock`, filter schematic): 1.99 / 2.27 / 1.65 µs,
  against 1.87 / 2.09 / 1.49 µs before; the static phase offset +18.1 / −13.4 / +23.0 ps.
  Frequency acquisition comes earlier at tt and ff (0.69 / 1.35 / 0.61 µs against 1.27 / 1.45 /
  1.13), and with it the matching loop's lag behind it grows (0.88 / −0.28 / 0.86 µs; open list).
  With the filter drawn: 2.07 / 2.35 / 1.73 µs. **Why the lock is slower while the loop is
  faster:** after acquisition the phase error falls from about 6 ns (0.97 µs at tt) by a factor
  0.76 each 59 ns, a time constant of 0.21 µs, the zero's R1·C1 (8.4 kΩ × 30 pF at tt); from 6 ns
  to the 100 ps window takes ln 60 ≈ 4.1 of them, then 16 cycles. Code 4's level is 11 % above
  the old R1, and the tail with it (saved fb edges of both tt runs; the same decay with the
  schematic filter, 0.06 µs earlier).
- **Drawn** (layout/lpf.py): C1's sixteen units in a 4 × 4 array of identical tiles, the bottom
  plates one met3 sheet (nb) and the top plates joined by met4 crosses (vctrl), C2 and the
  devices in a band below, R1's bars in their own tap ring beside the switches: 126.7 × 150.9 µm.
  Extracted: 43 fF from vctrl to vss, 224 fF from nb to vss, and 1.32 pF from vctrl to nb, which
  Magic counts as met4 over met3 where capm lies between them (the pump's MIMs carry the same
  term): the extracted C1 is 4.4 % above the schematic's.
- **What drawing it cost** (`bash .ci/run` on a clean clone of 11c30fe): code 4 57.9 / 61.1 /
  56.9° and the lowest over the modes 52.3 / 56.8 / 52.2° (code 0), against 59.8 / 62.7 / 58.0 and
  54.3 / 58.7 / 53.6 on the schematic. The mechanism is nb's 224 fF to the substrate: it shunts R1
  above 1/(2π R1 C) ≈ 84 MHz at code 4, and at the 3 MHz crossover it already takes about 2° off
  Z's phase (−18.3 → −20.3° at tt, code 4, by hand from the extracted values), nearly all of
  which the margin loses. The model's three-element fit reads it as a larger C2 (1.02 against
  0.75 pF at tt). Lock 2.07 / 2.35 / 1.73 µs; the reference spur on the model −94.9 / −88.7 /
  −89.6 dBc.
- **The fault** C2 five times too large (2.5 pF) takes code 4 to 44.99–47.93° over the corners (the drawn
  filter redrawn from the patched schematic, `build = "make gds"`) and fails loop_phase_margin.

## Modes and relock on the extracted macro (make modes, make relock)

Runs: `make modes` and `make relock` on 11c30fe, three runs at a time each (docs/modes.md, which
also gives every code and ratio's margin from the loop bench of the CI run of 11c30fe).

- **Code 1 does not lock within 3 µs, as planned:** acquisition at 3.97 µs and no lock in the 5 µs
  record. Its 10 µA take 2.65–3.26 µs over the corners to charge the filter's 28.5–35.7 pF to
  V_lock (datasheet, "Loop gain and phase margin").
- **The low codes lock late.** At N = 6, tt: code 2 3.25 µs, code 3 2.77 µs, code 4 2.07 µs,
  codes 5, 6, 7, 0 1.97 / 1.49 / 1.41 / 1.33 µs. At the recommended code 3, N = 4, 5 and 8 lock
  in 3.33 / 3.23 / 3.13 µs at ss (2.39–2.79 µs at tt and ff). Two causes add up, read from the
  saved fb edges of the ss runs: the slewing at 30 µA, and the phase tail after acquisition,
  which starts at 6–13 ns (the acquisition ends after cycle slips) and decays with 0.2–0.4 µs
  time constants, the zero's R1·C1 at the {2, 3} level (10.7 kΩ at tt), to the 100 ps window:
  1.4–1.9 µs after acquisition. The recommended codes come from the plan's margin argument (review
  BR-2); with R1 set for margin every code keeps at least 50° at N = 4, 5 and 7 at the three signoff
  corners, and code 4 keeps 57.1 / 57.9 / 54.1° at N = 4, 5, 8 (docs/modes.md), so the 3 µs lock
  at those ratios is one code up. The plan's recommended codes are left as they stand (a point for
  its next review).
- **The static phase offset grows as the code falls:** 17.3 ps at code 4, 28.7 at code 3 and
  47.4 ps at code 2 (tt); at ss, N = 4 and code 3, 50 ps. The pump's fixed net charge per cycle
  at zero phase is divided by a smaller current.
- **Every pair's margin:** two pairs outside the row's set dip to the 50° line at ff, N = 8 with
  code 6 (49.9°) and code 0 (50.0°); the row holds every code at N = 6 and each ratio at its
  recommended code, at 52.2° and above.
- **Relock.** en low for 1 µs discharges the filter, so its relock is a start from zero: 2.22 /
  2.56 µs at tt / ss against the first lock's 2.07 / 2.35. With the reference stopped for 1 µs the
  PFD holds dn high from the first fb edge and drives vctrl down; relock 2.00 / 2.28 µs from the
  reference's return. N 6 → 5 → 6 (300 → 250 → 300 MHz): 1.30 and 1.28 µs. Code 4 → 0 → 4 moves
  only R1's level and the current: 0.40 and 0.32 µs.

## The PFD drawn (layout/pfd.py)

- **Drawing doubled the reset loop's steps: 595 ps at ss.** The first drawing used the pump's
  channel scheme (rows in full rings, one track a net across the cell, trunks at minimum pitch;
  35.4 × 30.0 µm, 165 fF of wiring). It put 10.8 / 14.2 / 11.8–12.9 fF on x / y / ru, rd, about
  half of it coupling, against 9–15 fF of device capacitance. Saved nodes of one copy at ss: the
  AND step r → x went from 79 to 189 ps, the y rise from 95 to 187 ps. Fix, in three steps: tracks
  packed (551 ps); pfet over nfet columns with gate jumpers and tap strips only on the outer sides
  (518 ps); gaps at the rule values (507 ps; 37.8 × 15.0 µm, 568 µm², 112 fF). Narrower fingers
  (1.2 and 1.6 µm) gave no less wiring on the loop nodes and failed DRC; not kept. What remains is
  about 8–10 fF of wiring on x, y and r. The two halves are mirror images (up / dn wiring 5.07 /
  5.07 fF, upb / dnb 4.58 / 4.67, ru / rd 9.58 / 9.39 fF).
- **The reset pulse on the drawn PFD** with 42 fF a line (the drawn pump's 32 fF and the 10 fF
  top-level wire estimate): 348.6 / 507.3 / 291.9 ps at tt / ss / ff against 204.7 / 290.8 /
  175.3 ps on the schematic (`signoff sim signoff/pfd.toml pfd [--schematic] --corner C`); skew
  under 0.1 ps, swing 100.6–102.4 %, power 62 / 50 / 87 µW.
- **The step gain falls to 36–41 ps a 50 ps step on the drawn PFD (52 on the schematic):** at a
  zero step both AND inputs rise slowly together, so the series pair conducts later than when one
  input is already high, and part of any lead is absorbed.
- **Attempt A: the outputs taken from g = NAND(x, r)** (50 MOSFETs; schematic with estimated
  wiring). With the AND at L = 0.22, g never fell (the window between r rising and x falling is too
  short); at L = 0.5 the pulse is flat over the corners (291 / 252 / 298 ps) but x's slow ramp
  softens g and up peaks at 73 % at ss; two inverters sharpening x bring back the pfets' spread
  (318 / 465 / 258 ps). Not kept.
- **Attempt B: low-Vt loop pfets** (xi_p and xm3 pfet_01v8_lvt, L = 0.35, an r-gated keeper on y;
  42 MOSFETs, on the schematic with 8 fF on x, y, r, yt and rb, which reproduces the drawn figures
  within 4 %): reset 175 / 191 / 179 ps with 97.5 % swing at ss, but 162–178 µW, x armed too slowly
  after enable, complements 30–59 ps apart, and `pfd_cp` at ss gave 62.8 µA. Not kept.
- **The two rows pull apart.** The pump's switch nodes fill the first ~200 ps of a pulse, so the
  charge is not linear in the pulse width there; at ss the PFD/pump gain follows the pulse: about
  190 ps → 62.8 µA, 291 ps → 49.2 µA, 507 ps → 42.5 µA. With this pump, pfd_reset (120–200 ps)
  and pfd_cp_gain (36–44 µA) cannot both hold. The drawn PFD's long pulse brings pfd_cp_gain into
  its row (42.61 / 42.49 / 42.56 µA, offset +0.3 / −28.0 / +28.2 ps; `signoff sim` of pfd_cp on a
  copy of heipl.toml with the PFD's layout) and leaves pfd_reset open.

## The VCO core drawn (layout/vco.py; circuits/vco.spice the leaf, ring.spice the ring)

The leaf `vco` holds the V2I, the ring (now its own subcircuit) and the buffer; the nets between them
(vbp, vbn, ring) are the leaf's own, so benches probe v(X.vbn) in both the schematic and the flat
extracted netlist. Figures below from `signoff run signoff/vco.toml` and `signoff sim` of single
benches on the working tree of bdc3acd.

- **Ring wiring (hazard 2): the first drawing ran at half speed.** With the pump's channel scheme
  the ring nodes carried n1 31.2, n2 30.5, ring 34.6 fF of wiring against a 9.2 fF MIM: f(VDD −
  0.5 V) 229 MHz at tt extracted, against 428 on the schematic. Cause: each node had tracks in three
  channels plus a trunk, with its loads, stop-state devices and the buffer at the rows' far ends
  (node ring: 90 µm of metal 2, 37 µm of metal 3, 62 µm of metal-1 stubs). Fix: the stages as
  aligned columns with their gates facing a shared strip, one metal-3 riser a node carrying its MIM
  through a metal-4 neck: 12 / 12 / 16 fF (loads inside the stages), 9.6 / 9.6 / 12.4 (gate-side
  edges aligned), 8.8 / 8.7 / 11.6 (one strip line), 7.9 / 7.7 / 10.9 fF. About 6 fF of each is the
  devices' own (removing n1's gate line took 4.1 fF, 2 of it gate-poly heads; its drain lines
  3.0 fF).
- **The MIM loads shrank to the kit's minimum** (1 × 1 µm, 2.65 fF, from 2 × 2 µm, 9.2 fF): the
  wiring is more than the 6.6 fF a MIM can give back, so "shrink by the wiring" stops there. The
  schematic alone now runs about 18 % fast (vco_ceiling 557 MHz at tt, −40 °C on the schematic): the
  schematic is no longer what is signed off; the drawn core is.
- **Finger splits cost speed.** With the MIMs at minimum the core still gave 336 MHz at ss, −40 °C
  and 406.5 at tt (428 on the schematic). Cause, from nf runs on the schematic at tt: the switch
  pfet as two 3 µm fingers −2.5 %, the switch nfet as two 1 µm fingers −1.3 %, the tails as four
  4.3 µm fingers −3.2 %; mirrors split alike on both sides moved under 0.3 %. Fix: one finger for
  each switch, tails in 8.6 µm fingers (−0.3 %). Fewer, wider mirror fingers also cut the extracted
  core from 134 to 89 MOSFETs a copy (nine extracted vco runs: 530 → 297 s).
- **Resistor heads.** Every res_high_po instance adds a head and 0.247 µm of body: drawn in segments,
  the degeneration resistor XRD came out 15 % high (Kvco 316 against 350 MHz/V at tt) and vref 8 mV
  high, and shorter segments fail LVS, which compares lengths. Fix: the schematic's resistors are
  chains of the drawn segments (xrd1–2 at 2.765 µm, xrt1–6 at 9.19, xrb1–6 at 7.525), equal to the
  first cut's values at 27 °C.
- **The vco bench read unsettled copies.** With en rising at 1 ns, the 0.5 V copy's pin node stayed
  at 1.80 V until about 20 ns and settled near 80 ns; the read at 40 ns was 2.9 % low (115.3 against
  118.76 MHz, tt, 27 °C). Fix: en high from the operating point, each ring started by an initial
  condition on its ring node; in 400 ns records every copy at tt and at the four extreme
  process-temperature pairs is within 0.1 % from its third rising edge (worst: ff, 125 °C, 0 V, its
  second period 0.08 % low). The bench reads from the third edge, one period for the 0 and 0.5 V
  copies and six for the others, and stops at 44 ns: about 2,200 time points against 8,000.
- **DRC on the way:** trunk ends 0.08 µm apart (met3.2; the trunks run 0.2 µm past their tracks:
  0.7 µm kept between ends) and a 0.16 µm² via pad on the MIM's wrap (met3.6: now 0.4 × 0.62 µm).
- **Extracted core** (`signoff run signoff/vco.toml`): f(VDD − 0.5 V) 350.6 MHz at ss, −40 °C
  (budget ≥ 345), every f(0.5 V) ≤ 150.4 MHz (≤ 240), every f(VDD) ≤ 473.4 MHz (ff, −40 °C; ≤ 500),
  Kvco 294–397 MHz/V; 48.4 × 121.8 µm (5,897 µm², over the plan's 50 × 50 µm), 524 fF of wiring.
  The duty cycle at 0.5 V is 38 % at ff, 125 °C (no row holds it).

## Lock runs with every leaf but the filter drawn

Figures from `bash .ci/run` on clean clones of bdc3acd and a68cc91 (six cores each, `taskset -c 2-7`).

- **A lock at ss read as none: the record ended on a reference edge.** With a 3.0 µs record, the
  last reference edge (vdd/2 crossing) falls at 3.000 µs, on the record's end, and at ss the
  locked fb edges come 10–60 ps early: the last fb edge at 2.99999 µs was paired with the
  reference edge before it (20 ns of error), so no good cycle stood at the end. The cycles before
  it were good from 2.09 µs on (phase errors −4 to −60 ps). Fix: the transistor run goes on half a
  reference period past the judged record and fb and clk_out edges are judged up to its end, as the
  model's run already did (heipl.lockbench.edges; its test builds such a record). With it (a68cc91,
  2.8 µs judged): lock 1.89 / 2.09 / 1.51 µs at tt / ss / ff.
- **The static phase offset left its stretch row at ss and ff:** +14.8 / −35.2 / +36.5 ps
  (a68cc91). The PFD driving the pump nets +1.07 fC a cycle at zero phase at ss and
  −1.31 fC at ff (pfd_cp's q0_fc: balance −28.0 / +28.2 ps, gain 42.5 µA), against +0.71 / −1.00 fC
  with the pump alone drawn and no wire estimate. Two moves add up: with the 10 fF a line of
  top-level wiring (and the five-offset bench) the PFD's schematic balanced at −29.6 ps at ss, and
  the drawn PFD's longer overlap (507 / 292 ps) took ff from +10.5 to +28.2 ps. The sign flips
  between ss and ff, so no fixed delay between the up and dn paths can balance both. The overlap's
  length turned out not to be the lever either (next section).

## Static phase offset: the pump's up switches (circuits/cp.spice, circuits/pfd.spice)

Runs on the tree of 53efd4d: `signoff sim` of pfd_cp on a copy of heipl.toml whose pfd and cp cells
are copies of the extracted netlists (the baseline to every printed digit: −28.00 / +28.23 ps at ss
/ ff), and probe decks of one PFD and pump at zero offset made from that run's header and cells,
with the pump's switch terminals on vctrl and dmp split off through 0 V sources (each side's
charge read apart; the probe's q0 within 0.09 fC of the bench's). Edits of the netlist copies were
experiments only, in a scratch folder.

- **The PFD's timing is matched:** at the pump, up and upb cross (each line equal to its
  complement) 485.9 ps apart at ss, dn and dnb 485.7 ps; at ff 282.2 and 280.4 ps. The vdd/2
  skews between the lines have the same sign at both corners (up falls 19.5 / 10.5 ps before dn
  at ss / ff), so they cannot flip the sign.
- **The pump turns equal windows into unequal charge.** Charge into vctrl a cycle over the source
  current gives an effective window: up 462.4 / dn 434.7 ps at ss (+27.7 ps, +1.1 fC), up 226.7 /
  dn 258.1 ps at ff (−31.4 ps, −1.27 fC). Around each crossing neither path conducts for a while:
  pn2 dips from 0.67 to 0.445 V at ss (0.956 to 0.814 V at ff), pu2 rises by about 0.1 V.
- **The up transmission gates' nfets make the flip.** The down side is nfet-only; on the up side
  each transmission gate's nfet_01v8_lvt (0.42 µm a unit, L = 0.15) reaches only 0.81 V above
  vctrl at ss with 0.8 V of body bias, but 0.99 V above it at ff with lower thresholds. Without
  them the up side comes out 32–40 ps longer than the down side at both corners (+1.26 / +1.59 fC
  at ss / ff); with them it loses about 4 ps at ss and about 72 ps at ff. Longer nfets: L = 0.3 /
  0.5 / 1.0 gave +0.85 / +0.75 / +0.73 fC at ss and −0.59 / −0.35 / −0.41 fC at ff (probe).
- **Leakage does not enter:** under 0.003 fC a cycle at either corner.
- **Attempt 1, the line loads as gates of the other type instead of the MIMs** (eight
  pfet_01v8_lvt 0.8/0.35 gates on each of dn and dnb, the MIMs out): the up and dn edges within
  1.2 ps of each other at both corners, but pfd_cp's offset −26.8 / +22.4 ps at ss / ff. Not kept.
- **Attempt 2, attempt 1 with the up nfets at L = 0.5:** −19.5 / +0.6 / −9.4 ps at ss / ff / tt,
  gain 42.0–42.9 µA. Not kept alone.
- **Attempt 3, attempt 2 with the PFD's xob_n (the complement's set edge) at 0.7 of its width:**
  ob falls later and crosses its line higher, and the dn side's dead zone shrinks: −9.3 / +3.0 /
  −2.9 ps, gain 42.75 / 43.11 / 43.29 µA; a lock run without the model on the same copies gave a
  static phase offset of −13.2 / +17.4 / +10.6 ps at ss / ff / tt; the reset pulse 497 / 286 ps at
  ss / ff (507 / 292 before), the pump's mismatch 0.32 / 0.35 % (0.35 / 0.39). A stronger up/dn
  set-edge driver in place of the narrower xob_n reached −11.3 / +1.2 ps but lengthened the line
  pulses by 17–30 ps.
- **Drawn (c18a508):** the up nfets at L = 0.5 and xob_n 2.5 µm (3.5 before; 2.45 left li.5
  errors in the drawn PFD's contacts), the MIM padding kept (attempt 1 moved little and would have
  put 16 more gates on the lines). The pump grows from 152.6 to 158.2 µm (the longer gates in the
  switch row). On the drawn leaves (`signoff sim signoff/heipl.toml pfd_cp --corner C`): offset
  −8.69 / −0.57 / +7.80 ps at ss / tt / ff against −28.0 / +0.3 / +28.2 ps, gain 43.63 / 43.85 /
  43.45 µA (36–44: tt is 0.15 µA from the bound; the longer nfet gates add load to up and upb);
  pfd_reset 496.7 ps at ss (`signoff run signoff/pfd.toml`), still open.
- **The lock with it** (`bash .ci/run` on a clean clone of c18a508): static phase offset +13.3 /
  −9.3 / +20.6 ps at tt / ss / ff (the stretch row met; +14.35 / −30.57 / +36.44 before), lock 1.87 /
  2.09 / 1.49 µs, reference spur −96.5 / −90.6 / −91.0 dBc (the model's net charge a cycle −0.33 /
  +0.62 / −0.77 fC), cp_mismatch 0.228 / 0.321 / 0.360 %, worst of the 30 samples 1.031 %, margins of
  the op-amp and follower unchanged to 0.1°. match_lag 0.359 / −0.081 / 0.420 µs (0.844 / −0.041 /
  0.400 before): tt's acquisition moved from 0.79 to 1.27 µs, the match time stayed at 1.63 µs.
  Model agreement at ff 12.1 % (7.9 % before; the model locks at 1.67 µs against the transistors'
  1.49 µs).


## Implant over the tap rings (layout/devices.py)

- **Every tap under its implant** (n/psdm.9: diffusion and tap lie under nsdm or psdm; the kit's
  KLayout deck has no such rule). merged() closes the gaps between implant boxes by growing them
  0.2 µm and shrinking them back as the complement grown. Cause of the failure this avoids: gdstk
  gives a tap ring as one polygon whose hole is joined to its outline by a zero-width cut, and a
  negative offset opens the cut into a 0.4 µm slot through the ring's implant, with bare tap under
  it. tests/test_layout.py checks every leaf's GDS, with the planted
  tests/faults/implant_slot.patch.
