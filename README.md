# HEIPL — 300 MHz integer-N charge-pump PLL hard macro on SKY130

HEIPL is a clock synthesizer hard macro for an automotive motor-control chip: a third-order
type-II charge-pump PLL that locks a 300 MHz output within 3 µs of enable, from −40 to 125 °C
and 1.62 to 1.98 V. Its divide ratio of 4 to 8 serves references from 37.5 to 75 MHz (main case:
50 MHz, N = 6). The charge pump matches its up and down currents with a two-stage Miller op-amp
driving a replica branch (the technique of the W-band LC synthesizer this macro descends from; the
LC VCO became a current-starved ring). A 3-bit pin sets the pump current from 10 to 80 µA
(code 4 = 40 µA). Every analog block is hand-written SPICE on sky130_fd_pr; the divider is
synthesisable SystemVerilog that enters the transistor run through ngspice's d_cosim and Verilator.

```
 ref ──►┌─────┐ up,upb ┌──────────────┐ vctrl  ┌─────┐ vbp,vbn ┌─────────┐ ring ┌─────┐
        │ pfd ├───────►│ cp (+opamp)  ├──┬────►│ v2i ├────────►│   vco   ├─────►│ buf ├──► clk_out
 fb ───►│     ├───────►│ icp[2:0]     │  │     └─────┘         └─────────┘      └──┬──┘   (200 fF)
   ▲    └─────┘ dn,dnb └──────▲───────┘ ┌┴────┐                                     │
   │                          │ ib_cp   │ lpf │ R1–C1 ‖ C2, discharged while !en    │
   │                     ┌────┴──┐      └─────┘                                     │
   │             ibias ─►│ bias  ├─► ib_v2i                                         │
   │                     └───────┘                                                  │
   └──────────── fb ◄────[ divider ÷N, n[3:0], RTL: d_cosim/Verilator ]◄────────────┘
```

## Results

Made by one run of `bash .ci/run` on a clean clone of commit 17faa5b (2026-12-20, 8 cores,
2571 s in all: `signoff run signoff/cp.toml` 64 s, `signoff/heipl.toml` 2448 s; pytest 48 passed),
from spec/table.md and spec/values.csv of that run; rows in the limits' order, worst value over
corners and temperatures and where. **Every row of the specification is built and met at every
corner**: HEIPL locks on transistors with the charge pump drawn and extracted (every row with the
pump in it simulates the pump's extracted netlist, Magic, C only; the other blocks are schematics),
the real-number model agrees with the transistors' lock time within 5.3 %, the spur on the model is
below −91 dBc, and the divider passes its bench, its reset test and the stock flow at 330 and
500 MHz. signoff/cp.toml (the drawn pump alone: DRC, LVS, extraction, its mismatch row, the
missing-contact fault) ends in **SIGNOFF PASS**; signoff/heipl.toml ends in SIGNOFF OPEN, only for
three rows of the project's own (marked open below, each on signoff/pending with its reason and
three attempts), which is not a sign-off. All four planted faults were caught: the op-amp's inputs
swapped (cp_mismatch 68–74 %), C2 five times too large (loop margin 38.1–40.3°), the terminal
count one clock early (divider_bench 4000 failures), and a missing contact in the drawn pump
(cp:lvs). The datasheet (docs/datasheet.md, `make datasheet`) is built from this run. A second
`bash .ci/run` on a clean clone of ed6098a (the lock, loop and spur benches share one reader of
signoff's environment; docs and the datasheet since) gave every figure of spec/values.csv the same
and took 2509 s.

| row | limit | worst | where | status |
|---|---|---|---|---|
| lock_time (N = 6, 50 MHz) | ≤ 3 µs | 2.09 µs (tt 1.83, ff 1.53) | ss_1v62_m40 | met (pump extracted) |
| lock_time_typical | ≤ 3 µs | 1.83 µs | tt_1v80_27 | met (pump extracted) |
| vco_low_end, f at 0.5 V | ≤ 270 MHz | 145.1 MHz | ff_1v98_125, 125 °C | met (schematic) |
| vco_high_end, f at VDD − 0.5 V | ≥ 330 MHz | 352.1 MHz | ss_1v62_m40, −40 °C | met (schematic) |
| cp_mismatch, code 4, 0.5…VDD − 0.5 V | ≤ 3 % | 0.370 % (tt 0.219, ss 0.354) | ff_1v98_125 | met (extracted) |
| cp_mismatch_random, 30 fixed-seed samples | ≤ 3 % | 1.165 % | tt_1v80_27, sample 4 | met (extracted) |
| opamp_phase_margin, codes 1/4/0, window | ≥ 55° | 60.0° (tt 68.6, ss 75.6) | ff_1v98_125 | met (extracted) |
| follower_phase_margin, codes 1/4/0, window | ≥ 55° | 85.8° | ff_1v98_125 | met (extracted) |
| loop_phase_margin | ≥ 50° | 54.1° (fc 2.5 MHz) | ff_1v98_125 | met (pump extracted) |
| reference_spur, 50 MHz offset, leakage at 125 °C | ≤ −60 dBc | −91.7 dBc (tt −95.9, ss −93.4) | ff_1v98_125 | met (model, pump extracted) |
| power, locked, tt | ≤ 4.5 mW | 1.284 mW | tt_1v80_27 | met (pump extracted) |
| model_agreement, lock time | ≤ 20 % | 5.23 % (tt 0.00, ss 2.87) | ff_1v98_125 | met (model against transistors) |
| divider_bench (Verilator, 4000 periods) | 0 failures | 0 | — | met (RTL) |
| divider_reset (Icarus, clock held through reset) | 0 unknown | 0 of 5,964 samples | — | met (RTL) |
| divider_routing (ORFS sky130hd) | 0 violations | 0 | — | met (flow) |
| divider_setup, worse of 330 and 500 MHz | ≥ 0 ns | +0.172 ns (330 MHz: +1.128) | 500 MHz, ss_n40C_1v60 | met (flow, 5 % derate) |
| divider_hold | ≥ 0 ns | +0.064 ns | ff_n40C_1v95 | met (flow, 5 % derate) |
| static_phase_offset (stretch) | ±30 ps | +19.1 ps (tt +15.1, ss −14.2) | ff_1v98_125 | met (pump extracted) |
| lock_time_n5 (stretch, N = 5, 60 MHz) | ≤ 3 µs | 1.792 µs | tt_1v80_27 | met (pump extracted) |
| vco_ceiling (project's row), f at VDD | ≤ 500 MHz | 487.4 MHz | ff_1v98_125, −40 °C | met (schematic) |
| pfd_reset (project's row), 32 fF lines | 120–200 ps | 295.7 ps (tt 205.4, ff 174.3) | ss_1v62_m40 | unmet at tt and ss (open) |
| pfd_cp_gain (project's row) | 36–44 µA | 45.32 µA (tt 44.86, ff 43.95) | ss_1v62_m40 | unmet at tt and ss (open) |
| pfd_cp_offset (project's row) | ±30 ps | +13.0 ps (tt +4.3, ss −11.1) | ff_1v98_125 | met (pump extracted) |
| match_settling (project's row) | ≤ 0.3 µs | 0.90 µs (ss 0.52, ff 0.86) | tt_1v80_27 | unmet (open) |

Same run: model_lock_time_us 1.83 / 2.15 / 1.45 µs against 1.83 / 2.09 / 1.53 µs on transistors; the divider's
power 0.298 mW at 300 MHz (its flow, typical Liberty) beside the analog 1.284 mW.
acquisition_us 0.73 / 0.91 / 0.67 µs and match_us 1.63 / 1.43 / 1.53 µs at tt / ss / ff (the pump's matching
loop holds before the lock at every corner); 147k / 144k / 148k time points a lock run (150k at N = 5); power_mw is averaged
over the run's last 16 reference cycles, locked, and holds the analog blocks and the bench's
10 µA bias only (d_cosim draws none). The circuit has 212 MOSFETs (the pump with its op-amp and
follower 110, the PFD 38, the rest 64); the pump gained one resistor (the trim-gate feed) when it
was drawn. `make crossed` (docs/crossed-corners.md, rerun on the circuits of 7cc2f2e, schematic
netlists) found only the PFD's reset pulse out, at three of its four crossed corners.

### The drawn pump

![layout of cp](docs/cp-layout.png)

`make layout` runs layout/cp.py, a gdstk script that reads the pump's three schematic files and
draws cell `cp` (with the op-amp and the follower inside it) into build/layout/cp.gds: each device
from its own rectangles, placed by a hand-written floorplan of rows in tap rings, and wired by a
fixed scheme (gate stubs up, source and drain stubs down, one metal-2 track a net in each channel,
one metal-3 trunk a net). The up sources (W = 94, L = 8), their trims and the down sources stand in
common-centroid lines with the replica in the middle and dummies at the ends; the op-amp's and the
follower's pairs and mirrors are split ABBA (the op-amp's input ABCCBA); the MIM capacitors stand
beside the device rows, not over the sources. Same CI run: `cp:drc` (Magic and the kit's KLayout
deck) and `cp:lvs` (netgen) clean; **cp.area_um2 57,465 µm²** (152.6 × 376.6 µm) and **cp.wiring_fF
4,624 fF** of extracted wiring capacitance (the MIM plates' own parasitics included). The pump
alone takes 0.057 mm² of the plan's 0.06 mm² for the whole macro (HEIPL architecture, budgets):
the L = 8 source fingers, the tap strips between them and the wiring channels; no area row
gates it, and compaction is left until the other blocks are drawn.
`make layout-plot` redraws the picture above from the GDS with KLayout in batch. What the
extraction moved and how each row was mended is in docs/design-notes.md, "Layout of the pump".

### The real-number model and the reference spur

model/pll_model.sv is the loop as its equations: the tri-state PFD with its reset pulse, the pump's
up and down currents with the net charge of the reset pulse and the leakage, the filter R1–C1‖C2
stepped exactly, the V2I's pole and the ring as f = f0 + Kvco·(v − v0), and rtl/divider.sv itself.
It steps 1 ps at a time but keeps every edge's exact time, and runs in Verilator (`make model`).
The lock bench first simulates the model's parameters at its own corner (heipl/modelparams.py:
Kvco and f0 around the lock point, the V2I pole and R1, C1, C2 from an AC run of the netlist, the
pump's currents at the lock voltage, the reset pulse and net charge of the PFD driving the pump,
the leakage), then runs the transistors, then the model from the same start through the same lock
detector: model_lock_time_us and model_error_pct. The `spur` bench does the same block runs with
the leakage at 125 °C, starts the model locked, and takes the spectrum of its output over 200
locked reference cycles (heipl/spur.py, tested on clocks with known sidebands): `make spur
CORNER=...`. The mechanism and its limits are in docs/design-notes.md, "Real-number model".

### The divider

rtl/divider.sv divides by N = 4…8 (n < 4 acts as 4, n > 8 as 8), samples n only at its terminal
count, and is cleared asynchronously by en. The first RTL, a binary counter, missed setup by
3.6 ns at ss_n40C_1v60; it is now a one-hot token with one gate between registers (design notes,
"Divider through the stock flow"). Its benches: rtl/divider_tb.sv (Verilator, self-checking, every
period of 4000, N changed at random terminal counts, out-of-range pins), rtl/divider_reset_tb.sv
(Icarus, the clock held still until after rst_n rises, every X or Z sample counted), and
heipl/dividerflow.py with flow/divider/ (the kit's stock ORFS flow at 330 and 500 MHz, then the
timing of each routed layout over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate,
and the power at 300 MHz). The token is not self-starting: only a reset (en low) restores a legal
state after an upset.

## Two commands

On a fresh machine, from the project's root (each builds and installs what it needs: the Python
packages of requirements.txt and the Verilated divider):

    make lock                      # the main job: whole circuit on transistors, lock bench at
                                   # tt_1v80_27, N = 6 (50 MHz), then the model; CORNER=ss_1v62_m40 N=5 etc.
    make test                      # the tests: pytest, then signoff run on every configuration

`make lock CORNER=C N=K` runs the lock bench at any corner of the limits (tt_1v80_27,
ss_1v62_m40, ff_1v98_125) with the reference at 300 MHz / K. It prints the simulated time every
0.25 µs as it goes, then lock_time_us, acquisition_us, match_us (when the pump's matching loop
holds its replica node within 10 mV of vctrl), spo_ps, power_mw and the transient's time points,
and ends with one line that says whether the lock meets the specification's 3 µs. One 4 µs run
took 10.5–11 minutes on one core of this machine with two others running beside it (runs at tt,
ss and ff on the schematic pump, before this issue; about 147,000 time points each), and 24–26
minutes with five others beside it on the extracted pump (the lock runs of this issue's signoff
runs; 144,000–148,000 time points).
After the transistor run, `make lock` simulates the model's parameters at the same corner and runs
the model from the same start (model_lock_time_us, model_error_pct); standalone it takes the
pump's schematic. Other targets: `make spur CORNER=C` (the spur bench in `signoff sim`, on the
extracted pump), `make model` (the model's Verilator build), `make divider-tb`, `make
divider-reset` and `make divider-flow` (the divider's benches and flow), `make datasheet
ORIGIN='...'` (docs/datasheet.md and its plots from the last `signoff run` of heipl.toml, with its
own ngspice runs in build/datasheet/: about 35 minutes two at a time).
`make tables` writes the sizing tables (gm/ID, ID/W, gm/gds, fT against L and VGS of
nfet_01v8, nfet_01v8_lvt and pfet_01v8, and the delay of a current-starved inverter, at the three
corners) into build/tables/; the circuits' size comments cite them. `make crossed` runs each
block's shortest bench at four crossed corners outside CI and writes docs/crossed-corners.md.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`): `make
test` runs `signoff run` on signoff/cp.toml (the drawn pump: DRC, LVS, extraction, its mismatch
row and the missing-contact fault) and on signoff/heipl.toml, which
simulates every bench at the typical, slow-cold and fast-hot corners (and a 30-sample fixed-seed
mismatch run of the pump) and holds each figure to the specification's limits
(signoff/heipl.limits.toml and signoff/cp.limits.toml, equal copies of the locked files). Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the open list, signoff/pending, which CI prints with the reason of each row; it is not
a sign-off.

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block a file: bias, pfd, cp with cp_opamp and cp_buf, lpf, v2i, vco, buf; heipl.spice wires them; divider.spice brings in the RTL |
| rtl/ | divider.sv (divide-by-N, 4…8, asynchronous reset from en), its d_cosim wrapper, its Verilator bench and Icarus reset test, and their make rules |
| model/ | pll_model.sv (the loop's real-number model), pll_tb.sv (runs it with parameters from the command line), model.mk |
| flow/ | divider/ (ORFS configuration, SDC, final timing script) and divider.mk |
| benches/ | plain ngspice decks: vco, cp, opamp, follower, pfd, pfd_cp; divider_cosim (the divider alone) |
| heipl/ | Python: sizing tables, the lock bench, the loop phase-margin bench, the model's parameters and runner, the spur bench and measurement, the divider's flow bench, the datasheet generator, the crossed-corner runs, the lock detector, a raw-file reader |
| layout/ | cp.py (the pump's layout script, gdstk) and plot.py (the layout's picture, KLayout in batch) |
| signoff/ | heipl.toml (cells, benches, faults), cp.toml (the drawn pump: DRC, LVS, extraction, its row and fault), the locked limits, the open list `pending` |
| tests/ | pytest tests, test waveforms in tests/cases/ (with their generator), planted faults in tests/faults/ |
| docs/ | datasheet.md and datasheet-*.png (generated by `make datasheet`), design-notes.md (each design failure, cause and fix), review.md (the review findings and their tests), crossed-corners.md (generated by `make crossed`), cp-layout.png (generated by `make layout-plot`) |
