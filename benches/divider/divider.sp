divider: prescaler and swallow counter from a clock at N x 250 MHz, every ratio and a count window
.include spice/prescaler.sp
.include spice/swallow.sp
.include spice/divider.sp

* count = 1 forces A = 0 at the same clock, as in a count window
.param n=28 count=0
.param b={floor(n/4)} a={count ? 0 : n-4*floor(n/4)}
.param b3={floor(b/8)} b2={floor(b/4)-2*floor(b/8)} b1={floor(b/2)-2*floor(b/4)} b0={b-2*floor(b/2)}
.param a1={floor(a/2)} a0={a-2*floor(a/2)}
.param tclk={4n/n}
* release phase moves with N so the cases see different pout phases; each run stops 0.15 ns after
* the latest that the end of one whole div period after the first div edge can come, three in the
* count window (tstop in .control)
.param release={0.9n+37p*(n-16)+19p*count}

* supplies: the divider alone on vdd_dut, both ramped over 50 ps
vdd vdd 0 pwl(0 0 50p {vdd})
vdd_dut vdd_dut 0 pwl(0 0 50p {vdd})

* clk: 15 ps source edges through 50 ohm into the restorer's output stage, as in the prescaler bench
vclk clk_pulse 0 pulse({vdd} 0 100p 15p 15p {tclk/2-15p} {tclk})
rclk clk_pulse clk_src {50*rfac}
xdrive vdd 0 clk_src clk clock_driver ; the restorer's output stage
cwire_clk clk 0 {cwire}

* sync and code pins through the top's code drivers, which invert
vsync sync_src 0 pwl(0 0 {release} 0 {release+15p} {vdd})
xdrv_sync vdd 0 sync_src sync code_driver
vb3 b3_src 0 {vdd*(1-b3)}
vb2 b2_src 0 {vdd*(1-b2)}
vb1 b1_src 0 {vdd*(1-b1)}
vb0 b0_src 0 {vdd*(1-b0)}
va1 a1_src 0 {vdd*(1-a1)}
va0 a0_src 0 {vdd*(1-a0)}
xdrv_b3 vdd 0 b3_src b3 code_driver
xdrv_b2 vdd 0 b2_src b2 code_driver
xdrv_b1 vdd 0 b1_src b1 code_driver
xdrv_b0 vdd 0 b0_src b0 code_driver
xdrv_a1 vdd 0 a1_src a1 code_driver
xdrv_a0 vdd 0 a0_src a0 code_driver

xdut vdd_dut 0 clk a1 a0 b3 b2 b1 b0 sync div divb pout divider

* loads: the detector on div and divb, its clock held low (reset) through a code driver
vref_pd ref_pd_src 0 {vdd}
xdrv_ref_pd vdd 0 ref_pd_src ref_pd code_driver
xpd vdd 0 ref_pd div divb early late bbpd

* pout to the logic: its driver and one standard-cell clock pin
xpout_drv vdd 0 pout pout_n pout_driver
cpin_pout pout_n 0 0.5f

* No operating point (uic): it does not converge at ff -40 C; sync holds the counters from t = 0.
* Gear with trtol=1 and a step of at most 1/75.3 of the clock cycle. At 1/50.3 the Newton
* iterates of a resolving prescaler latch ran off to hundreds of volts at ff -40 C, since the
* kit's Verilog-A model has no voltage limiting, and the run stopped once they overflowed. The
* supplies ramp over 50 ps because a step on them stopped the run at power-up at N = 16 and 17.
.options method=gear trtol=1

.control
set wr_singlescale
set wr_vecnames
foreach ratio 16 17 18 19 20 21 22 23 24 25 26 27 28
  alterparam n = $ratio
  alterparam count = 0
  reset
  let ratio_n = $ratio
  let tclk = 4e-9/ratio_n
  let tstep = tclk/75.3
  let first_edge = (floor(floor(ratio_n/4)/2) + 1)*4*tclk
  let tstop = 0.9e-9 + 37e-12*(ratio_n-16) + 50e-12 + first_edge + ratio_n*tclk + 0.15e-9
  tran $&tstep $&tstop uic
  wrdata divider_{$ratio}.txt v(clk) v(pout) v(sync) v(xdut.mc) v(div) v(divb)
end
foreach ratio 27
  alterparam n = $ratio
  alterparam count = 1
  reset
  let ratio_n = $ratio
  let tclk = 4e-9/ratio_n
  let tstep = tclk/75.3
  let first_edge = (floor(floor(ratio_n/4)/2) + 1)*4*tclk
  let tstop = 0.9e-9 + 37e-12*(ratio_n-16) + 19e-12 + 50e-12 + first_edge + 3*4*floor(ratio_n/4)*tclk + 0.15e-9
  tran $&tstep $&tstop uic
  wrdata count_{$ratio}.txt v(clk) v(pout) v(sync) v(xdut.mc) v(div) v(divb)
end
.endc
.end
