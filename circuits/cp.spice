* cp: op-amp-matched current-steering charge pump (HEIPL)
* .subckt cp up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss
*
* 10 uA units; code = 4*icp2 + 2*icp1 + icp0 units on, code 0 = 8 units (80 uA). Unit groups:
*   unit 1 on with icp0 or code 0; units 2-3 with icp1 or code 0; units 4-7 with icp2 or code 0;
*   unit 8 with code 0 only -> 1+2+4+1 = 8 at code 0.
* Each unit: up side  vdd - enable pfet - [fixed pfet_01v8_lvt (vbp) || trim pfet_01v8_lvt (pgate)] - pd
*            down side vss - enable nfet - nfet_01v8 source (vbn) - nd
* and steering: pd goes to vctrl through a transmission gate while up = 1, else through a like
* transmission gate into the dump node dmp; nd takes from vctrl while dn = 1, else from dmp.
* The follower cp_buf holds dmp at vctrl, so a source's drain does not jump when it is steered,
* and no charge is shared with vctrl (a first cut dumped into a 0.7 V diode and into vdd - Vtn
* and locked with a 700 ps static phase error; dumping into the replica node instead put the
* idle units into the slow op-amp loop: design notes). The sources never switch off.
* Replica: two units (separate instances, so that its mismatch averages like the code-4 units')
* with their steering gates always on, drains on the node rep (with C_rep);
* the op-amp (cp_opamp) compares rep with vctrl and drives opa_out; pgate (the trim gates) is joined
* to opa_out at the top level, so that the replica's up current equals its down current with its
* drain at vctrl, and the units copy it.
* DR-1: the op-amp only trims. The fixed up source gives 0.93 of the unit (9.3 uA) with the trim off;
* the trim device adds ~0.7 uA at the matched point (pgate just below ib_cp, its preset). With vctrl
* below the op-amp's reach (0 V) the replica node stays above vctrl, the op-amp raises pgate to its
* clamp, and the up current is about the fixed 93 %.
* ib_cp: diode pfet_01v8_lvt to vdd; bias sinks 10 uA from it. vbn: a copy of that 10 uA into an
* nfet_01v8 W=8 L=8 diode. These bias diodes stay on while en is low (so do bias and the op-amp's
* first stage), so the bias lines are settled at enable; en low turns the units, the replica and
* the op-amp's output stage off and presets opa_out to ib_cp.
* Matching (30-sample run): sigma(Vth) = A/sqrt(WL) with A = 10.9 mV*um (pfet_01v8_lvt), 3.4 (nfet_01v8),
* so the sources are large, in strong inversion (gm/ID 5-7): ~0.5 % per unit, ~0.5 % for code 4 vs replica.
* Sizes: table points quoted below are from a local op-point sweep (build/tables/ was not there yet).

.subckt cp up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss

* ---- enable and code logic (static CMOS, min size: 0.42/0.15 nfet, 0.84/0.15 pfet) ----
* enb = !en
XLI0P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLI0N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* z = !(icp0 | icp1 | icp2): code 0 -> all eight units
XLZP1 z1 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLZP2 z2 icp1 z1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLZP3 z icp2 z2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLZN1 z icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLZN2 z icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLZN3 z icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g0b = !((icp0 | z) & en) (OAI21), g0 = !g0b
XLA0P1 a0m icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA0P2 g0b z a0m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA0P3 g0b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA0N1 g0b icp0 a0n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA0N2 g0b z a0n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA0N3 a0n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA0IP g0 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA0IN g0 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g1b = !((icp1 | z) & en) (OAI21), g1 = !g1b
XLA1P1 a1m icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA1P2 g1b z a1m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA1P3 g1b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA1N1 g1b icp1 a1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA1N2 g1b z a1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA1N3 a1n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA1IP g1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA1IN g1 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g2b = !((icp2 | z) & en) (OAI21), g2 = !g2b
XLA2P1 a2m icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA2P2 g2b z a2m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLA2P3 g2b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA2N1 g2b icp2 a2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA2N2 g2b z a2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA2N3 a2n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA2IP g2 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLA2IN g2 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g3b = !(z & en) (NAND2), g3 = !g3b
XLB3P1 g3b z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3P2 g3b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3N1 g3b z b3n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3N2 b3n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3IP g3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLB3IN g3 g3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- bias ----
* ib_cp diode: pfet_01v8_lvt W=28 L=8 at 10 uA (tt table L=8: vsg ~0.82 V, gm/ID ~6; ss -40 C: vsg ~1.0 V,
* so ib_cp stays >= 0.6 V, inside bias's 0.4 V compliance); in series an enable pfet as in every unit
XBPE0 bs0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBPD0 ib_cp ib_cp bs0 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
* copy of the 10 uA into the nfet diode that sets vbn
XBPE1 bs1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBPM1 vbn ib_cp bs1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
* vbn diode: nfet_01v8 W=8 L=8 at 10 uA (tt table L=8: vgs ~0.82 V, gm/ID ~7), enable nfet in series as in the units
XBND0 vbn vbn bs2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBNE0 bs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en low: vbn to vss (off), op-amp output (and so the trim gates) to vdd (pfet L=0.35: low leakage when on)
* en low: the op-amp's output stage is off and a transmission gate presets opa_out (so pgate) to
* ib_cp, where the trim devices carry 1.6/28 of a unit, near their matched point (~1.5 uA);
* the op-amp then starts within ~0.15 V of its operating point instead of slewing from vdd at its
* ~0.35 V/us (the slew that its compensation fixes), which left the loop unmatched for over 3 us
* (design notes). L=0.35 keeps the gate's leakage low at 125 C.
XBPU1 opa_out en ib_cp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBPU2 opa_out enb ib_cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clamp: opa_out cannot rise more than about one lvt threshold above ib_cp (trim then nearly off,
* up current the fixed 93 %, DR-1). While vctrl is still below the op-amp's range early in
* acquisition the op-amp rails its output high; unclamped it reached 1.76 V at tt and took
* ~2.5 us to slew back at ~0.35 V/us (design notes). W=2 L=0.5 sinks the second stage's 7.5 uA
* with little overdrive; it is off at the matched point (pgate below ib_cp).
XCLP vss ib_cp opa_out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- replica branch (two units, steering gates always on, drains on rep) ----
* enables: the unit's enable pfet W=8 L=0.35 (drop ~10 mV; not L=0.15: that pfet leaks ~40 nA/um off at
* ff, 125 C, into the disabled units' trim devices and so into vctrl) and nfet W=2 L=0.15, on with en
* up: fixed pfet_01v8_lvt W=26 L=8 = 0.93 x the diode's 28/8 (9.3 uA; W*L 208 um2: sigma(I) ~0.45 %;
* 0.86 in the first cut put the matched pgate 0.2 V below the preset, a 0.5-1 us slew: design notes);
* trim pfet_01v8_lvt W=1.6 L=8: ~0.7 uA at the matched point (pgate just below ib_cp), ~+5 uA full on (pgate 0)
* steering: pfet_01v8 W=8 L=0.25 (vsg >= 1.2 V at ss when vctrl is high; L=0.25 for leakage) || nfet_01v8_lvt W=2 L=0.35 (low vctrl);
* dump: a transmission gate into dmp like the output one (pfet W=8 L=0.25 || nfet_01v8_lvt W=2 L=0.35). Down: nfet_01v8 W=8 L=8 (vgs ~0.82 V, gm/ID ~7, W*L 64 um2: sigma(I) ~0.3 %),
* steering nfet_01v8_lvt W=4 L=0.35 || pfet_01v8 W=8 L=0.25, dump the same transmission gate from dmp.
* Replica copies of the dump switches are held off, for equal drain parasitics.
XPR1E psR1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR1F pdR1 ib_cp psR1 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XPR1T pdR1 pgate psR1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPR1SP rep vss pdR1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR1SN rep vdd pdR1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR1DP rep vdd pdR1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR1DN rep vss pdR1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1E nsR1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR1F ndR1 vbn nsR1 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNR1SN rep vdd ndR1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1SP rep vss ndR1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNR1DN rep vss ndR1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1DP rep vdd ndR1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR2E psR2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR2F pdR2 ib_cp psR2 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XPR2T pdR2 pgate psR2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPR2SP rep vss pdR2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR2SN rep vdd pdR2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR2DP rep vdd pdR2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPR2DN rep vss pdR2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2E nsR2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR2F ndR2 vbn nsR2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNR2SN rep vdd ndR2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2SP rep vss ndR2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNR2DN rep vss ndR2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR2DP rep vdd ndR2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* C_rep: 3 pF (cap_mim_m3_1 38x38 um) makes rep an integrator 2*gm_trim/(s*C_rep) near the loop's
* crossover (1.4-2.3 MHz over corners, codes and window; PM >= 73 deg)
XCREP rep vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* the matching op-amp: rep non-inverting, vctrl inverting; bias lines of this pump
XOPA rep vctrl opa_out ib_cp vbn en vdd vss cp_opamp
* the dump node: held at vctrl by the follower; C_dmp 1 pF (cap_mim_m3_1 22x22 um) absorbs the
* up/down skew at each reset overlap (40 uA x 10 ps = 0.4 fC: 0.4 mV) between the follower's corrections
XDB vctrl dmp vbn vdd vss cp_buf
XCDMP dmp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- eight units, separate instances so that each draws its own mismatch ----
* (same devices as a replica unit; the steering gates are up/upb and dn/dnb, the dumps upb and dnb)
* unit 1 (group g0)
XP1E ps1 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP1F pd1 ib_cp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP1T pd1 pgate ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP1SP vctrl upb pd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP1SN vctrl up pd1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1DP dmp up pd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP1DN dmp upb pd1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1E ns1 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1F nd1 vbn ns1 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN1SN vctrl dn nd1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1SP vctrl dnb nd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN1DN dmp dnb nd1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1DP dmp dn nd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 2 (group g1)
XP2E ps2 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2F pd2 ib_cp ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP2T pd2 pgate ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP2SP vctrl upb pd2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2SN vctrl up pd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2DP dmp up pd2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP2DN dmp upb pd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2E ns2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2F nd2 vbn ns2 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN2SN vctrl dn nd2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2SP vctrl dnb nd2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN2DN dmp dnb nd2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2DP dmp dn nd2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 3 (group g1)
XP3E ps3 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3F pd3 ib_cp ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP3T pd3 pgate ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP3SP vctrl upb pd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3SN vctrl up pd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3DP dmp up pd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3DN dmp upb pd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3E ns3 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3F nd3 vbn ns3 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN3SN vctrl dn nd3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3SP vctrl dnb nd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN3DN dmp dnb nd3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3DP dmp dn nd3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 4 (group g2)
XP4E ps4 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP4F pd4 ib_cp ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP4T pd4 pgate ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP4SP vctrl upb pd4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP4SN vctrl up pd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4DP dmp up pd4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP4DN dmp upb pd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4E ns4 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4F nd4 vbn ns4 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN4SN vctrl dn nd4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4SP vctrl dnb nd4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN4DN dmp dnb nd4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4DP dmp dn nd4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 5 (group g2)
XP5E ps5 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP5F pd5 ib_cp ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP5T pd5 pgate ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP5SP vctrl upb pd5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP5SN vctrl up pd5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5DP dmp up pd5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP5DN dmp upb pd5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5E ns5 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5F nd5 vbn ns5 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN5SN vctrl dn nd5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5SP vctrl dnb nd5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN5DN dmp dnb nd5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5DP dmp dn nd5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 6 (group g2)
XP6E ps6 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP6F pd6 ib_cp ps6 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP6T pd6 pgate ps6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP6SP vctrl upb pd6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP6SN vctrl up pd6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP6DP dmp up pd6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP6DN dmp upb pd6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6E ns6 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6F nd6 vbn ns6 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN6SN vctrl dn nd6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN6SP vctrl dnb nd6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN6DN dmp dnb nd6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN6DP dmp dn nd6 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 7 (group g2)
XP7E ps7 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP7F pd7 ib_cp ps7 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP7T pd7 pgate ps7 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP7SP vctrl upb pd7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP7SN vctrl up pd7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP7DP dmp up pd7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP7DN dmp upb pd7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7E ns7 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7F nd7 vbn ns7 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN7SN vctrl dn nd7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7SP vctrl dnb nd7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN7DN dmp dnb nd7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7DP dmp dn nd7 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
* unit 8 (group g3)
XP8E ps8 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP8F pd8 ib_cp ps8 vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58
XP8T pd8 pgate ps8 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
XP8SP vctrl upb pd8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP8SN vctrl up pd8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8DP dmp up pd8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP8DN dmp upb pd8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8E ns8 g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8F nd8 vbn ns8 vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN8SN vctrl dn nd8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8SP vctrl dnb nd8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
XN8DN dmp dnb nd8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN8DP dmp dn nd8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends cp
