# HEIPL design notes

Each design failure met while building the macro: what failed, its cause, and the fix. Newest last.
Figures name the run that made them.

## PFD

- **Reset pulse spread too wide.** A reset loop of short-channel gates (a separate AND gate) gave
  146 / 225 / 111 ps at tt / ss / ff, a 2x spread that cannot fit the 120–200 ps window. Fix: the
  AND is a series NMOS pair with L = 0.35 inside each flip-flop (mobility-limited rather than
  velocity-saturated), which cut the spread to 1.36x: 150 / 180 / 132 ps (benches/pfd.sp, plain
  ngspice at each corner, helper run).
- **up lost by itself at ff, 1.98 V, 125 °C.** The falling clock edge coupled the floating armed
  node down about 0.15 V, and the wide, low-threshold pull-up PMOS then leaked the output node
  up; up collapsed on the next ref edge with fb stopped. Fix: a weak PMOS keeper (0.42/2) gated
  by the output holds the armed node high (about 20 ps more reset).
- **The PFD never armed.** The first keeper was a full feedback pair whose NMOS half (0.42/1) was
  stronger than the three-PMOS arming stack. Fix: keep only the PMOS keeper.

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
  device and a two-unit replica: worst sample 1.12 % (30-sample run at tt, helper run).
- **The loop locked in frequency with a 700 ps static phase error** (first whole-circuit run at
  tt: `make lock`; error still 683 ps at 4 µs). The idle up sources were steered into a 0.7 V
  diode and the idle down sources took from vdd (their drains at vdd − Vtn), so each switching
  event shared the drains' charge with vctrl: about 28 fC a reference cycle, which the loop
  cancelled with 700 ps of extra up current. Fix: idle current is steered through a
  transmission gate like the output one into the replica node, which the op-amp holds at
  vctrl. The idle units' trim devices then join the op-amp's loop, whose gain grew fivefold at
  code 0 (crossover 9.4 MHz, margin 42°, `opamp` bench at tt); C_rep went from 3 to 12 pF
  (margin 67° worst at tt). A held up-only state now drains the replica node, so the `cp`
  bench reads the code current from a short up pulse out of the idle state.
