* ----------------------------------------------------------------
* cp_opamp: two-stage Miller matching op-amp of the pump (HEIPL)
* ----------------------------------------------------------------
* Ports: inp (rep), inn (vctrl), inr (vref, in parallel with inn: the larger of the two wins),
* out (opa_out: rises when inp is above max(inn, inr)), vbn (cp's nfet bias line), vdd, vss.
* Loop through cp's replica: rep is an integrator gm_trim/(s C_rep) (C_rep to dmp, an AC ground); above the
* Miller zero 1/(2 pi Rz Cc) the op-amp is flat at Gm*Rz, so the crossover is Gm*Rz*gm_trim/(2 pi C_rep).
* After a ramp the loop's error decays with the zero's time constant Rz*Cc (0.2 us; 0.36 us before left
* rep 40-100 mV above vctrl 0.3 us after acquisition: docs/design-notes.md, "Matching loop tail").
.subckt cp_opamp inp inn inr out vbn vdd vss

* ---- input stage: split tails joined by RS (degenerated, review RR-1) ----
* nfet_01v8_lvt W=16 L=1 at 5 uA (0.31 uA/um, weak inversion): the low Vgs leaves the tails ~0.2 V with the
* inputs at 0.71 V at ss (W=4 did not); gm ~130 uS, and with RS = 230k, Gm = 1/(1/gm + RS/2) ~8 uS, while
* the full 5 uA tail slews Cc at ~2 V/us
XM1 o1 inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 d2 inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2R d2 inr s2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tails: nfet_01v8 W=8 L=8 on vbn (the W=15 L=8 diode at 10 uA): ~5.3 uA each
XT1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=250
* mirror load pfet_01v8_lvt W=8 L=4 (strong inversion, sigma(Vt) ~1.9 mV): its current mismatch over the
* degenerated Gm is the largest input offset term (W=2 L=0.5 gave ~160 mV sigma by estimate and
* 7 of 30 mismatch samples out); diode on the inn side, output o1 on the inp side
XM3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- second stage ----
* pfet_01v8_lvt W=8 L=1 at 21 uA: four times the mirror's W/L at four times its current, so o1 rests near
* d2 (with W=4 L=0.5 the thresholds parted at ff, 125 C and rep sat 72 mV below vref); W=8 on 21 uA, not
* W=4 on 10.7 uA, moves the output pole up for the smaller Cc: 62.0 against 58.0 deg at ff (opamp bench, with
* the 21 uA follower; 58.8 deg with the 63 uA one, CI run of e12d499)
XM5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet_01v8 W=32 L=8 on vbn: ~21 uA
XM6 out vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- Miller compensation with nulling resistor ----
* Rz 200k (res_high_po_0p35, ~0.91 kOhm/um): flat gain Gm*Rz ~1.6; Cc 1.0 pF (cap_mim_m3_1 22x22 um):
* zero near 0.8 MHz, Rz*Cc = 0.2 us, the matching loop's settling time constant. Cc 1.2 pF: ff lag 0.20 us
* (match_stand); Cc 0.6 pF, Rz 150k, C_rep 0.5 pF: 46 deg at ff, code 1 (zero near the crossover; opamp bench)
XRZ o1 ccm vss sky130_fd_pr__res_high_po_0p35 l=220
XCC ccm out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends cp_opamp
