* ----------------------------------------------------------------
* cp: per-bit current-steering charge pump, op-amp matched (HEIPL)
* ----------------------------------------------------------------
* Reasons for the architecture: docs/design-notes.md, "Charge pump, its op-amp and the bias".
.subckt cp up upb dn dnb icp0 icp1 icp2 en ib_cp vctrl opa_out pgate vdd vss

* ---- code logic (static CMOS, min size 0.42/0.15 nfet, 0.84/0.15 pfet; 1.26 in series stacks) ----
* groups of 1, 2, 4, 1 units: gX = icpX | z for X = 0..2, g3 = z, with z = !(icp0 | icp1 | icp2)
* (code 0 = all four groups, 8 units); gXb drives the group's up enable, gX its down enable
* z (node g3) as a pseudo-nmos NOR3: a weak always-on pfet_01v8 W=0.42 L=8 (~0.5 uA when a pin is
* high, i.e. at every code but 0) against three min nfets; saves two devices of the 110 budget
XLZP g3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLZN1 g3 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLZN2 g3 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLZN3 g3 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3P g3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL3N g3b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g0b = !(icp0 | z) (NOR2), g0 = !g0b
XL0P1 m0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL0P2 g0b g3 m0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL0N1 g0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL0N2 g0b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL0IP g0 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL0IN g0 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g1b = !(icp1 | z) (NOR2), g1 = !g1b
XL1P1 m1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL1P2 g1b g3 m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL1N1 g1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1N2 g1b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1IP g1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1IN g1 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* g2b = !(icp2 | z) (NOR2), g2 = !g2b
XL2P1 m2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL2P2 g2b g3 m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XL2N1 g2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2N2 g2b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2IP g2 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2IN g2 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enb = !en
XLEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- bias (alive while en is low: only the units' cascode gates are switched) ----
* vbp: pfet_01v8_lvt diode W=104 L=8 at the bench's 10 uA (0.1 uA/um: vsg 0.83 / 0.65 / 0.43 V at ss / tt / ff,
* operating points of a probe run): the up sources copy it; W=104 (not 52) cuts Vdsat by 1.4 for the 0.5 V
* of up headroom
XBD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=8 ad=30.16 as=30.16 pd=208.6 ps=208.6
* ib_cp (the pin) = vcp, the up cascodes' gate: vbp - 10 uA x RBP (~0.22 V); the source drains then sit
* ~0.25 V below vdd, leaving the cascode and switch ~0.25 V at the top of the window (ib_cp >= 0.5 V at ss)
XRBP vbp ib_cp vss sky130_fd_pr__res_high_po_0p35 l=24
* vbn: copy of the 10 uA into an nfet_01v8 W=15 L=8 diode (0.67 uA/um; W=15, not 16, makes up for the
* units' lower Vds: code 4 gave 37.7 uA with W=16 L=8 copies of a W=16 diode, cp bench at tt); vcn, the down
* cascodes' gate, is 10 uA x RCN (~0.36 V) above it
XBC vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=8 ad=30.16 as=30.16 pd=208.6 ps=208.6
XRCN vcn vbn vss sky130_fd_pr__res_high_po_0p35 l=40
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=8 ad=4.35 as=4.35 pd=30.58 ps=30.58
* the units' cascode gates follow en: vcpu = en ? ib_cp : vdd, vcnu = en ? vcn : vss (units off while en
* is low; the replica keeps its own gates, so the matching loop runs and holds rep at vref)
XGPN vcpu en ib_cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGPP vcpu en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGNP vcnu enb vcn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGNN vcnu enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2 pF on each cascode bias line where it is made (cap_mim_m3_1 32x32 um): the switched nodes swing ~0.3 V
* at each steering event and kick the cascode gates through Cgd; undecoupled, the lines (~50 kOhm) took
* nanoseconds to recover (pfd_cp gain 45 uA at tt). Not on the gated lines vcpu, vcnu themselves: 1 pF there
* had to be charged through the pass devices from ib_cp and vcn at each enable, upset the replica and railed
* pgate (1.73 V at tt, scratch ramp transient)
XCVCP ib_cp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCVCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vref (0.77 / 0.75 / 0.74 V at ss / tt / ff, stand-in runs, build/sim-match): the op-amp compares rep with
* max(vctrl, vref), so the loop stays closed and matched while vctrl is low (review RR-2). Bounds: its nfet
* pair's tails need ~0.2 V at ss (below, they reach triode, shunt RS and multiply Gm), and vref must sit
* well below the lock point (0.87-0.94 V at every corner), where the parallel input still adds
* nVt ln(1 + exp((vref - vctrl)/nVt)) to the comparison (0.44 VDD put ff's vref 65 mV under it: rep
* 12.5 mV above vctrl, lock run). A threshold, not a fraction of VDD: high when cold and slow, low when
* hot and fast, as the input pair's own Vgs is. ~200k from vdd, 4.3-6.2 uA
XRV1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=219
* nfet_01v8 diode W=3.5 L=4 at ~1.5 uA/um (table nfet_01v8_tt_1v80_27, L=4: 0.5 uA/um at Vgs 0.70 V);
* W=4 gave 0.76 V at ss and 43 deg at code 0, vctrl 0.5 V (crossover 20 MHz, opamp bench at ss, Cc 1 pF);
* W=3 gave 0.77 V at tt, rep 3.9 mV above vctrl (match_stand at tt)
XVD vref vref vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- replica unit (one unit; always on; drains on rep) ----
* the same devices as a one-unit group, enables and switches held on, so that its cascode drains sit
* where a unit's do (the switch drops reach 0.1-0.4 V at ss) and the matching does not rest on the
* cascodes' output resistance
XRPE sur vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPF aur vbp sur vdd sky130_fd_pr__pfet_01v8_lvt w=94 l=8 ad=27.26 as=27.26 pd=188.6 ps=188.6
XRPT aur pgate sur vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRPC pur ib_cp aur vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPSP rep vss pur vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
XRPSN rep vdd pur vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRNE sdr vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRNS bdr vbn sdr vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRNC pnr vcn bdr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNSN rep vdd pnr vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* C_rep 0.9 pF (cap_mim_m3_1 21x21 um) to dmp, not to ground: dmp follows vctrl, so rep is carried along
* with vctrl's ramps without trim current and pgate no longer winds up during acquisition (0.5 pF to
* ground, Cc 2.4 pF: matched 1.34 us after acquisition, match_stand at tt; 1.74 us in the lock run).
* 0.9 pF, not 0.5: more of rep's capacitance on dmp (tt lag 0.06 against 0.30 us at Cc 0.6 pF, match_stand)
XCREP rep dmp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* the units' trim gates (pgu) follow pgate through 150k (res_high_po_0p35, ~0.91 kOhm/um; with their ~0.8 pF
* a 1.3 MHz low-pass): above it only the replica's trim answers the op-amp. At code 0 with vctrl below vref the
* eight units' trim current reaches rep through dmp and C_rep wherever the follower lets dmp go (ss: from
* ~1 MHz), which put the matching loop's crossover at 12-17 MHz; on the drawn pump the op-amp's node
* capacitance left 10-32 deg there (opamp bench, ss). With the feed: 68.6 / 75.6 / 60.0 deg at tt / ss / ff
* over the window and codes 1, 4, 0 (drawn pump, CI run of 5361ee5; design notes)
XRPG pgate pgu vss sky130_fd_pr__res_high_po_0p35 l=165
* the matching op-amp: rep non-inverting; vctrl and vref inverting (the larger wins)
XOPA rep vctrl vref opa_out vbn vdd vss cp_opamp
* dump node held at vctrl by the follower; C_dmp 4 pF (cap_mim_m3_1 45x45 um): the follower's dominant pole
* (crossover 0.9-7 MHz over corners, codes and window; margin >= 85.8 deg with the 63 uA follower, CI run of e12d499), and 40 uA x 300 ps
* moves dmp only 3 mV while a long up or down pulse takes half its load away
XDB vctrl dmp vbn vdd vss cp_buf
XCDMP dmp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* ---- PFD line loads ----
* the switches load up, upb, dn, dnb unequally (18.8, 9.6, 3.5, 5.5 fF at code 0, idle, tt: AC run);
* MIM caps bring each line near 19 fF, so that the PFD's identical drivers give matched edges
* (with bare loads dn rose 17 ps before up at the pump: -0.7 fC a cycle, pfd_cp at tt). The up nfets at
* L = 0.5 load up and upb more, and this is not padded: the zero-offset charge is set by the switches'
* dead zones, not by the edges' skew (design notes, "Static phase offset")
XCLUB upb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCLDN dn vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XCLDB dnb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* ---- unit groups: one set of devices a group, widths in proportion to its units ----
* each group device is one device of k fingers of the unit width (nf = k): the kit's models bin by finger
* width, so a group and the replica share one bin (k x W in one finger gave 1.3-2 % of mismatch)
* up:   enable pfet_01v8 W=16/unit L=0.35 (drop ~8 mV; L=0.35 leaks little when off at ff, 125 C)
*       fixed source pfet_01v8_lvt W=94/unit L=8 (0.904 of the diode) || trim pfet_01v8_lvt W=3/unit L=4 on pgu
*       cascode pfet_01v8_lvt W=6/unit L=0.5 on vcpu; switched node pu (~18 fF at group 2, estimated)
*       switches: transmission gates pfet_01v8_lvt 0.8/unit L=0.35 || nfet_01v8_lvt 0.42/unit, L=0.5, to vctrl (up) or dmp
*       (the nfets at L=0.5, not 0.15: at ff they cut the up pulse's charge by ~70 ps of its width against
*       ~4 ps at ss, where the dn side is nfet-only; the zero-offset net charge flipped sign from ss to ff;
*       design notes, "Static phase offset")
* down: enable nfet_01v8 W=3/unit L=0.25; source nfet_01v8 W=16/unit L=8 on vbn; cascode nfet_01v8 W=2/unit
*       L=0.5 on vcnu; switched node pn; switches nfet_01v8_lvt W=0.6/unit L=0.15 to vctrl (dn) or dmp (one
*       device covers the window: at high vctrl it runs saturated and pn settles ~0.35 V lower, where the
*       source and cascode still have room)
* group 0: 1 unit (10 uA)
XPE0 su0 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPF0 au0 vbp su0 vdd sky130_fd_pr__pfet_01v8_lvt w=94 l=8 ad=27.26 as=27.26 pd=188.6 ps=188.6
XPT0 au0 pgu su0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC0 pu0 vcpu au0 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOP0 vctrl upb pu0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPON0 vctrl up pu0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP0 dmp up pu0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPDN0 dmp upb pu0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE0 sd0 g0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS0 bd0 vbn sd0 vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC0 pn0 vcnu bd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNON0 vctrl dn pn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNDN0 dmp dnb pn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* group 1: 2 units (20 uA)
XPE1 su1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
XPF1 au1 vbp su1 vdd sky130_fd_pr__pfet_01v8_lvt w=188 l=8 nf=2 ad=40.89 as=40.89 pd=282.9 ps=282.9
XPT1 au1 pgu su1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XPC1 pu1 vcpu au1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
XPOP1 vctrl upb pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 nf=2 ad=0.348 as=0.348 pd=3.27 ps=3.27
XPON1 vctrl up pu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=2 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
XPDP1 dmp up pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 nf=2 ad=0.348 as=0.348 pd=3.27 ps=3.27
XPDN1 dmp upb pu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=2 ad=0.1827 as=0.1827 pd=2.13 ps=2.13
XNE1 sd1 g1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XNS1 bd1 vbn sd1 vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
XNC1 pn1 vcnu bd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XNON1 vctrl dn pn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=2 ad=0.261 as=0.261 pd=2.67 ps=2.67
XNDN1 dmp dnb pn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=2 ad=0.261 as=0.261 pd=2.67 ps=2.67
* group 2: 4 units (40 uA)
XPE2 su2 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.35 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
XPF2 au2 vbp su2 vdd sky130_fd_pr__pfet_01v8_lvt w=376 l=8 nf=4 ad=68.15 as=68.15 pd=471.5 ps=471.5
XPT2 au2 pgu su2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
XPC2 pu2 vcpu au2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45
XPOP2 vctrl upb pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=4 ad=0.58 as=0.58 pd=5.45 ps=5.45
XPON2 vctrl up pu2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=4 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
XPDP2 dmp up pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=4 ad=0.58 as=0.58 pd=5.45 ps=5.45
XPDN2 dmp upb pu2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=4 ad=0.3045 as=0.3045 pd=3.55 ps=3.55
XNE2 sd2 g2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
XNS2 bd2 vbn sd2 vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=4 ad=11.6 as=11.6 pd=81.45 ps=81.45
XNC2 pn2 vcnu bd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XNON2 vctrl dn pn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.45 ps=4.45
XNDN2 dmp dnb pn2 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.45 ps=4.45
* group 3: 1 unit (10 uA)
XPE3 su3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPF3 au3 vbp su3 vdd sky130_fd_pr__pfet_01v8_lvt w=94 l=8 ad=27.26 as=27.26 pd=188.6 ps=188.6
XPT3 au3 pgu su3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC3 pu3 vcpu au3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOP3 vctrl upb pu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPON3 vctrl up pu3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDP3 dmp up pu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPDN3 dmp upb pu3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE3 sd3 g3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS3 bd3 vbn sd3 vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC3 pn3 vcnu bd3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNON3 vctrl dn pn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNDN3 dmp dnb pn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends cp
