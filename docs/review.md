# HEIPL review table

For each finding of the design review of the plan (HEIPL design review, DR-1 to DR-11), each
case of the second review of the plan, each finding of the review of the first landing (R-1 to
R-10), of the review of the revised plan (RR-1 to RR-4), of the review of the landing that built
the specification (B-1 to B-10), of the review of the plan beyond the specification (BR-1 to
BR-6), of the review of the documents (D-1) and of the layout check (L-1), the test or run that
shows it and where it stands.
"Run" means a bench of signoff/heipl.toml in the CI run that the README's table comes from,
unless another command is named.

## Design review of the plan

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| DR-1 | replica loop turns the up current off at vctrl = 0 | `cp` prints iup_0v_ua and iup_0v25_ua at every corner; `lock` starts from vctrl = 0 | run and passing on the drawn pump (extracted): the fixed up source is 0.904 of the unit and the trim only adds; iup_0v_ua 40.3 / 39.9 / 40.5 µA and iup_0v25_ua 40.3 / 39.8 / 40.4 µA at tt / ss / ff (≥ 32 µA; unchanged with the other leaves drawn, README's run); `lock` starts from vctrl = 0 and locks at every corner |
| DR-2 | no single op-amp input pair covers the window at ss | `cp` sweeps 0.5…VDD−0.5 V in 1/20 of the window (≤ 49 mV) at every corner; `opamp` in 0.1 V steps | run and passing for the rows, by another route than the plan's: the op-amp's nfet_01v8_lvt pair works from about 0.71 V at ss, and a parallel input on vref (an nfet diode, 0.77 / 0.75 / 0.74 V at ss / tt / ff) holds the replica at max(vctrl, vref); below vref the cascoded sources keep the match (cp_mismatch 0.22–0.37 % over the window at every corner, extracted). The plan's input range 0.3 V…VDD−0.4 V on the op-amp's own inputs is not met |
| DR-3 | the V2I's threshold eats the window at ss | `vco` rows at −40, 27 and 125 °C at every corner; the V2I transfer in the `loop` bench's Z(s) run | run and passing for the rows (vco_low_end, vco_high_end, vco_ceiling at every corner and temperature); the plan's turn-on ≤ 0.5 V at ss, −40 °C is not met (f(0.5 V) = f(0) there, design notes) and Kvco at lock is 274 MHz/V at ss against the 300–430 budget (`loop` bench); the V2I transfer costs 0.5–1.5° of loop margin |
| DR-4 | bridge levels, enable on a reference edge, edges paired by index | bridges in the divider's netlist at vdd/2, out_high = vdd, 10 ps; `en` at 30 ns mid-period in `lock`; pytest `slips` case of the lock detector; `lock` at ff | run and passing: circuits/divider.spice sets the bridges; `en` at 30 ns mid-period in heipl/lockbench.py; pytest `slips` passes; `lock` locks at ff (README's table) |
| DR-5 | the divider is timed only to 330 MHz while the ring runs faster | `vco` prints f_vdd_mhz, held to 500 MHz by the project's row `vco_ceiling`; `divider_flow` at 500 MHz | run and passing: vco_ceiling ≤ 500 MHz at every corner and temperature; `divider_flow` times the routed divider at 330 and 500 MHz over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate: setup_slack_fmax_ns +0.172 ns (500 MHz, ss_n40C_1v60), setup_slack_330_ns +1.128 ns, and setup_slack_ns, the worse of the two, holds the row divider_setup; the first RTL (a binary counter) missed by 3.58 ns and was rebuilt as a one-hot token (design notes, "Divider through the stock flow") |
| DR-6 | op-amp PM bench without its load or DC point, at one code | `opamp`: Tian probe in the opa_out–pgate joint, loop closed at DC, 0.1 V steps, codes 1, 4, 0, the worst; on the extracted pump | run and passing: opamp_phase_margin 68.6 / 75.6 / 60.0° at tt / ss / ff (worst over codes 1, 4, 0 and the window, extracted pump); drawn, the op-amp first kept only 32° at ss, code 0, vctrl 0.5 V, mended by feeding the units' trim gates through 150 kΩ (design notes, "What extraction moved") |
| DR-7 | op-amp crossover ≥ 10 × fc conflicts with PM and power | `opamp` prints ugf_mhz (≥ 1 MHz target) | run: the lowest crossover over codes 1, 4, 0 and the window is 1.88 / 2.24 / 1.46 MHz at tt / ss / ff (extracted pump) |
| DR-8 | lock-time sub-budgets did not add up | `lock` prints acquisition_us beside lock_time_us | run and passing: lock 1.89 / 2.09 / 1.51 µs at tt / ss / ff with the pump, VCO core, PFD and bias extracted (README's run; 1.83 / 2.09 / 1.53 µs with the pump alone drawn); acquisition_us reads the first cycle within 0.5 %, which the acquisition overshoot sometimes gives early, so it moves between runs (0.67 to 1.37 µs in the CI runs of 17faa5b and 5361ee5) |
| DR-9 | the −66 dBc spur budget was unreachable | reset pulse on benches/pfd.sp (120–200 ps, the project's row `pfd_reset`); `spur` on the model | reset pulse run on the drawn PFD (pfd.toml, 42 fF a line: the drawn pump's 32 fF and the 10 fF wire estimate): 341 / 497 / 286 ps at tt / ss / ff (CI run of c18a508), unmet (open list; the PFD/pump gain rows pull the other way, design notes, "The PFD drawn"); `spur` run and passing: −94.9 / −88.7 / −89.6 dBc at tt / ss / ff on the model, with every leaf extracted (CI run of 11c30fe; −96.5 / −90.6 / −91.0 dBc with the filter's schematic before its redesign, c18a508): the net charge per cycle at zero phase error (q_ovl_fc) is now −0.33 / +0.62 / −0.77 fC (−0.42 / +1.31 / −1.75 fC in the CI run of bdc3acd, before the static-phase-offset repair) and the leakage 0.11–0.12 nA. The review's bound treated the net charge as an impulse; at lock the loop cancels it with the phase, so what is left at 50 MHz is a doublet (design notes, "Real-number model") |
| DR-10 | the planned model fault would not fail the loop-PM row | fault tests/faults/c2_five_times.patch: C2 five times too large must fail `loop_phase_margin` | run: the fault is an entry of signoff/heipl.toml and is caught in the CI run (loop margin 38.1–40.3° over the corners with it, a `signoff run --only faults` before 17faa5b, against 54–59° without it) |
| DR-11 | the divider's power is not in the transistor power | `lock` power_mw is the transistor blocks' supply; `divider_flow` prints the divider's | run: `lock` power_mw 1.284 mW at tt (the analog blocks and the bench's bias only, pump extracted); `divider_flow` power_mw 0.298 mW at 300 MHz (typical Liberty, activity at N = 6 stated in flow/divider/timing.tcl); the datasheet gives both, each with its run |

## Second review of the plan

Cases found by reading the plan (nothing simulated by the reviewer); each was checked against the
design as built, and each that held for the plan is entered here in short.

| case | what held for the plan | test or run that shows it | where it stands |
|---|---|---|---|
| 1 | The lock detector took the output frequency as N·f_fb, so a divider dividing by the wrong N (a reversed n[3:0] turns N = 8 into 4) would read as a 300 MHz lock | the lock detector computes each cycle's output frequency from clk_out's own threshold crossings and keeps fb edges for phase error and the divider period; pytest case `wrong_clk` (fb locked in period and phase from 37.5 MHz at N = 8, clk_out at 150 MHz) must report no lock | fixed; the case passes (`make test`) |
| 2 | With no reset pin, rst_n follows en while the ring (the divider's clock) is stopped, so a synchronous reset would never act and the count and sampled N would start at random | rtl/divider.sv resets every register asynchronously on rst_n, to the terminal state, so the first clock edge samples the pin's N (its header states the rule; circuits/heipl.spice drives rst_n from en); benches/divider_cosim.sp holds the clock still through reset and checks the first period; the Icarus reset test with the clock held still until after rst_n rises is the `divider_reset` bench | run and passing: `divider_reset` (rtl/divider_reset_tb.sv in Icarus) holds clk still until 80 ns after rst_n rises and counts 0 unknown fb samples of 5,964 (80 while the clock is held); the rebuilt RTL keeps the asynchronous reset to the terminal state |
| 3 | Acquisition runs the divider above 330 MHz, and nothing held the ring's ceiling or the divider's timing there | the project's own row `vco_ceiling` holds f_vdd_mhz ≤ 500 MHz at every corner and temperature (signoff/heipl.toml); `divider_flow` will report setup_slack_ns as the worse of the 330 MHz and 500 MHz results | run and passing: vco_ceiling ≤ 500 MHz; `divider_flow` prints setup_slack_ns as the worse of the 330 MHz and 500 MHz results, +0.172 ns (the 500 MHz layout at ss_n40C_1v60) |


## Review of the first landing

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| R-1 | the matching loop recovers far too slowly after acquisition | `lock` prints match_us and match_lag_us; the project's row `match_settling` (match_lag_us ≤ 0.3 µs) | run: the op-amp is fed max(vctrl, vref), C_rep is 0.9 pF referred to the dump node, Rz·Cc is 0.2 µs and the follower holds dmp through acquisition; match_lag_us 0.902 / −0.362 / 0.359 µs at tt / ss / ff with every leaf extracted (README's run; the redesigned filter's earlier acquisition lengthened it at tt; 0.359 / −0.081 / 0.420 µs before it, 0.90 / 0.52 / 0.86 µs with the pump alone drawn): unmet at tt and ff (open list, three attempts in the design notes) |
| R-2 | the phase follows the dump node's offset | `pfd_cp` (PFD driving the pump at fixed offsets) with the project's rows `pfd_cp_gain` and `pfd_cp_offset` | run on the drawn pump and PFD with the 10 fF wire estimate on each line, five offsets (−300 … +300 ps): gain 43.85 / 43.63 / 43.45 µA at tt / ss / ff (CI run of c18a508; 42.61 / 42.49 / 42.56 µA before the static-phase-offset repair), met (with the pump alone drawn: 44.86 / 45.32 / 43.95 µA, unmet at tt and ss; the drawn PFD's longer reset pulse brought it in, design notes); offset −0.6 / −8.7 / +7.8 ps at tt / ss / ff (CI run of c18a508; +0.3 / −28.0 / +28.2 ps before the up transmission gates' nfets went to L = 0.5 and the PFD's complement nfet to 2.5 µm, design notes, "Static phase offset"), met; the lock's static phase offset is met, +17.3 / +1.3 / +21.3 ps with every leaf extracted (CI run of 11c30fe) |
| R-3 | simulation cost | `.ci/run` prints the core count and each stage's wall time; `lock` prints time_points | run: 243 MOSFETs in the schematic; a lock run simulates 378 MOSFET instances (each drawn finger its own: pump 181, VCO core 89, PFD 52, bias 12, filter 44) with the leaves' wiring; 82k–88k time points over a 2.8 µs lock record; see B-7 for CI's time |
| R-4 | the review table said false things | reading | fixed: rows DR-10 and DR-11 above say what is true |
| R-5 | a circuit comment named people; the README's run time was not the measured one | reading | fixed: lpf.spice's port note rewritten; the README gives the measured lock-run time with its run |
| R-6 | the PFD's reset pulse and power were out of budget | `pfd` with the project's row `pfd_reset` (120–200 ps), run by `signoff run` | run on the drawn PFD (pfd.toml): each line carries 42 fF (the drawn pump's 32 fF and the 10 fF top-level wire estimate); reset 341 / 497 / 286 ps at tt / ss / ff (CI run of c18a508; 349 / 507 / 292 ps before the complement nfet went to 2.5 µm), unmet (open list: the loop nodes' 8–10 fF of wiring doubles its steps; three layout steps and two circuits tried, design notes, "The PFD drawn"); power 61 / 49 / 85 µW at tt / ss / ff (over the 50 µW budget at tt and ff) |
| R-7 | a feedback amplifier without a stability figure | locked row follower_phase_margin, `follower` bench | run and passing on the extracted pump (85.8–87.3° over the corners). The bench takes the loop gain from the closed-loop response vctrl → dmp (T = H/(1 − H), pgate held for AC), not from a Tian probe: the follower's output is its own inverting input by a wire inside cp, whose fixed ports give no joint to break |
| R-8 | no lock row at the typical corner alone | locked row lock_time_typical | run and passing (README's table) |
| R-9 | long file headers | reading | fixed: every circuit file and deck opens with one ruled banner; reasons beside the devices, longer ones in the design notes |
| R-10 | benches that `signoff run` never ran | `pfd` has the row `pfd_reset`; the V2I pole bench is gone (the `loop` bench simulates the V2I transfer in its Z(s) run) | fixed |

## Review of the revised plan

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| RR-1 | a plain Miller op-amp cannot slew 5 V/µs and keep its margin | `opamp` (phase margin) and `lock` (match_us) at every corner | run: split tails joined by 230 kΩ (Gm ≈ 8 µS) with a 5 µA tail each; margin 60.0° or more at every corner on the drawn pump, with the units' trim gates fed through 150 kΩ (design notes); match_lag_us unmet (R-1) |
| RR-2 | holding the op-amp's output while vctrl is low winds the replica up | `lock` prints match_us at every corner | run: the loop stays closed, fed max(vctrl, vref) (vref an nfet diode at 0.74–0.77 V, not 0.5 V: the input pair's tails need it at ss); en low keeps the loop running, so rep starts at vref and pgate at its matched value |
| RR-3 | the loop bench took the filter's impedance alone | `loop` at ff | run: Z(s) from an AC run with lpf, the idle biased extracted cp and v2i (with the ring as its load) on vctrl; loop_phase_margin 57.9 / 61.1 / 56.9° at tt / ss / ff with every leaf extracted (README's run); since the filter follows the code, the AC run is made at every code (BR-1) |
| RR-4 | 200 MOSFETs cannot be reached through the pump alone | `.ci/run` stage times | run: 243 MOSFETs in the schematic (pump 110, PFD 38, filter 35, the rest 60); with every leaf drawn CI's time is set by the extracted instances, not the schematic's count (B-7) |

## Review of the landing that built the specification

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| B-1 | the divider is not self-starting | the logic bench clears and doubles the token while locked | open: with the lock output (architecture, step 7) |
| B-2 | the spur figure omits the pump's current shape | `spur` driven by the pump's current over one locked cycle | open: architecture, step 7 |
| B-3 | the loop margin was below 50° at every code but 4 | `loop` prints the worst margin over the codes and ratios (pm_modes_deg, project row `loop_pm_modes` ≥ 50°) | fixed: R1 follows the code (BR-1, BR-2); in the CI run of 11c30fe loop_pm_modes is 52.3 / 56.8 / 52.2° at tt / ss / ff (code 0 the lowest at every corner) and code 4 57.9 / 61.1 / 56.9°, against 38.6° at code 1, ff and 44.7° at code 0, tt before; these margins and every pair's in docs/modes.md are at the three signoff corners only (at fast process, 1.62 V and −40 °C the highest codes fall below 50°) |
| B-4 | project files spoke of sessions and people rather than runs | reading | fixed in the design notes, the open list, the review table and benches/pfd.sp (runs named by commit and command); docs/datasheet.md regenerated from the CI run of 11c30fe |
| B-5 | `make lock` ran the schematic pump | a run of `make lock` | fixed: `make lock CORNER=C N=K` is `signoff sim -D n=K signoff/heipl.toml lock`, every drawn leaf extracted, its progress shown and its verdict last (in the README's run the same bench gave 1.89 / 2.09 / 1.51 µs) |
| B-6 | the schematics carried no estimated wire loads | netlists | fixed: every leaf (cp, vco, pfd, bias, lpf) drawn and extracted in every bench of heipl.toml; circuits/heipl.spice carries the top-level wires' estimates (`cw_*`), and the pfd, pfd_cp and model-parameter decks carry the 10 fF a line between the PFD and the pump |
| B-7 | CI on two cores left no room | `.ci/run` pinned to two cores, CPU time printed | run and within budget: with every leaf drawn, `bash .ci/run` on a clean clone of 11c30fe pinned to two cores took 2323 s (39 minutes, 4,409 CPU-seconds; `make modes` and `make relock` on the other six cores); on all eight cores, nothing beside it, a clean clone of 7ae2efa (the same circuits and benches) took 918 s (15 minutes, 4,790 CPU-seconds; budget 45), the same values. Before the filter was drawn, `bash .ci/run` on a clean clone of c18a508 pinned to two cores (`taskset -c 0,1`) took 3344 s (56 minutes, 6,447 CPU-seconds; a four-core run beside it for 36 of them), and on four cores (`taskset -c 4-7`) 2137 s (36 minutes, 6,816 CPU-seconds); 528512c (the same circuits) on all eight cores, nothing beside it, 1330 s (22 minutes, 7,159 CPU-seconds), the same values; 53efd4d, before the static-phase-offset repair, 62 and 41 minutes; against 3183 s and 14,478 CPU-seconds on six cores for a68cc91 and 126 minutes pinned to two for bdc3acd: about half the CPU time. The cut: KLU for every simulation of an extracted leaf (Sparse 1.3 factored a matrix filled by the leaves' coupling capacitors; the same figures, but the static phase offset, which moves by d_cosim's few-ps edge noise), the model's Kvco decks with five and four settled copies over 24 ns in place of nine and four over 40 ns, vco.toml's row read from one copy; earlier, shorter lock records, the 20-point `cp` staircase and five `pfd_cp` offsets. The leaves' configurations run beside heipl.toml (design notes, "CI time with the leaves drawn") |
| B-8 | file heads and comment weight | reading | in part: v2i, ring, vco, buf, bias and lpf (redrawn with the filter's redesign) open with a banner and group labels, one reason a device; the benches' Python and the datasheet generator by section are step 7 |
| B-9 | the layout picture could not be read | reading | fixed: docs/cp-, vco-, pfd-, bias- and lpf-layout.png, 1200 px on the drawing's long side, port names in columns beside it (`make layout-plot`) |
| B-10 | `make layout` stopped at the GDS | a run of `make layout` | fixed: it draws every leaf, then `signoff run signoff/NAME.toml --only drc,lvs,pex` on each, printing each check and verdict (on bdc3acd: drc, lvs and pex pass for cp, vco, pfd and bias) |

## Review of the plan beyond the specification

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| BR-1 | switches across R1's segments would be off at the ss lock point | `loop` with Z(s) from an AC run at every code; `lpf` discharge row | fixed: C1 from vctrl to nb, R1 from nb to vss, three nested nfet switches (W = 10, gates at vdd) short R1's grounded end, where nb carries no DC; discharge switches on both of C1's plates (circuits/lpf.spice, drawn by layout/lpf.py). Run: the loop bench's AC run at each code gives each code's own Z(s) (its margins above); lpf_discharge 0.951 / 0.909 / 1.080 µs on the extracted filter (lpf.toml, SIGNOFF PASS, CI run of 11c30fe) |
| BR-2 | the margin budget over codes and ratios failed at ff | `loop` (pm_modes_deg, row loop_pm_modes); `make modes` | fixed: R1's four levels set for each group's best worst-corner margin and C2 lowered from 1 to 0.5 pF (code 0's best margin was 49.8° at ff with 1 pF); loop_pm_modes 52.3 / 56.8 / 52.2° (CI run of 11c30fe); `make modes` runs every ratio at its recommended code at every corner and every code at N = 6, tt, and `make relock` the disturbances, results and failures in docs/modes.md. Code 1 does not lock within 3 µs, as planned; code 3 at N = 4, 5 and 8 locks after 3 µs at ss (docs/modes.md; design notes, "Loop filter following the code") |
| BR-3 | the fractional lock definition fails a locked loop | `frac` on the model; the transistor run in `make modes` | open: fractional-N (architecture, step 8) |
| BR-4 | the CI budgets did not hold | `.ci/run` pinned to two cores | run: the CI run of 11c30fe pinned to two cores took 2323 s (39 minutes, budget 80) with every leaf drawn, the leaves' configurations beside heipl.toml; on all eight cores, nothing beside it, a clean clone of 7ae2efa (the same circuits and benches) took 918 s (15 minutes, 4,790 CPU-seconds; budget 45), the same values |
| BR-5 | the lock output would stay high when fb stops | logic bench: token cleared and reference stopped while locked | open: the lock output (architecture, step 7) |
| BR-6 | the logic's power budget | `divider_flow` power | open: the modulator's clock gate comes with fractional-N (step 8); the divider alone draws 0.298 mW at 300 MHz (CI run of 11c30fe) |

## Review of the documents

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| D-1 | docs overstated power-up enable, spur scope, margins over codes, corners covered | the review's runs (supply ramp, fs, fast at 1.62 V, −40 °C) | fixed: en low at power-up, spur a model figure, margins at three corners, process row |

## Layout check

| id | finding | test or run that shows it | where it stands |
|---|---|---|---|
| L-1 | tap outside nsdm and psdm (n/psdm.9): 32 places in bias, cp, lpf, vco | pytest tests/test_layout.py, every leaf's GDS, planted implant_slot.patch | fixed: no place left in any leaf |
