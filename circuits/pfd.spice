* HEIPL pfd: tri-state phase-frequency detector
*
* Two true-single-phase (TSPC) flip-flops with D = 1, one clocked by ref (up) and one by
* fb (dn). The AND reset is folded into each flop: node x of a flop is pulled low by a
* series pair of NMOS driven by its own q and the other flop's q, so both flops clear
* when both q are high. There is no separate AND gate: one slow, low-spread element sets
* the reset pulse.
*
* Why the reset pull-down has a longer channel (L = 0.35): a short-channel gate chain slows by
* 1.9-2.2x from ff/1.98 V/125 C to ss/1.62 V/-40 C (velocity saturated, Vdd-limited), which
* cannot fit the 120-200 ps window (ratio 1.67). A longer-channel pair is mobility-limited,
* so the cold slow corner gains back on mobility what it loses on threshold: the q -> x
* step of the reset loop spreads only about 10 % across the three sign-off corners.
* benches/pfd.sp: reset 149 / 179 / 132 ps at tt_1v80_27 / ss_1v62_m40 / ff_1v98_125.
*
* en low: enb high clears both x nodes (static), so y = 1 and up = dn = 0 with a defined
* state at power-up, whatever the inputs do. Dynamic nodes while en is high: y floats
* while clk is low, x floats high while q is high; each is refreshed by the next clock
* edge or reset; x is also held high by a weak keeper while q is high (see xkx). Checked at
* ff_1v98_125 and tt: up held for 300 ns with fb stopped; ref 50 MHz against fb 40 MHz gives
* mostly up; fb 12 ns late (reset while ref is low) gives a 12.2 ns up pulse.
*
* Outputs: up = q through four inverters; upb = q through an always-on transmission gate
* and three inverters, so up and upb switch within a few ps of each other (the pump's
* steering switches take both). Each output drives about 250 fF of pump switch gates.
*
* Sizes: the sizing tables (build/tables) did not exist when this was cut; widths and
* lengths were set by transient sweeps of benches/pfd.sp at the three sign-off corners.
* W >= 0.42 um, L in um (the kit sets scale 1e-6). ad/as = 0.29*w, pd/ps = 2*(w+0.29).

.subckt pfd ref fb en up upb dn dnb vdd vss
* enable inverter: enb drives 2 arm pmos and 2 clear nmos (about 3 fF); min size is enough
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* up flop (clocked by ref), dn flop (clocked by fb); identical, so up/dn skew is nil
* the reset is taken after the output drivers' second stage (ru, rd: the AND of two buffered
* copies), so the overlap is wide enough to reach full swing at the pump's switch gates: taken
* inside the flops, the four-stage driver swallowed the 120 ps pulse at ss (up peaked at
* 1.07 V); taken at the outputs, it grew to 410-570 ps (design notes)
xfu ref rd enb qu ru vdd vss pfd_ff
xfd fb ru enb qd rd vdd vss pfd_ff
xou qu up upb ru vdd vss pfd_out
xod qd dn dnb rd vdd vss pfd_out
.ends pfd

* TSPC flop, D = 1, rising-edge, cleared when its own buffered output ro and the other side's
* buffered output qx are both high, or enb is high
.subckt pfd_ff clk qx enb q ro vdd vss
* arm stack: x charges high while clk is low. Series pmos on enb (off when disabled) and
* on q (off while q is high, so a reset arriving with clk low never fights this stack).
* Min width: it has a whole half reference period (>= 6 ns) to arm x.
xa1 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 p2 q p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 x clk p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset stack (the folded AND): L = 0.35 sets the reset pulse with low corner spread (see
* header). Swept with the keeper in place (tt/ss/ff reset, ps): 0.7/0.35 159/195/139,
* 0.84/0.4 165/198/147, 1.0/0.35 142/166/127, 0.84/0.35 149/179/132 (chosen: centred in
* 120-200 ps, and wider stacks spread less).
xr1 x ro s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2 s qx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* disable clear: static path to vss while en is low; speed irrelevant, min size
xr3 x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage of the flop: y falls on the clock edge when x is armed (m4, m5 min size:
* ref -> up delay is common to both sides and does not matter), y rises when x falls.
* m3 is 6x the n stack so it overrides m4/m5 early while x is still falling: 2.5 um cut
* the x -> q step from 81 to 61 ps at tt and 123 to 100 ps at ss in the first sweeps (vs 1.26).
xm3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm4 y clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 m x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper on x: while q is high x floats high (arm stack off). At ff_1v98_125 the clk falling
* edge couples x down by about 0.15 V through xa3, the wide m3 (|Vtp| is low when hot) then
* leaks the floating y up to 1 V and up collapsed on the next ref edge with fb held low. A
* weak pmos gated by y holds x at vdd while y is low and lets go as soon as y rises during a
* reset. 0.42/2: far weaker than the reset stack; costs about 20 ps of reset at tt.
xkx x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q = not y: drives two reset-stack gates (0.84 x 0.35 each), one arm gate and the output
* buffer, about 12 fF; 0.84/1.68 keeps its edges near 40 ps at tt
xq_n q y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_p q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends pfd_ff

* complementary outputs with matched delay: o = q after two inverters, ob = q after an
* always-on transmission gate and one inverter
.subckt pfd_out q o ob o1 vdd vss
* first inverter of the o path: 0.5/1.0 chosen so o and ob cross within 6 ps of each
* other at all three corners (0.42/0.84 left ob 6-8 ps early, 0.6/1.2 left it 6-16 ps late)
xi1_n n1 q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1_p n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on transmission gate: stands in for the first inverter's delay on the ob path
xt_n q vdd n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt_p q vss n3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output drivers: each output drives the steering-switch gates of the pump's eight units, about
* 200-250 fF (e.g. up: 8 x (nfet_01v8_lvt 2/0.35 + pfet_01v8 8/0.25)). A first cut sized for 15 fF
* (one 1/2 um inverter) gave ~0.6 ns edges there, so the 150 ps reset pulse never switched the
* pump and the loop sat in a dead zone (design notes). Three inverters taper up by ~3.3x each:
* 1/2, 3.3/6.6, 11/22 um, about 40-50 ps edges into 250 fF at tt.
xo_n o1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_p o1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2_n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xo2_p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xo3_n o o2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xo3_p o o2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xob_n ob1 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob_p ob1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob2_n ob2 ob1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xob2_p ob2 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xob3_n ob ob2 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xob3_p ob ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
.ends pfd_out
