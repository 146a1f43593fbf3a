* ------------------------------------------------------------------------------------------------
* divider_cosim bench: the RTL divider through d_cosim at 300 MHz
* ------------------------------------------------------------------------------------------------
*
* Plain ngspice deck (not a signoff bench). Run from the project root after building the
* library:   make divider-cosim && ngspice -b benches/divider_cosim.sp
* The d_cosim library is found through build/divider/divider_cosim.model.spice, a one-line
* `.model divider_cosim d_cosim(simulation="<absolute path of divider_cosim.so>")` that
* rtl/divider.mk writes next to the library; this deck includes it by a path relative to the
* project root (ngspice's working directory).
*
* One divider instance, run once for each n = 3, 4, 5, 6, 8, 9 (3 acts as 4, 9 as 8): the
* control block alters the static n pins between runs. (Six d_cosim instances in one circuit
* crash this ngspice-45, with one library or with six copies of it; one instance is what the
* top level uses.) Each run: rst_n starts high, falls at 2 ns (exercises the asynchronous
* reset) and is released at 20 ns while the clock is STOPPED (held low, as the ring is while
* en is low); the 300 MHz clock starts at 25 ns. Bridges as the design review's DR-4: adc
* thresholds at vdd/2, dac 0..vdd with out_undef = 0, 10 ps delays, 50 ps ramps.
* Figures, for each n (suffix _nN):
*   first_period_clk  fb period of the FIRST division after reset, in clock periods
*   first_rise_ps     first fb rise after the first clock edge's mid-point (fb rises on it)
*   fb_period_ns      fb period later in the run (rises 4 -> 5)
*   fb_high_ns        fb high time in that cycle
*   fb_high_clk       the same in clock periods
* Expected: period = N x 3.333 ns, high = floor(N/2) clocks, N = n clamped to 4 ... 8.
* Each figure is printed only if its measures succeeded (preset to -1, failed ones keep it).

.param vdd=1.8
.param tclk={1/300e6}

.include build/divider/divider_cosim.model.spice

vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 20n 0 20.05n {vdd})
* 300 MHz clock, first rising edge at 25 ns, 50 ps ramps
vclk clk 0 pulse(0 {vdd} 25n 50p 50p {tclk/2-50p} {tclk})
* static n pins, set by the control block before each run
vn3 pn3 0 0
vn2 pn2 0 0
vn1 pn1 0 0
vn0 pn0 0 0

.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

aadc [clk rst pn3 pn2 pn1 pn0] [dclk drst dn3 dn2 dn1 dn0] adc_half
* input array [clk rst_n n3 n2 n1 n0] = din[5:0] (see rtl/divider_cosim.sv), output [fb]
adiv [dclk drst dn3 dn2 dn1 dn0] [dfb] divider_cosim
adac [dfb] [fb] dac_rail
rl fb 0 1meg

.tran 5p 160n 0 20p

.control
set num_threads=1
let vs = 1.8
let vh = vs/2
let tc = 1/300e6
let tedge = 25e-9 + 25e-12
foreach n 3 4 5 6 8 9
  let nn = $n
  let b3 = floor(nn/8)
  let b2 = floor(nn/4) - 2*floor(nn/8)
  let b1 = floor(nn/2) - 2*floor(nn/4)
  let b0 = nn - 2*floor(nn/2)
  let v3 = b3*vs
  let v2 = b2*vs
  let v1 = b1*vs
  let v0 = b0*vs
  alter vn3 dc = $&v3
  alter vn2 dc = $&v2
  alter vn1 dc = $&v1
  alter vn0 dc = $&v0
  run
  let r1 = -1
  let r2 = -1
  let r4 = -1
  let r5 = -1
  let f4 = -1
  meas tran r1 when v(fb)=$&vh rise=1
  meas tran r2 when v(fb)=$&vh rise=2
  meas tran r4 when v(fb)=$&vh rise=4
  meas tran r5 when v(fb)=$&vh rise=5
  meas tran f4 when v(fb)=$&vh fall=4
  if r1 > 0 & r2 > 0
    let first_clk = (r2 - r1)/tc
    let first_ps = (r1 - tedge)*1e12
    echo "first_period_clk_n$n = $&first_clk"
    echo "first_rise_ps_n$n = $&first_ps"
  end
  if r4 > 0 & r5 > 0 & f4 > r4
    let per_ns = (r5 - r4)*1e9
    let high_ns = (f4 - r4)*1e9
    let high_clk = (f4 - r4)/tc
    echo "fb_period_ns_n$n = $&per_ns"
    echo "fb_high_ns_n$n = $&high_ns"
    echo "fb_high_clk_n$n = $&high_clk"
  end
end
.endc

.end
