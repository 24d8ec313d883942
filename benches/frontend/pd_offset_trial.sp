Detector offset trial: one reference edge from reset, lead found by bisection

* lead: the div/divb crossing ahead of the detector clock edge; cal: stimulus delay to the pins
.param lead=0 cal=0 before=0
.param tedge=60p

vdd vdd 0 {vdd}

vref ref_source 0 pwl(0 0 {tedge-10p} 0 {tedge+10p} {vdd})
rref ref_source ref_in {50*rfac}
xref vdd 0 ref_in ref_pd ref_logic refbuf
xlogic vdd 0 ref_logic ref_logic_n code_driver

vdiv_b div_source_b 0 pwl(0 {vdd} {tedge-lead+cal-10p} {vdd} {tedge-lead+cal+10p} 0)
vdiv div_source 0 pwl(0 0 {tedge-lead+cal-10p} 0 {tedge-lead+cal+10p} {vdd})
xdrive_div 0 vdd div_source_b div INVx1_ASAP7_75t_L
xdrive_divb 0 vdd div_source divb INVx1_ASAP7_75t_L
cwire_div div 0 {cwire}
cwire_divb divb 0 {cwire}

xpd vdd 0 ref_pd div divb early late bbpd
xload_early vdd 0 early early_n code_driver
xload_late vdd 0 late late_n code_driver

* the last decision: before = 1 leaves early high
.ic v(early)={vdd*before} v(late)={vdd*(1-before)}

.control
* calibration at lead 0
alterparam lead = 0
reset
tran 0.25p 0.3n 0 1p
meas tran supply find v(vdd) at=10p
let vhalf = supply/2
meas tran t_clock when v(ref_pd)=$&vhalf rise=1
let split = v(div)-v(divb)
meas tran t_cross when split=0 rise=1
let found = t_clock-t_cross
set cal = "$&found"
alterparam cal = $cal

* bisection after each last decision: +-2.5 ps in seven halvings ends 0.04 ps wide, and the bench
* refuses a flip at the bracket's edge
foreach last 1 0
  alterparam before = $last
  set low = -2.5e-12
  set high = 2.5e-12
  repeat 7
    let middle = ($low+$high)/2
    set trial = "$&middle"
    alterparam lead = $trial
    reset
    tran 0.25p 0.3n 0 1p
    meas tran early_end find v(early) at=0.29n
    meas tran late_end find v(late) at=0.29n
    if early_end gt late_end
      set high = $trial
    else
      set low = $trial
    end
  end
  let flip = ($low+$high)/2
  echo "flip $last $&flip"
end
.endc
.end
