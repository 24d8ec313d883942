Reference buffer from a 50 ohm source at 250 MHz

.param period=4n

vdd vdd 0 {vdd}
vdd_ref vdd_ref 0 {vdd}

vref ref_source 0 pulse(0 {vdd} 0.5n 20p 20p {period/2-20p} {period})
rref ref_source ref_in {50*rfac}
cwire_ref_in ref_in 0 {cwire}
xref vdd_ref 0 ref_in ref_pd ref_logic refbuf

* loads: the detector's clock input and the code driver to the logic
xpd vdd 0 ref_pd 0 vdd early late bbpd
xload_early vdd 0 early early_n code_driver
xload_late vdd 0 late late_n code_driver
xlogic vdd 0 ref_logic ref_logic_n code_driver

.control
tran 0.25p 9n 0 1p
meas tran supply find v(vdd) at=0.1n
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* second cycle: rising edge at 4.5 ns, falling at 6.5 ns
meas tran in_rise when v(ref_in)=$&half rise=1 td=4n
meas tran in_fall when v(ref_in)=$&half fall=1 td=4n
meas tran pd_rise when v(ref_pd)=$&half rise=1 td=4n
meas tran pd_fall when v(ref_pd)=$&half fall=1 td=4n
meas tran logic_fall when v(ref_logic)=$&half fall=1 td=4n
meas tran logic_rise when v(ref_logic)=$&half rise=1 td=4n
meas tran pd_edge trig v(ref_pd) val=$&low rise=1 td=4n targ v(ref_pd) val=$&high rise=1 td=4n
meas tran pd_high find v(ref_pd) at=5.5n
meas tran pd_low find v(ref_pd) at=7.5n
meas tran logic_high find v(ref_logic) at=7.5n
meas tran logic_low find v(ref_logic) at=5.5n
meas tran current avg i(vdd_ref) from=4.4n to=8.4n

let pd_rise_delay = pd_rise-in_rise
let pd_fall_delay = pd_fall-in_fall
let logic_rise_delay = logic_fall-in_rise
let logic_fall_delay = logic_rise-in_fall
let pd_delay_ps = 1e12*((pd_rise_delay gt pd_fall_delay)*pd_rise_delay+(pd_rise_delay le pd_fall_delay)*pd_fall_delay)
let logic_delay_ps = 1e12*((logic_rise_delay gt logic_fall_delay)*logic_rise_delay+(logic_rise_delay le logic_fall_delay)*logic_fall_delay)
let pd_edge_ps = pd_edge*1e12
let pd_in_phase = (pd_high gt 0.9*supply)*(pd_low lt 0.1*supply)*(pd_rise gt in_rise)*(pd_fall gt in_fall)
let logic_inverted = (logic_low lt 0.1*supply)*(logic_high gt 0.9*supply)*(logic_fall gt in_rise)*(logic_rise gt in_fall)
let power_uw = -current*supply*1e6
echo "pd_delay_ps = $&pd_delay_ps"
echo "logic_delay_ps = $&logic_delay_ps"
echo "pd_edge_ps = $&pd_edge_ps"
echo "pd_in_phase = $&pd_in_phase"
echo "logic_inverted = $&logic_inverted"
echo "power_uw = $&power_uw"
.endc
.end
