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

Made by one run of `bash .ci/run` on a clean clone of commit 5361ee5 (2026-12-20, 8 cores,
2352 s in all: `signoff run signoff/cp.toml` 60 s, `signoff/heipl.toml` 2270 s), from
spec/table.md and spec/values.csv of that run; rows in the limits' order, worst value over
corners and temperatures and where. A second `bash .ci/run` on a clean clone of 2740153 (docs, a
docstring and the crossed-corners doc since) gave every figure the same and took 2214 s, and a
third on 7db5ca6 (the layout script tidied, its GDS unchanged, fault patches regenerated) the same
in 2308 s. **HEIPL locks at every corner on transistors, with
the charge pump drawn and extracted**: every row with the pump in it (lock, mismatch, op-amp and
follower margins, the PFD/pump rows, power) simulates the pump's extracted netlist (Magic, C
only); the other blocks are still schematics. signoff/cp.toml (the drawn pump alone: DRC, LVS,
extraction, its mismatch row, the missing-contact fault) ends in **SIGNOFF PASS**;
signoff/heipl.toml ends in SIGNOFF OPEN (the rows below marked open, each on signoff/pending with
its reason), which is not a sign-off.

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
| reference_spur | ≤ −60 dBc | — | — | bench not built (open) |
| power, locked, tt | ≤ 4.5 mW | 1.284 mW | tt_1v80_27 | met (pump extracted) |
| model_agreement | ≤ 20 % | — | — | model not built (open) |
| divider_bench, divider_reset, divider_routing, divider_setup, divider_hold | 0, 0, 0, ≥ 0, ≥ 0 | — | — | benches not built (open) |
| static_phase_offset (stretch) | ±30 ps | +19.1 ps (tt +15.1, ss −14.2) | ff_1v98_125 | met (pump extracted) |
| lock_time_n5 (stretch, N = 5, 60 MHz) | ≤ 3 µs | 1.792 µs | tt_1v80_27 | met (pump extracted) |
| vco_ceiling (project's row), f at VDD | ≤ 500 MHz | 487.4 MHz | ff_1v98_125, −40 °C | met (schematic) |
| pfd_reset (project's row), 32 fF lines | 120–200 ps | 295.7 ps (tt 205.4, ff 174.3) | ss_1v62_m40 | unmet at tt and ss (open) |
| pfd_cp_gain (project's row) | 36–44 µA | 45.46 µA (tt 44.30, ff 43.98) | ss_1v62_m40 | unmet at tt and ss (open) |
| pfd_cp_offset (project's row) | ±30 ps | −9.1 ps (tt −0.5, ff +1.3) | ss_1v62_m40 | met (pump extracted) |
| match_settling (project's row) | ≤ 0.3 µs | 0.90 µs (ss 0.52, ff 0.86) | tt_1v80_27 | unmet (open) |

Same run: acquisition_us 0.73 / 0.91 / 0.67 µs and match_us 1.63 / 1.43 / 1.53 µs at tt / ss / ff (the pump's matching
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

## Two commands

On a fresh machine, from the project's root (each builds and installs what it needs: the Python
packages of requirements.txt and the Verilated divider):

    make lock                      # the main job: whole circuit on transistors, lock bench at
                                   # tt_1v80_27, N = 6 (50 MHz); CORNER=ss_1v62_m40 N=5 etc.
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
| rtl/ | divider.sv (divide-by-N, 4…8, asynchronous reset from en), its d_cosim wrapper and make rule |
| benches/ | plain ngspice decks: vco, cp, opamp, follower, pfd, pfd_cp; divider_cosim (the divider alone) |
| heipl/ | Python: sizing tables, the lock bench, the loop phase-margin bench, the crossed-corner runs, the lock detector, a raw-file reader |
| layout/ | cp.py (the pump's layout script, gdstk) and plot.py (the layout's picture, KLayout in batch) |
| signoff/ | heipl.toml (cells, benches, faults), cp.toml (the drawn pump: DRC, LVS, extraction, its row and fault), the locked limits, the open list `pending` |
| tests/ | pytest tests, test waveforms in tests/cases/ (with their generator), planted faults in tests/faults/ |
| docs/ | design-notes.md (each design failure, cause and fix), review.md (the review findings and their tests), crossed-corners.md (generated by `make crossed`), cp-layout.png (generated by `make layout-plot`) |
