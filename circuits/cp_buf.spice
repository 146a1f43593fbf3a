* cp_buf: the charge pump's dump-node buffer (HEIPL). A unity-gain follower that holds the node
* dmp, into which the pump's idle sources are steered, at vctrl, so that a source's drain does
* not jump when it is steered to vctrl and no charge is shared with the loop filter (the
* technique of Lee et al., "Charge pump with perfect current matching characteristics in
* phase-locked loops", the pump of the published synthesizer).
*
* Ports:  inp  non-inverting input (vctrl)
*         out  output and inverting input (dmp)
*         vbn  NMOS bias line of cp (nfet_01v8 W=8 L=8 diode carrying 10 uA)
*         vdd vss
* One stage (five transistors): its only high-impedance node is dmp itself, loaded by C_dmp in cp,
* so the follower is stable by construction. At lock the up and down sources leave dmp together
* (the PFD's reset overlap), so dmp carries only their mismatch; the 20 uA tail covers the
* skew between them and recovers dmp after the long pulses of acquisition.
* Input range: the lvt pair needs vctrl above about 0.6 V at ss, -40 C (its tail saturated);
* the loop locks at 0.8-1.0 V at every corner (vco bench). Below that dmp drifts, which only
* matters during acquisition. With cp's en low, vbn is at vss and the buffer draws nothing.
.subckt cp_buf inp out vbn vdd vss
* input pair nfet_01v8_lvt W=10 L=1 at 10 uA each: 1 uA/um, moderate inversion (gm/ID ~18,
* lvt L=1 tt table), gm ~180 uS: follower bandwidth gm/(2 pi C_dmp) ~ 25 MHz with 1.2 pF;
* W*L = 10 um2 keeps the random offset near 3 mV (sigma)
XM1 d1 inp tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out out tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS mirror W=4 L=1 at 10 uA: vsg ~0.9 V keeps dmp's top above 1.4 V at 1.98 V; its pole
* gm/C ~ 100 uS / 70 fF ~ 230 MHz, far above the follower's bandwidth
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 2x the W=8 L=8 pump diode on vbn -> 20 uA
XM5 tl vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends cp_buf
