# HEIPL review table

For each finding of the design review of the plan (HEIPL design review, DR-1 to DR-11) and each
case of the second review of the plan, the test or run that shows it and where it stands.
"Run" means a bench of signoff/heipl.toml in the CI run that the README's table comes from,
unless another command is named.

## Design review of the plan

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| DR-1 | replica loop turns the up current off at vctrl = 0 | `cp` prints iup_0v_ua and iup_0v25_ua at every corner; `lock` starts from vctrl = 0 | run and passing: the fixed up source is 93 % of the unit and the trim clamp keeps it on; iup_0v_ua 37.6 / 37.7 / 37.9 µA at tt / ss / ff (≥ 32 µA); `lock` starts from vctrl = 0 and acquires frequency at every corner (its lock row is unmet for another reason, see DR-8) |
| DR-2 | no single op-amp input pair covers the window at ss | `cp` sweeps 0.5…VDD−0.5 V in 50 mV steps at every corner; `opamp` in 0.1 V steps | run and passing: complementary lvt input pair; cp_mismatch 0.04 / 0.10 / 0.29 % over the window at tt / ss / ff, opamp over the window at 0.1 V steps (below) |
| DR-3 | the V2I's threshold eats the window at ss | `vco` rows at −40, 27 and 125 °C at every corner; the V2I pole from benches/v2i_ac.sp | run and passing for the rows: vco_low_end and vco_high_end met at every corner and temperature; the turn-on ≤ 0.5 V at ss, −40 °C is not met (f(0.5 V) = f(0) there; the curve starts near 0.6 V, design notes); v2i_pole_mhz 210 / 345 / 149 MHz at tt / ss / ff (≥ 50 MHz; `signoff sim signoff/heipl.toml v2i_ac --corner C`: a bench with no row, which `signoff run` does not run) |
| DR-4 | bridge levels, enable on a reference edge, edges paired by index | bridges in the divider's netlist at vdd/2, out_high = vdd, 10 ps; `en` at 30 ns mid-period in `lock`; pytest `slips` case of the lock detector; `lock` at ff | run and passing: circuits/divider.spice sets the bridges; `en` at 30 ns mid-period in heipl/lockbench.py; pytest `slips` passes; `lock` at ff acquires frequency (no lock yet, see DR-8) |
| DR-5 | the divider is timed only to 330 MHz while the ring runs faster | `vco` prints f_vdd_mhz, held to 500 MHz by the project's row `vco_ceiling`; `divider_flow` at 500 MHz | vco part run and passing (vco_ceiling ≤ 500 MHz at every corner and temperature); the divider flow at 500 MHz comes in step 3 (open list) |
| DR-6 | op-amp PM bench without its load or DC point, at one code | `opamp`: Tian probe in the opa_out–pgate joint, loop closed at DC, 0.1 V steps, codes 1, 4, 0, the worst | run and passing: opamp_phase_margin 61.6 / 73.7 / 65.2° at tt / ss / ff (worst over codes 1, 4, 0 and the window) |
| DR-7 | op-amp crossover ≥ 10 × fc conflicts with PM and power | `opamp` prints ugf_mhz (≥ 1 MHz target) | run: ugf_mhz printed (the lowest crossover is at code 1, vctrl 0.5 V: below 1 MHz at tt, a target, not a row) |
| DR-8 | lock-time sub-budgets did not add up | `lock` prints acquisition_us beside lock_time_us | run and failing: acquisition_us 1.49 / 1.75 / 1.49 µs at tt / ss / ff (within the 1.7 µs budget but at ss), but the phase does not settle, so lock_time_us is not printed at any corner (open list) |
| DR-9 | the −66 dBc spur budget was unreachable | reset pulse on benches/pfd.sp (120–200 ps); `spur` on the model | reset pulse run (`signoff sim signoff/heipl.toml pfd --corner C`; no row, so not in `signoff run`): 257 / 339 / 219 ps at tt / ss / ff with the pump's 250 fF switch load, above the 120–200 ps budget (design notes); `spur` comes with the model in step 3 (open list) |
| DR-10 | the planned model fault would not fail the loop-PM row | fault: C2 five times too large, fails `loop_phase_margin` | run and passing: the fixed up source is 93 % of the unit and the trim clamp keeps it on; iup_0v_ua 37.6 / 37.7 / 37.9 µA at tt / ss / ff (≥ 32 µA); `lock` starts from vctrl = 0 and acquires frequency at every corner (its lock row is unmet for another reason, see DR-8)0 |
| DR-11 | the divider's power is not in the transistor power | `lock` power_mw is the transistor blocks' supply; `divider_flow` prints the divider's | run and passing: the fixed up source is 93 % of the unit and the trim clamp keeps it on; iup_0v_ua 37.6 / 37.7 / 37.9 µA at tt / ss / ff (≥ 32 µA); `lock` starts from vctrl = 0 and acquires frequency at every corner (its lock row is unmet for another reason, see DR-8)1 |

## Second review of the plan

Cases found by reading the plan (nothing simulated by the reviewer); each was checked against the
design as built, and each that held for the plan is entered here in short.

| case | what held for the plan | test or run that shows it | where it stands |
|---|---|---|---|
| 1 | The lock detector took the output frequency as N·f_fb, so a divider dividing by the wrong N (a reversed n[3:0] turns N = 8 into 4) would read as a 300 MHz lock | the lock detector computes each cycle's output frequency from clk_out's own threshold crossings and keeps fb edges for phase error and the divider period; pytest case `wrong_clk` (fb locked in period and phase from 37.5 MHz at N = 8, clk_out at 150 MHz) must report no lock | fixed; the case passes (`make test`) |
| 2 | With no reset pin, rst_n follows en while the ring (the divider's clock) is stopped, so a synchronous reset would never act and the count and sampled N would start at random | rtl/divider.sv resets every register asynchronously on rst_n, to the terminal state, so the first clock edge samples the pin's N (its header states the rule; circuits/heipl.spice drives rst_n from en); benches/divider_cosim.sp holds the clock still through reset and checks the first period; the Icarus reset test with the clock held still until after rst_n rises is the `divider_reset` bench | the RTL is fixed; the Icarus test comes with the divider's benches (work order, step 3) and is on the open list |
| 3 | Acquisition runs the divider above 330 MHz, and nothing held the ring's ceiling or the divider's timing there | the project's own row `vco_ceiling` holds f_vdd_mhz ≤ 500 MHz at every corner and temperature (signoff/heipl.toml); `divider_flow` will report setup_slack_ns as the worse of the 330 MHz and 500 MHz results | the ceiling row is built and run; the flow comes in step 3 and is on the open list with that rule |

