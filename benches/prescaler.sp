* prescaler: 4/5 on every other output cycle, mc from a toggle flop on pout
.include spice/prescaler.sp
.include spice/swallow.sp
.param fin=7e9

* supplies: the prescaler alone on vdd_dut
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* clock: pulse with 15 ps edges through 50 ohm into an inverter of the restorer's output stage
Vclk_src clk_pulse 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Rclk_src clk_pulse clk_src {50*rfac}
xdrive vdd 0 clk_src clk clock_driver ; the restorer's output stage
Cwire_clk clk 0 {cwire}

xdut vdd_dut 0 clk mc pout prescaler

* load on pout: the swallow counter's flops, pout inverter and late latch, held as the counter is
* in sync (static clear) with its code pins low, and the driver to the logic with one standard-cell
* clock pin. The copy leaves out the counter's static logic (110 devices); after power-up it loads
* pout as the whole counter does (Design notes, Prescaler, "Load copy on pout").
xswallow vdd 0 pout swallow_input_copy
xpout_drv vdd 0 pout pout_n pout_driver
cpin_pout pout_n 0 0.5f

* mc: a toggle flop of two mode_latch on pout, so the modulus alternates 4, 5, 4, 5
* (the kit's DFF is an RC-extracted netlist and made the run ten times slower)
xpoutb vdd 0 pout poutb gate_inv ; minimum, clocks two latches; the cell carries its wire load
xmc_master vdd 0 poutb pout mcb mc_next mc_next_b mode_latch
xmc_slave vdd 0 pout poutb mc_next mc mcb mode_latch

* Starts from all nodes at 0 V (power-up): the swallow counter's operating point does not converge at -40 C.
* Gear with trtol=1, so the truncation error shortens the step across each clock edge, and at most 1/50.3
* of a clock period or 4 ps between edges. With the default trtol of 7 the step stayed at its limit across
* the edges and collapsed (near 1e-24 s) at ff 3.5 GHz at 1/50.3 and 1/64.3, and with trtol=1 it did so at
* 1/49.7 (5.75 ps); 1/100.3 held but took 1.7 times the CPU.
* The run stops after 88 input cycles: the first two rising pout edges are left out (one may be a
* power-up crossing), and the third came at most 11.6 cycles in at tt, ss and ff, so at least 16 whole
* periods follow.
.option method=gear trtol=1
.tran {min(1/(50.3*fin), 4p)} {88/fin} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata prescaler.txt v(clk) v(pout) v(mc) v(xdut.pclkb) v(xdut.ring_b)

* power over 14 whole output periods (seven 4 + 5 pairs)
let half = vecmax(v(vdd_dut)) / 2
meas tran power_start when v(pout)=$&half rise=4
meas tran power_stop when v(pout)=$&half rise=18
let supply = -i(vdd_dut) * v(vdd_dut)
meas tran power_w avg supply from=$&power_start to=$&power_stop
let power_mw = power_w * 1e3
print power_mw
.endc
.end
