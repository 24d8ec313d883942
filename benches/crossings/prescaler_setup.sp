* prescaler: mc setup time before the pout edge, by bisection, mc rising and falling
.include spice/prescaler.sp
.include spice/swallow.sp
.param fin=8e9
.param rising=1 tsource=1u

* rising = 1: mc rises from 0 (divide by 4) and the period after pout edge 8 becomes 5 input cycles
* once mc is early enough; rising = 0: mc falls from 1 (divide by 5) and that period becomes 4

* supplies: the prescaler alone on vdd_dut
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* clock as in the prescaler bench
Vclk_src clk_pulse 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Rclk_src clk_pulse clk_src {50*rfac}
xdrive vdd 0 clk_src clk clock_driver ; the restorer's output stage
Cwire_clk clk 0 {cwire}

xdut vdd_dut 0 clk mc pout prescaler

* pout load: the whole swallow counter held in sync, and the driver to the logic
xswallow vdd 0 pout 0 0 0 0 0 0 vdd swallow_mc div divb swallow
xpout_drv vdd 0 pout pout_n pout_driver
cpin_pout pout_n 0 0.5f

* mc from the swallow counter's own output stage (NOR2 into a 1-fin inverter), its input a 20 ps edge
* through 50 ohm
Vmc_src mc_pulse 0 pwl(0 {vdd*(1-rising)} {tsource} {vdd*(1-rising)} {tsource+20p} {vdd*rising})
Rmc_src mc_pulse mc_src {50*rfac}
xnor_mc vdd 0 mc_src 0 mcb gate_nor2
xinv_mc vdd 0 mcb mc gate_inv
Cwire_mc mc 0 {cwire}

* the clock frequency as a node, for the control block
Vfin fin_value 0 {fin}

* method as in the prescaler bench: gear with trtol=1 at 1/50.3 of a clock period
.option method=gear trtol=1

.control
* Values that outlive a run are kept as variables: each tran starts a new plot, and a vector of the old
* plot is not found from the new one.
set errors = 0

* clock cycle from the fin parameter; step and run length as in the prescaler bench (1/50.3 cycle)
* uic, as every run here: the swallow counter's operating point does not converge at -40 C
tran 1p 10p 0 1p uic
let found = 1/vecmax(v(fin_value))
set cycle = "$&found"
let found = $cycle/50.3
set step = "$&found"
let found = 48*$cycle
set stop = "$&found"

foreach direction 1 0
  alterparam rising = $direction

  * reference run without an mc edge: pout edge 8 and the steady period
  alterparam tsource = 1u
  reset
  tran $step $stop 0 $step uic
  meas tran supply find v(vdd) at=100p
  let found = supply/2
  set half = "$&found"
  meas tran edge8 when v(pout)=$half rise=8
  meas tran edge9 when v(pout)=$half rise=9
  let steady = (edge9 - edge8)/$cycle
  set target = "$&edge8"
  let found = edge8 + 7*$cycle
  set trial_stop = "$&found"
  echo "direction $direction: reference edge 8 at $target s, period $&steady input cycles"
  if abs(steady - 5 + $direction) gt 0.1
    echo "error: steady period of $&steady input cycles"
    let found = $errors + 1
    set errors = "$&found"
  end

  * the bracket: mc from the source at target-300 ps must be taken at edge 8, at target+50 ps it must not
  let found = $target - 300p
  set early = "$&found"
  let found = $target + 50p
  set late = "$&found"
  alterparam tsource = $early
  reset
  tran $step $trial_stop 0 $step uic
  meas tran edge8 when v(pout)=$half rise=8
  meas tran edge9 when v(pout)=$half rise=9
  meas tran mc_edge when v(mc)=$half cross=last
  let found = (edge8 - mc_edge)*1e12
  set setup = "$&found"
  let cycles = (edge9 - edge8)/$cycle
  if abs(cycles - 4 - $direction) gt 0.1
    echo "error: mc 300 ps ahead of the edge not taken (period $&cycles)"
    let found = $errors + 1
    set errors = "$&found"
  end
  if abs(edge8 - $target) gt 1p
    echo "error: pout edge 8 moved from $target to $&edge8"
    let found = $errors + 1
    set errors = "$&found"
  end
  alterparam tsource = $late
  reset
  tran $step $trial_stop 0 $step uic
  meas tran edge8 when v(pout)=$half rise=8
  meas tran edge9 when v(pout)=$half rise=9
  let cycles = (edge9 - edge8)/$cycle
  if abs(cycles - 5 + $direction) gt 0.1
    echo "error: mc 50 ps after the edge taken (period $&cycles)"
    let found = $errors + 1
    set errors = "$&found"
  end

  * eight halvings of 350 ps leave 1.4 ps; setup is kept from the latest run in which mc was taken
  repeat 8
    let found = ($early + $late)/2
    set middle = "$&found"
    alterparam tsource = $middle
    reset
    tran $step $trial_stop 0 $step uic
    meas tran edge8 when v(pout)=$half rise=8
    meas tran edge9 when v(pout)=$half rise=9
    meas tran mc_edge when v(mc)=$half cross=last
    let cycles = (edge9 - edge8)/$cycle
    if abs(cycles - 4 - $direction) lt 0.1
      set early = $middle
      let found = (edge8 - mc_edge)*1e12
      set setup = "$&found"
    else
      set late = $middle
      if abs(cycles - 5 + $direction) gt 0.1
        echo "error: period of $&cycles input cycles"
        let found = $errors + 1
        set errors = "$&found"
      end
    end
  end

  if $direction eq 1
    set setup_rise = $setup
  else
    set setup_fall = $setup
  end
  echo "direction $direction: mc at the pin $setup ps ahead of pout edge 8, source at $early s"
end

let setup_rise_ps = $setup_rise
let setup_fall_ps = $setup_fall
let setup_ps = max(setup_rise_ps, setup_fall_ps)
let pout_period_ps = 4e12*$cycle
let errors = $errors
print setup_rise_ps setup_fall_ps setup_ps pout_period_ps errors
.endc
.end
