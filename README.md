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
 ref ──►┌─────┐ up,upb ┌──────────────┐ vctrl ┌──────────────────────────────┐
        │ pfd ├───────►│ cp (+opamp,  ├──┬───►│ vco: v2i ─► ring ─► buf      ├──► clk_out (200 fF)
 fb ───►│     ├───────►│  follower)   │  │    └──────────────────────────────┘      │
   ▲    └─────┘ dn,dnb └──────▲───────┘ ┌┴────┐                                     │
   │                  icp[2:0]│ ib_cp   │ lpf │ R1–C1 ‖ C2, discharged while !en    │
   │                     ┌────┴──┐      └─────┘                                     │
   │             ibias ─►│ bias  ├─► ib_v2i                                         │
   │                     └───────┘                                                  │
   └──────────── fb ◄────[ divider ÷N, n[3:0], RTL: d_cosim/Verilator ]◄────────────┘
```
Every analog leaf is drawn and extracted: pfd, cp, vco (V2I, ring and buffer in one leaf), bias and
lpf (C1–R1 ‖ C2 with R1 following the pump code).

## Results

Made by one run of `bash .ci/run` on a clean clone of commit 11c30fe (2026-12-21, pinned to two of
the machine's eight cores with `taskset -c 0,1`, with `make modes` and `make relock` running on the
other six; 2323 s in all, 4,409 CPU-seconds; pytest 53 passed), from spec/table.md and
spec/values.csv of that run; rows in the limits' order, worst value over corners and temperatures
and where. All five leaves are drawn, each signed off alone by its own configuration (DRC, LVS,
extraction and its row) and simulated extracted in every bench of signoff/heipl.toml, so every row
is judged on the whole extracted macro. **Every binding row of the specification is met at every
corner with every leaf extracted**, and so are the two stretch rows (static phase offset and the
lock at N = 5) and the project's new row loop_pm_modes (every pump code a stable loop).
signoff/cp.toml, vco.toml, bias.toml and lpf.toml end in **SIGNOFF PASS**; pfd.toml (pfd_reset)
and heipl.toml (match_settling) end in SIGNOFF OPEN, each failure on signoff/pending with its
reason, which is not a sign-off. All five planted faults were caught: the op-amp's inputs swapped
(cp_mismatch), C2 five times too large (loop margin, the drawn filter redrawn), the terminal count
one clock early (divider_bench), a missing contact in the drawn pump (cp:lvs) and a ring stage's
load capacitor left out of the drawn VCO (vco:lvs).

| row | limit | worst | where | status |
|---|---|---|---|---|
| lock_time (N = 6, 50 MHz) | ≤ 3 µs | 2.35 µs (tt 2.07, ff 1.73) | ss_1v62_m40 | met (every leaf extracted) |
| lock_time_typical | ≤ 3 µs | 2.07 µs | tt_1v80_27 | met (every leaf extracted) |
| vco_low_end, f at 0.5 V | ≤ 270 MHz | 150.4 MHz | ff_1v98_125, 125 °C | met (vco extracted) |
| vco_high_end, f at VDD − 0.5 V | ≥ 330 MHz | 350.6 MHz | ss_1v62_m40, −40 °C | met (vco extracted; also vco.toml, the core alone) |
| cp_mismatch, code 4, 0.5…VDD − 0.5 V | ≤ 3 % | 0.360 % (tt 0.228, ss 0.321) | ff_1v98_125 | met (extracted) |
| cp_mismatch_random, 30 fixed-seed samples | ≤ 3 % | 1.031 % | tt_1v80_27, sample 4 | met (extracted) |
| opamp_phase_margin, codes 1/4/0, window | ≥ 55° | 60.0° (tt 68.6, ss 75.6) | ff_1v98_125 | met (extracted) |
| follower_phase_margin, codes 1/4/0, window | ≥ 55° | 85.8° (tt 86.5, ss 87.2) | ff_1v98_125 | met (extracted) |
| loop_phase_margin, code 4 | ≥ 50° | 56.9° (tt 57.9, ss 61.1) | ff_1v98_125 | met (every leaf extracted) |
| reference_spur, 50 MHz offset, leakage at 125 °C | ≤ −60 dBc | −88.7 dBc (tt −94.9, ff −89.6) | ss_1v62_m40 | met (the row's model figure, every leaf extracted; the pump's current shape is left out: "The real-number model and the reference spur") |
| power, locked, tt | ≤ 4.5 mW | 1.387 mW | tt_1v80_27 | met (every leaf extracted) |
| model_agreement, lock time | ≤ 20 % | 3.40 % (tt 0.97, ff 0.00) | ss_1v62_m40 | met (model against transistors) |
| divider_bench (Verilator, 4000 periods) | 0 failures | 0 | — | met (RTL) |
| divider_reset (Icarus, clock held through reset) | 0 unknown | 0 | — | met (RTL) |
| divider_routing (ORFS sky130hd) | 0 violations | 0 | — | met (flow) |
| divider_setup, worse of 330 and 500 MHz | ≥ 0 ns | +0.172 ns (330 MHz: +1.128) | 500 MHz, ss_n40C_1v60 | met (flow, 5 % derate) |
| divider_hold | ≥ 0 ns | +0.064 ns | ff_n40C_1v95 | met (flow, 5 % derate) |
| static_phase_offset (stretch) | ±30 ps | +21.3 ps (tt +17.3, ss +1.3) | ff_1v98_125 | met (every leaf extracted) |
| lock_time_n5 (stretch, N = 5, 60 MHz) | ≤ 3 µs | 2.075 µs | tt_1v80_27 | met (every leaf extracted) |
| vco_ceiling (project's row), f at VDD | ≤ 500 MHz | 473.4 MHz | ff_1v98_125, −40 °C | met (vco extracted) |
| loop_pm_modes (project's row): every code at N = 6, each N = 4…8 at its recommended code | ≥ 50° | 52.2° at code 0 (tt 52.3, ss 56.8) | ff_1v98_125 | met (every leaf extracted) |
| pfd_cp_gain (project's row) | 36–44 µA | 43.85 µA (ss 43.63, ff 43.45) | tt_1v80_27 | met (pump and PFD extracted) |
| pfd_cp_offset (project's row) | ±30 ps | −8.7 ps (tt −0.6, ff +7.8) | ss_1v62_m40 | met (pump and PFD extracted) |
| match_settling (project's row) | ≤ 0.3 µs | 0.902 µs (ss −0.362, ff 0.359) | tt_1v80_27 | unmet at tt and ff (open) |
| pfd_reset (project's row; pfd.toml) | 120–200 ps | 497 ps (tt 341, ff 286) | ss_1v62_m40 | unmet (open) |
| bias_match (project's row; bias.toml) | ≤ 2 % | 0.880 % (tt 0.740, ff 0.694) | ss_1v62_m40 | met (extracted) |
| lpf_discharge (project's row; lpf.toml) | ≤ 2 µs | 1.080 µs (tt 0.951, ss 0.909) | ff_1v98_125 | met (extracted) |

Same run: model_lock_time_us 2.05 / 2.43 / 1.73 µs against 2.07 / 2.35 / 1.73 µs on transistors;
acquisition_us 0.69 / 1.43 / 1.13 µs and match_us 1.59 / 1.07 / 1.49 µs at tt / ss / ff; 85k / 82k /
88k time points a lock run over its 2.8 µs record (76k at N = 5 over 2.5 µs); the divider's power
0.298 mW at 300 MHz (its flow, typical Liberty) beside the analog 1.387 mW. power_mw is averaged
over the run's last 16 reference cycles, locked, and holds the analog blocks and the bench's 10 µA
bias only (d_cosim draws none). The schematic has 243 MOSFETs; the simulated netlist of a lock run
has 378 MOSFET instances, since each finger of a drawn device is its own (pump 181, VCO core 89,
PFD 52, bias 12 with its dummies, filter 44). CI's time (review B-7): the two-core run above took 39
minutes (the plan's budget 80; CI stops at 120); on all eight cores, nothing beside it, `bash .ci/run` on a clean clone of 7ae2efa (the same circuits and benches; it adds the datasheet generator and docs) took 918 s (15 minutes, 4,790 CPU-seconds; budget 45) and wrote the same values.csv and leaf figures. What cut it from 126 minutes pinned
to two (bdc3acd): KLU for every simulation of an extracted leaf (the leaves' coupling capacitors
had filled Sparse 1.3's matrix; the same figures in about a third less time), the model's Kvco
decks with fewer and shorter copies, and one VCO copy for the drawn core's own row
(docs/design-notes.md, "CI time with the leaves drawn").

### Pump codes, divide ratios and relock

R1 follows the pump code in four levels (19.2, 10.7, 8.2 and 6.1 kΩ at tt for codes 1, 2–3, 4–5 and
6, 7, 0), switched at its grounded end (docs/design-notes.md, "Loop filter following the code"). The
loop bench takes the filter's impedance and the pump current at every code: the lowest margin over
the eight codes at N = 6 and N = 4…8 at their recommended codes (3, 3, 4, 4, 3) is 52.3 / 56.8 /
52.2° at tt / ss / ff, at code 0. These margins, and every pair's in docs/modes.md (down to 49.9°
at code 6, N = 8, ff_1v98_125, outside the row's set), are at the three signoff corners only; at fast
process with low resistors and capacitors, 1.62 V and −40 °C the highest codes, code 0 first, fall
below 50° (review D-1).
`make modes` and `make relock` run the lock bench on the extracted macro at the other ratios and
codes and after disturbances while locked; their results, failures included, are in docs/modes.md:
every ratio locks at its recommended code at every corner, but at code 3 N = 4, 5 and 8 take
3.13–3.33 µs at ss (2.28–2.79 µs at tt and ff; code 4 at those ratios keeps 54–58° of margin);
at N = 6, tt, codes 2 to 0 lock in 3.25 to 1.33 µs and code 1 does not lock within 5 µs (its
10 µA slew the filter for about 3 µs). After en low or a stopped reference for 1 µs the loop
relocks in 2.22 / 2.56 µs and 2.00 / 2.28 µs at tt / ss; after N 6 → 5 → 6 in 1.30 and 1.28 µs;
after code 4 → 0 → 4 in 0.40 and 0.32 µs (`make modes` and `make relock` on 11c30fe).

### The drawn leaves

| leaf | drawn by | size | area | wiring capacitance | its own row (signoff/NAME.toml) |
|---|---|---|---|---|---|
| cp (pump, op-amp, follower) | layout/cp.py | 158.2 × 376.6 µm | 59,574 µm² | 4,646 fF | cp_mismatch 0.360 % (≤ 3 %): PASS |
| vco (V2I, ring, buffer) | layout/vco.py | 48.4 × 121.8 µm | 5,897 µm² | 524 fF | vco_high_end 350.6 MHz (≥ 330): PASS |
| pfd | layout/pfd.py | 37.8 × 14.9 µm | 562 µm² | 111 fF | pfd_reset 341 / 497 / 286 ps (120–200): open |
| bias | layout/bias.py | 32.1 × 26.3 µm | 843 µm² | 42 fF | bias_match 0.880 % (≤ 2 %): PASS |
| lpf (C1, C2, R1, switches, decoder) | layout/lpf.py | 126.7 × 150.9 µm | 19,119 µm² | 1,724 fF | lpf_discharge 1.080 µs (≤ 2 µs): PASS |
| **sum of the five** | | | **85,995 µm²** | **7,047 fF** | |

The figures are each configuration's in the same CI run (area_um2, wiring_fF). The five leaves take
0.086 mm² against the plan's 0.06 mm² for the whole macro: the pump takes 0.060 mm² and the filter,
whose 31 pF of MIM alone is 0.015 mm² of plate, 0.019 mm²; compaction is left until the top level
is drawn. The filter's wiring figure is mostly Magic's count of C1's top plates over its bottom
plates (1.32 pF from vctrl to nb, in parallel with C1).

![layout of cp](docs/cp-layout.png) ![layout of vco](docs/vco-layout.png)

![layout of pfd](docs/pfd-layout.png) ![layout of bias](docs/bias-layout.png) ![layout of lpf](docs/lpf-layout.png)

Each leaf is a short gdstk script in layout/ that reads its schematic and places its devices with
the shared primitives of layout/devices.py (MOS fingers, tap rings, MIM, poly resistor, vias,
labels), in its own floorplan and with its own wires: the pump's common-centroid source lines with
the replica in the middle (design notes, "Layout of the pump"); the VCO's three ring stages as
identical columns in line with their dummies, each ring node on one short riser to its MIM, the
V2I's mirror pairs split alike beside the starving devices; the PFD's two halves as mirror images
about the enable inverter, so that up and dn see the same wiring (5.07 / 5.07 fF); the bias's diode
and its two copies common-centroid in three rows of two fingers; the filter's sixteen C1 units as
identical tiles in a 4 × 4 array, their bottom plates one sheet on R1's node. What each drawing
moved and how each row was mended is in docs/design-notes.md. `make layout` draws every leaf and
runs signoff's DRC, LVS and extraction on each; `make layout-plot` redraws the pictures. The kit's
KLayout deck does not check that diffusion and tap lie under nsdm or psdm (n/psdm.9); pytest's
tests/test_layout.py does, on every leaf as drawn, with a planted fault.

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
CORNER=...`. Its figures are the row's model figures: the pump's net charge per cycle, its mismatch
and its leakage. The model leaves out the shape of the pump's current inside the reset pulse (charge
injection, the skew of the up and down currents), which gives a higher spur on the transistors; that
spur is not characterised (review B-2, open). The mechanism and its limits are in
docs/design-notes.md, "Real-number model".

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
state after an upset. So at power-up en must be held low while vdd rises and until vdd and ibias
have settled; the lock times count from en rising after that (the lock bench starts from the DC
operating point with en low; the settling time is not characterised). With en raised together with
the supply, the macro locks later than 3 µs (review D-1).

## Two commands

On a fresh machine, from the project's root (each builds and installs what it needs: the Python
packages of requirements.txt, the Verilated divider and the leaves' GDS):

    make lock                      # the main job: the lock bench as signoff runs it, every drawn
                                   # leaf extracted, at tt_1v80_27, N = 6 (50 MHz); CORNER=ss_1v62_m40 N=5 etc.
    make test                      # the tests: pytest, then signoff run on every configuration

`make lock CORNER=C N=K` runs `signoff sim -D n=K signoff/heipl.toml lock --corner C`: the lock
bench at a corner of the limits (tt_1v80_27, ss_1v62_m40, ff_1v98_125) with the reference at
300 MHz / K, on the netlist that is signed off (every leaf extracted from its GDS, the top-level
wire estimates). It first simulates the model's
parameters at that corner, then prints the simulated time every 0.25 µs as the transistor run goes,
then signoff's rows at that corner, lock_time_us, acquisition_us, match_us (when the pump's matching
loop holds its replica node within 10 mV of vctrl), spo_ps, power_mw, the model's lock time and its
error, and the transient's time points, and ends with one line that says whether the lock meets the
specification's 3 µs (exit 0 when it does). The judged record is 2.8 µs. In the two-core CI run
above, one lock run took 11–13 minutes of wall time (the model's parameters about 2 of them).
Other targets: `make layout` (every leaf drawn, then signoff's DRC, LVS and extraction on each,
with each check's verdict), `make layout-plot` (docs/NAME-layout.png), `make spur CORNER=C` (the
spur bench in `signoff sim`, extracted leaves), `make model` (the model's Verilator build), `make
divider-tb`, `make divider-reset` and `make divider-flow` (the divider's benches and flow), `make
modes` and `make relock` (outside CI: the lock bench on the extracted macro at every other ratio
and code, and after en low, a stopped reference and N and code steps, `MODES_JOBS` runs at a time;
docs/modes.md), `make datasheet ORIGIN='...'` (docs/datasheet.md and its plots from the last
`signoff run` of heipl.toml and the leaves and the record of `make modes`, with its own ngspice
runs in build/datasheet/). `make tables` writes the sizing
tables (gm/ID, ID/W, gm/gds, fT against L and VGS of nfet_01v8, nfet_01v8_lvt and pfet_01v8, and the
delay of a current-starved inverter, at the three corners) into build/tables/; the circuits' size
comments cite them. `make crossed` runs each block's shortest bench at four crossed corners outside
CI and writes docs/crossed-corners.md (last run on the circuits of 7cc2f2e).

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make
test` runs pytest, then `signoff run` on signoff/heipl.toml (kind models: every bench at the
typical, slow-cold and fast-hot corners, every drawn leaf extracted, a 30-sample fixed-seed mismatch
run of the pump, three planted faults) and, beside it on two cores, on each leaf's own configuration:
cp.toml, vco.toml, pfd.toml and bias.toml (kind analog: DRC with Magic and the kit's KLayout deck,
LVS with netgen, C-only extraction, the leaf's own row on its extracted netlist; cp and vco each with
a layout fault) and lpf.toml. Each holds its
figures to the locked limits (signoff/*.limits.toml, equal copies of the locked files). The last line
of each run is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
that failed is on the open list, signoff/pending, which CI prints with the reason of each row; it is
not a sign-off. Stretch rows gate nothing in signoff; an unmet one stands on the open list under a
key stretch:CONFIG:ROW. `.ci/run` prints each stage's wall time and, at its end, the CPU time of
everything it ran.

## Layout of the project

| path | what |
|---|---|
| circuits/ | one block a file: bias, pfd, cp with cp_opamp and cp_buf, lpf, vco (the leaf) with v2i, ring and buf; heipl.spice wires them and carries the top-level wire estimates; divider.spice brings in the RTL |
| rtl/ | divider.sv (divide-by-N, 4…8, asynchronous reset from en), its d_cosim wrapper, its Verilator bench and Icarus reset test, and their make rules |
| model/ | pll_model.sv (the loop's real-number model), pll_tb.sv (runs it with parameters from the command line), model.mk |
| flow/ | divider/ (ORFS configuration, SDC, final timing script) and divider.mk |
| benches/ | plain ngspice decks: vco, cp, opamp, follower, pfd, pfd_cp, bias, lpf; divider_cosim (the divider alone) |
| heipl/ | Python: sizing tables, the lock bench, the loop phase-margin bench, the model's parameters and runner, the spur bench and measurement, the divider's flow bench, the mode and relock runs, the datasheet generator, the crossed-corner runs, the lock detector, a raw-file reader |
| layout/ | devices.py (the drawing primitives), one script a drawn leaf (cp.py, vco.py, pfd.py, bias.py, lpf.py, gdstk) and plot.py (the leaves' pictures, KLayout in batch) |
| signoff/ | heipl.toml (cells, benches, faults), one configuration a leaf (cp, vco, pfd, bias, lpf), the locked limits, the open list `pending` |
| tests/ | pytest tests, test waveforms in tests/cases/ (with their generator), planted faults in tests/faults/ |
| docs/ | datasheet.md and datasheet-*.png (generated by `make datasheet`), design-notes.md (each design failure, cause and fix), review.md (the review findings and their tests), crossed-corners.md (generated by `make crossed`), modes.md (generated by `make modes` and `make relock`), NAME-layout.png (generated by `make layout-plot`) |
