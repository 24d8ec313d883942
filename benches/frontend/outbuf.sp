Output buffer at 7 GHz into the 30 fF clock root

.param frequency=7e9

vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}

* clock: 15 ps edges through 50 ohm into an inverter of the restorer's output stage
vclock clock_pulse 0 pulse(0 {vdd} 0 15p 15p {0.5/frequency-15p} {1/frequency})
rclock clock_pulse clock_source 50
xdrive vdd 0 clock_source restored clock_driver ; the restorer's output stage
crestored restored 0 {cwire}

xbuffer vdd_buffer 0 restored clock_root outbuf
cload clock_root 0 {30f*cfac}

.control
tran 0.25p 3n 0 0.5p
meas tran supply find v(vdd) at=0.1n
let low = 0.2*supply
let high = 0.8*supply
let half = 0.5*supply

* edges and duty after 2 ns of settling
meas tran t_up when v(clock_root)=$&half rise=1 td=2n
meas tran t_down when v(clock_root)=$&half fall=1 td=2n
meas tran t_next when v(clock_root)=$&half rise=2 td=2n
meas tran in_up when v(restored)=$&half rise=1 td=2n
meas tran in_down when v(restored)=$&half fall=1 td=2n
meas tran in_next when v(restored)=$&half rise=2 td=2n
meas tran rise_time trig v(clock_root) val=$&low rise=1 td=2n targ v(clock_root) val=$&high rise=1 td=2n
meas tran fall_time trig v(clock_root) val=$&high fall=1 td=2n targ v(clock_root) val=$&low fall=1 td=2n
meas tran current avg i(vdd_buffer) from=2n to=3n

let period = t_next-t_up
let high_time = (t_down-t_up)*(t_down gt t_up)+(t_down-t_up+period)*(t_down le t_up)
let in_period = in_next-in_up
let in_high_time = (in_down-in_up)*(in_down gt in_up)+(in_down-in_up+in_period)*(in_down le in_up)
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let duty_pct = 100*high_time/period
let duty_in_pct = 100*in_high_time/in_period
let frequency_ghz = 1e-9/period
let power_mw = -current*supply*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "frequency_ghz = $&frequency_ghz"
echo "power_mw = $&power_mw"
.endc
.end
