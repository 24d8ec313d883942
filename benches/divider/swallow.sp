swallow counter alone, pout at 1.75 GHz from the prescaler's output stage
.include spice/swallow.sp

.param n=28
.param b={floor(n/4)} a={n-4*floor(n/4)}
.param b3={floor(b/8)} b2={floor(b/4)-2*floor(b/8)} b1={floor(b/2)-2*floor(b/4)} b0={b-2*floor(b/2)}
.param a1={floor(a/2)} a0={a-2*floor(a/2)}
.param tpout=571.4p
* N = 16 also holds with pout stopped high for 40 ns (sync must hold the counter statically)
.param hold={n==16 ? 40n : 0}
* release phase moves with N so the cases see different pout phases
.param release={2.3n+37p*(n-16)+hold}

* supplies: the counter alone on vdd_dut
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}

* pout: 40 ps source edges through 50 ohm and the restorer's output stage into the prescaler's output
* stage, high until the first edge
vpout pout_src 0 pulse(0 {vdd} {100p+hold} 40p 40p {tpout/2-40p} {tpout})
rpout_src pout_src pout_src_r {50*rfac}
xdrv_pout_in vdd 0 pout_src_r pout_in clock_driver ; the restorer's output stage
xdrv_pout vdd 0 pout_in poutn pout pout_buffer

* sync and code pins through the top's code drivers, which invert
* sync's source ramps over 60 ps around the release: a 15 ps ramp stopped ngspice's step at its end
* after the 40 ns hold
vsync sync_src 0 pwl(0 0 {release-30p} 0 {release+30p} {vdd})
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

xdut vdd_dut 0 pout a1 a0 b3 b2 b1 b0 sync mc div divb swallow

* loads: the detector on div and divb, its clock held low (reset) through a code driver
vref_pd ref_pd_src 0 {vdd}
xdrv_ref_pd vdd 0 ref_pd_src ref_pd code_driver
xpd vdd 0 ref_pd div divb early late bbpd

* mc into the prescaler's toggle flop: its inverter and steering pair, clock idle
xinv_mc vdd 0 mc mcb gate_inv
xtoggle_master vdd 0 0 vdd 0 vdd 0 vdd mc mcb next next_b lc_latch

* pout to the logic: its driver and one standard-cell clock pin
xpout_drv vdd 0 pout pout_n pout_driver
cpin_pout pout_n 0 0.5f

* No operating point (uic): it does not converge at ff -40 C; sync holds the counters from t = 0.
* Gear at 4 ps. The kit's RC-extracted inverter that drove pout before collapsed the step (near
* 1e-23 s) at ff at 5.7 ps. With the restorer's output stage the ff run held at 5.72 ps and collapsed
* at 8 ps (with trtol=1) at the first pout edge.
.options method=gear

* A run stops 21.5 ns in, at least 1.6 ns after the last div rise of N = 27 and 17, so the swallowed
* pout cycle that follows it is in the trace.
.control
set wr_singlescale
set wr_vecnames
foreach ratio 28 27 16 17
  alterparam n = $ratio
  reset
  if $ratio = 16
    tran 4p 60n uic
    let supply_power = -v(vdd_dut)*i(vdd_dut)
    meas tran counter_power avg supply_power from=43n to=60n
  else
    tran 4p 21.5n uic
    let supply_power = -v(vdd_dut)*i(vdd_dut)
    meas tran counter_power avg supply_power from=3n to=21.5n
  end
  wrdata swallow_{$ratio}.txt v(pout) v(sync) v(mc) v(div) v(divb)
  let power_mw = counter_power*1e3
  print power_mw
end
.endc
.end
