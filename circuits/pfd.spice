* ----------------------------------------------------------------
* pfd: tri-state phase-frequency detector (HEIPL)
* ----------------------------------------------------------------
* W, L in um (the kit's scale); ad/as = 0.29*w, pd/ps = 2*(w+0.29). 38 MOSFETs.
* Figures: benches/pfd.sp (42 fF a line, 55 fF in its heavier copy) on the drawn PFD (layout/pfd.py),
* signoff sim signoff/pfd.toml pfd --corner C.
* Longer reasons: docs/design-notes.md, "PFD".

.subckt pfd ref fb en up upb dn dnb vdd vss
* enable inverter: enb drives 2 arm pmos and 2 clear nmos gates (about 2 fF); min size
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two identical halves (up/dn skew from layout only). The AND reset is taken at ru/rd, the
* inputs of the upb/dnb drivers: one stage before the outputs, so the pulse stays short, and
* late enough that up/dn and upb/dnb swing fully during the overlap (checked by swing_min_pct)
xu ref rd enb up upb ru vdd vss pfd_half
xd fb ru enb dn dnb rd vdd vss pfd_half
.ends pfd

* one half: TSPC flop (D = 1, rising edge), folded AND reset, matched complementary drivers
.subckt pfd_half clk rx enb o ob r vdd vss
* arm stack: x charges high while clk is low, only when enabled and while r is low (a reset
* arriving with clk low never fights it). Min width: half a reference period (>= 6.7 ns) to arm x.
xa1 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 p2 r p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 x clk p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* folded AND (own r and the other half's r): L = 0.22 is nearly mobility-limited, so this step
* holds 59-74 ps from ff to ss while the pfet steps spread 2.3x; W sets the reset (notes)
xr1 x r s vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 s rx vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
* disable clear: x static low while en is low, so y = 1, o = 0, ob = 1 at power-up; min size
xr3 x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: y falls on the clock edge when x is armed; m3 pulls y up when the reset takes x
* low. m4/m5 1.3: a faster y fall lifts up's peak at ss (sweeps: 1.0 left 86 %, 1.6 cost
* 50.7 uW at ff); m3 3.5 wins the fight with m4/m5 while clk is still high
* (x -> y step 38 ps ff, 86 ps ss)
xm3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm4 y clk m vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xm5 m x vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* weak keeper: holds x high while y is low (the falling clock couples x down; at ff, 125 C the
* leaky m3 then lifted the floating y, first cut); 0.42/0.5, far weaker than the AND stack
xkx x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complements: o = not y through an always-on transmission gate and a driver, ob = y through
* an inverter (output r, the AND input) and a driver; TG 0.84/1.68 against the inverter 1.1/3
* put the crossings within 2 ps at tt, 9 ps at ff, 17 ps at ss (the pfets' relative weakness);
* both scaled by 1.3 with the drivers below (TG 1.1/2.2, inverter 1.4/3.9)
xt_n y vdd yt vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xt_p y vss yt vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xi_n r y vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xi_p r y vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
* drivers into the drawn pump's lines (25-32 fF a line, AC run on the extracted pump, code 4, tt),
* skewed: the set edges (o rising, ob falling) strong so that both reach full swing inside the
* overlap; the reset edges weaker, which costs less power and stretches the overlap instead of
* cutting the swing. Equal drivers (1.1/3.6 both) left up at 77-83 % of vdd at ss for a 210-237 ps
* reset (notes). 1.6 times the widths sized for the schematic's 17-19 fF lines: with those, the
* drawn pump's heavier lines cut the reset-only pulse short (dn peaked at 0.88 V, tt) and the
* PFD/pump gain rose to 55-61 uA at tt and ss (pfd_cp, extracted pump; design notes, "Layout")
xo_n o yt vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xo_p o yt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xob_n 2.5, not 3.5: ob falls later and crosses its line higher, which evens the pump's dead zones on
* its two sides (zero-offset charge at ss, design notes, "Static phase offset")
xob_n ob r vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xob_p ob r vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends pfd_half
