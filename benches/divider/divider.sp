divider: prescaler and swallow counter from a clock at N x 250 MHz
.include spice/prescaler.sp
.include spice/swallow.sp
.include spice/divider.sp

.param n=28
.param b={floor(n/4)} a={n-4*floor(n/4)}
.param b3={floor(b/8)} b2={floor(b/4)-2*floor(b/8)} b1={floor(b/2)-2*floor(b/4)} b0={b-2*floor(b/2)}
.param a1={floor(a/2)} a0={a-2*floor(a/2)}
.param tclk={4n/n}
* release phase moves with N so the cases see different pout phases
.param release={2.1n+37p*(n-16)}

* supplies: the divider alone on vdd_dut
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}

* clk: 15 ps source edges through two kit inverters
vclk clk_src 0 pulse(0 {vdd} 100p 15p 15p {tclk/2-15p} {tclk})
xdrv_clk1 0 vdd clk_src clk_mid INVx1_ASAP7_75t_L
xdrv_clk2 0 vdd clk_mid clk INVx2_ASAP7_75t_L

* sync, high from the start, released at release
vsync sync_src 0 pwl(0 0 {release} 0 {release+15p} {vdd})
xdrv_sync 0 vdd sync_src sync INVx1_ASAP7_75t_L

* code pins, each from a kit inverter
vb3 b3_src 0 {vdd*(1-b3)}
vb2 b2_src 0 {vdd*(1-b2)}
vb1 b1_src 0 {vdd*(1-b1)}
vb0 b0_src 0 {vdd*(1-b0)}
va1 a1_src 0 {vdd*(1-a1)}
va0 a0_src 0 {vdd*(1-a0)}
xdrv_b3 0 vdd b3_src b3 INVx1_ASAP7_75t_L
xdrv_b2 0 vdd b2_src b2 INVx1_ASAP7_75t_L
xdrv_b1 0 vdd b1_src b1 INVx1_ASAP7_75t_L
xdrv_b0 0 vdd b0_src b0 INVx1_ASAP7_75t_L
xdrv_a1 0 vdd a1_src a1 INVx1_ASAP7_75t_L
xdrv_a0 0 vdd a0_src a0 INVx1_ASAP7_75t_L

xdut vdd_dut 0 clk a1 a0 b3 b2 b1 b0 sync div divb pout divider

* pout to the logic: its driver and one standard-cell clock pin
xpout_drv vdd 0 pout pout_n pout_driver
cpin_pout pout_n 0 0.5f

* loads: detector input pair on div and divb, drains precharged high as in reset
Nload_div vdd div tail 0 nmos_lvt l=20n nfin=4 ; StrongARM input device
Nload_divb vdd divb tail 0 nmos_lvt l=20n nfin=4 ; StrongARM input device
vtail tail 0 0
cwire_div div 0 {cwire}
cwire_divb divb 0 {cwire}

* no operating point (uic): it does not converge at ff -40 C; sync holds the counters from t = 0
.options method=trap

.control
set wr_singlescale
set wr_vecnames
foreach ratio 28 27 16 17
  alterparam n = $ratio
  reset
  tran 2p 22n uic
  wrdata divider_{$ratio}.txt v(clk) v(pout) v(sync) v(xdut.mc) v(div) v(divb)
  let supply_power = -v(vdd_dut)*i(vdd_dut)
  meas tran divider_power avg supply_power from=6n to=22n
  let power_mw = divider_power*1e3
  echo "* N = $ratio"
  print power_mw
end
.endc
.end
