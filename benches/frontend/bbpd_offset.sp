Bang-bang detector behind the reference buffer: offset by bisection of the flip lead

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

* offset: bisection of the lead where the decision flips, after each sign, judged 0.1 ns before the logic
* samples it as the sign cases are
* +-2.5 ps in seven halvings ends 0.04 ps wide; a flip outside the bracket fails the run
set flip_sum = 0
set flip_split = 0
foreach before 100e-12 -100e-12
  set low = -2.5e-12
  set high = 2.5e-12
  alterparam warm = $before
  repeat 7
    let middle = ($low+$high)/2
    set trial = "$&middle"
    alterparam lead = $trial
    reset
    tran 0.25p 6.2n 0 1p
    meas tran early_end find v(early) at=6.19n
    meas tran late_end find v(late) at=6.19n
    if early_end gt late_end
      set high = $trial
    else
      set low = $trial
    end
  end
  let flip = ($low+$high)/2
  if abs(flip) gt 2.45e-12
    echo "error: the flip lies outside the bisection range"
    * reading an undefined vector is an ngspice error, which voids the run
    let fail = no_such_vector
  end
  let sum = $flip_sum+flip
  let split = $flip_split+flip*$before/abs($before)
  set flip_sum = "$&sum"
  set flip_split = "$&split"
  echo "flip after warm-up lead $before s: $&flip s"
end

let offset_ps = $flip_sum/2*1e12
let hysteresis_ps = abs($flip_split)*1e12
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
.endc
.end
