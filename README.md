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

Made by one run of `bash .ci/run` on a clean clone of commit c64ce8d (2026-12-19), which ran
`signoff run signoff/heipl.toml` (spec/table.md of that run, rows in the limits' order; worst value
over corners and temperatures, and where). **This first landing does not lock yet**: the loop
acquires frequency but its phase does not settle within 4 µs at any corner (open list, design
notes). Everything is schematic; no block is drawn yet.

| row | limit | worst | where | status |
|---|---|---|---|---|
| lock_time (N = 6, 50 MHz) | ≤ 3 µs | no lock in 4 µs | tt, ss, ff | unmet (open) |
| vco_low_end, f at 0.5 V | ≤ 270 MHz | 145.1 MHz | ff_1v98_125, 125 °C | met (schematic) |
| vco_high_end, f at VDD − 0.5 V | ≥ 330 MHz | 352.1 MHz | ss_1v62_m40, −40 °C | met (schematic) |
| cp_mismatch, code 4, 0.5…VDD − 0.5 V | ≤ 3 % | 0.289 % | ff_1v98_125 | met (schematic) |
| cp_mismatch_random, 30 fixed-seed samples | ≤ 3 % | 0.655 % | tt_1v80_27, sample 23 | met (schematic) |
| opamp_phase_margin, codes 1/4/0, window | ≥ 55° | 61.6° | tt_1v80_27 | met (schematic) |
| loop_phase_margin | ≥ 50° | — | — | bench not built (open) |
| reference_spur | ≤ −60 dBc | — | — | bench not built (open) |
| power, tt (see below) | ≤ 4.5 mW | 1.261 mW | tt_1v80_27 | met (schematic) |
| model_agreement | ≤ 20 % | — | — | model not built (open) |
| divider_bench, divider_reset, divider_routing, divider_setup, divider_hold | 0, 0, 0, ≥ 0, ≥ 0 | — | — | benches not built (open) |
| static_phase_offset (stretch) | ±30 ps | — | — | not measured: no lock |
| lock_time_n5 (stretch, N = 5, 60 MHz) | ≤ 3 µs | no lock in 4 µs | tt_1v80_27 | unmet |
| vco_ceiling (project's own row), f at VDD | ≤ 500 MHz | 487.4 MHz | ff_1v98_125, −40 °C | met (schematic) |

acquisition_us (enable to the first cycle with the output within 0.5 %), same run: 1.49 µs at tt,
1.75 µs at ss, 1.49 µs at ff. power_mw is averaged over the run's last 16 reference cycles, with
the output frequency held but the phase not locked; the divider's own power is not in it (d_cosim
draws none). The verdict of that run was SIGNOFF FAIL, only because three rows of the open list
had nothing failing under them (the pump's rows are met on the schematic); those rows were then
removed, so the same figures give SIGNOFF OPEN.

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
took 10.5–11 minutes on one core of this machine with two others running beside it (this
session's runs at tt, ss and ff; about 147,000 time points each).
`make tables` writes the sizing tables (gm/ID, ID/W, gm/gds, fT against L and VGS of
nfet_01v8, nfet_01v8_lvt and pfet_01v8, and the delay of a current-starved inverter, at the three
corners) into build/tables/; the circuits' size comments cite them. `make crossed` runs each
block's shortest bench at four crossed corners outside CI and writes docs/crossed-corners.md.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`): `make
test` runs `signoff run signoff/heipl.toml`, which simulates every bench at the typical, slow-cold
and fast-hot corners (and a 30-sample fixed-seed mismatch run of the pump) and holds each figure to
the specification's limits (signoff/heipl.limits.toml, an equal copy of the locked file). Its last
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
| signoff/ | heipl.toml (cells, benches, faults), cp.toml (the pump once drawn), the locked limits, the open list `pending` |
| tests/ | pytest tests, test waveforms in tests/cases/ (with their generator), planted faults in tests/faults/ |
| docs/ | design-notes.md (each design failure, cause and fix), review.md (the review findings and their tests), crossed-corners.md (generated by `make crossed`) |
