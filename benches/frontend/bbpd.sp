Bang-bang detector behind the reference buffer: sign, resolve time and power

* lead: the div/divb crossing ahead of the detector clock edge; warm: the cycle before
* cal: the stimulus delay from source to detector pins, found by the first run
.param lead=0 warm=-100p cal=0
.param tedge=0.3n period=4n

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
vdd_pd vdd_pd 0 {vdd}

* reference, 50 ohm source with 20 ps edges
vref ref_source 0 pulse(0 {vdd} {tedge-10p} 20p 20p {period/2-20p} {period})
rref ref_source ref_in {50*rfac}
xref vdd_ref 0 ref_in ref_pd ref_logic refbuf
xlogic vdd 0 ref_logic ref_logic_n code_driver

* divider outputs, each from a kit inverter: a warm-up cycle, then the test cycle
vdiv_b div_source_b 0 pwl(0 {vdd}
+ {tedge-warm+cal-10p} {vdd} {tedge-warm+cal+10p} 0
+ {tedge+period/2-warm+cal-10p} 0 {tedge+period/2-warm+cal+10p} {vdd}
+ {tedge+period-lead+cal-10p} {vdd} {tedge+period-lead+cal+10p} 0
+ {tedge+1.5*period-lead+cal-10p} 0 {tedge+1.5*period-lead+cal+10p} {vdd})
vdiv div_source 0 pwl(0 0
+ {tedge-warm+cal-10p} 0 {tedge-warm+cal+10p} {vdd}
+ {tedge+period/2-warm+cal-10p} {vdd} {tedge+period/2-warm+cal+10p} 0
+ {tedge+period-lead+cal-10p} 0 {tedge+period-lead+cal+10p} {vdd}
+ {tedge+1.5*period-lead+cal-10p} {vdd} {tedge+1.5*period-lead+cal+10p} 0)
xdrive_div 0 vdd div_source_b div INVx1_ASAP7_75t_L
xdrive_divb 0 vdd div_source divb INVx1_ASAP7_75t_L
cwire_div div 0 {cwire}
cwire_divb divb 0 {cwire}

* detector, loaded by the code drivers' inputs
xpd vdd_pd 0 ref_pd div divb early late bbpd
xload_early vdd 0 early early_n code_driver
xload_late vdd 0 late late_n code_driver

.control
set errors = 0
set resolve = 0
set skew_error = 0

* calibration: stimulus delay to the pins
alterparam lead = 0
alterparam warm = -100e-12
reset
tran 0.25p 4.6n 0 1p
meas tran supply find v(vdd) at=0.2n
let vhalf = supply/2
meas tran t_clock when v(ref_pd)=$&vhalf rise=1 td=3.8n
let split = v(div)-v(divb)
meas tran t_cross when split=0 rise=1 td=3.8n
let found = t_clock-t_cross
set cal = "$&found"
set half = "$&vhalf"
set rail = "$&supply"
alterparam cal = $cal

* sign at each lead, after a warm-up cycle of the other sign, judged 0.1 ns before the logic samples it
* half a reference cycle after the detector clock edge: near its flip at ss the sense amplifier stalls and a
* decision can reverse 0.5 ns after the edge. The first case runs on to 8.2 ns for the power over one whole
* reference cycle with a decision.
set first = 1
foreach target 100e-12 -100e-12 5e-12 -5e-12 1e-12 -1e-12
  alterparam lead = $target
  let opposite = -100e-12*$target/abs($target)
  alterparam warm = $&opposite
  reset
  if $first
    tran 0.25p 8.2n 0 1p
    meas tran current_pd avg i(vdd_pd) from=4.2n to=8.2n
    meas tran current_ref avg i(vdd_ref) from=4.2n to=8.2n
    let power_uw = -current_pd*$rail*1e6
    let front_power_uw = -(current_pd+current_ref)*$rail*1e6
    set power = "$&power_uw"
    set front_power = "$&front_power_uw"
    set first = 0
  else
    tran 0.25p 6.2n 0 1p
  end
  meas tran t_clock when v(ref_pd)=$half rise=1 td=3.8n
  let split = v(div)-v(divb)
  meas tran t_cross when split=0 rise=1 td=3.8n
  meas tran early_end find v(early) at=6.19n
  meas tran late_end find v(late) at=6.19n
  let measured = t_clock-t_cross
  let said_early = (early_end gt 0.9*$rail)*(late_end lt 0.1*$rail)
  let said_late = (late_end gt 0.9*$rail)*(early_end lt 0.1*$rail)
  let right = (measured gt 0)*said_early+(measured lt 0)*said_late
  let count = $errors+1-right
  set errors = "$&count"
  let delay = 0
  if right
    meas tran t_early when v(early)=$half cross=LAST td=4.2n
    meas tran t_late when v(late)=$half cross=LAST td=4.2n
    let last = (t_early gt t_late)*t_early+(t_early le t_late)*t_late
    let delay = last-t_clock
  end
  let worst = (delay gt $resolve)*delay+(delay le $resolve)*$resolve
  set resolve = "$&worst"
  let miss = abs(measured-$target)
  let worst = (miss gt $skew_error)*miss+(miss le $skew_error)*$skew_error
  set skew_error = "$&worst"
  echo "lead $target s: at the pins $&measured s, early $&early_end V, late $&late_end V, resolved in $&delay s"
end

let resolve_ps = $resolve*1e12
let skew_error_ps = $skew_error*1e12
echo "sign_errors = $errors"
echo "resolve_ps = $&resolve_ps"
echo "power_uw = $power"
echo "front_power_uw = $front_power"
echo "skew_error_ps = $&skew_error_ps"
.endc
.end
