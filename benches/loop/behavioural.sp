Behavioural closed loop around the loop logic (d_cosim), phase domain
* Bench only, never part of the IP; benches/loop/behavioural/run.sh builds the logic, runs the cases and prints the figures

.param tref=4n f0=7e9 kfine=0.55e6 fine0=512
.param step_ps=20 step_time=17n start_error_ps=0

* Reference (rising edges at 2 ns + k tref) and ref_logic, its inverse
vref ref 0 pulse 0 1 2n 10p 10p {tref/2-10p} {tref}
aref [ref] [dref] clock_bridge
.model clock_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ainvert dref dref_logic invert
.model invert d_inverter rise_delay=1p fall_delay=1p

* Loop logic, with the count of its clock edges
alogic [dref_logic early dpout] [band4 band3 band2 band1 band0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0
+ a1 a0 q3 q2 q1 q0 sync lock lol g2 g1 g0
+ f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 tracking r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0] logic_model
* a delay of at least the 5 ps step cap, so d_cosim never cuts an accepted step back behind the logic
.model logic_model d_cosim simulation="ivlng" sim_args=["build/cosim/behavioural_lock.vvp"] delay=5p
aclocks [c7 c6 c5 c4 c3 c2 c1 c0] [vc7 vc6 vc5 vc4 vc3 vc2 vc1 vc0] level

* Fine code from the DAC controls
adac [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lock lol g2 g1 g0 early sync tracking]
+ [vt14 vt13 vt12 vt11 vt10 vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb5 vb4 vb3 vb2 vb1 vb0
+ vlock vlol vg2 vg1 vg0 vearly vsync vtracking] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=1p t_fall=1p
bcode code 0 v = 64*(v(vt14)+v(vt13)+v(vt12)+v(vt11)+v(vt10)+v(vt9)+v(vt8)+v(vt7)+v(vt6)+v(vt5)
+ +v(vt4)+v(vt3)+v(vt2)+v(vt1)+v(vt0)) + 32*v(vb5)+16*v(vb4)+8*v(vb3)+4*v(vb2)+2*v(vb1)+v(vb0)
bgear gear 0 v = 4*v(vg2)+2*v(vg1)+v(vg0)

* Ideal DCO f = f0 + kfine (fine - fine0) and ideal divide by 28: the divider's lead on the
* reference (ps) integrates the DCO's relative frequency error. The first 10 ps wait for the presets.
bfrequency offset 0 v = time < 10p ? 0 : kfine*(v(code)-fine0)/f0
alead offset lead lead_integral
.model lead_integral int(gain=1e12 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-6 out_ic={start_error_ps})

* Prescaler output for the frequency counter: f/4 at the same relative error (N = 28 has A = 0)
aprescaler offset dpout prescaler
.model prescaler d_osc cntl_array=[-0.1 0.1] freq_array=[{0.9*f0/4} {1.1*f0/4}] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* Reference phase step (the reference comes later, so the divider leads more)
vstep shift 0 pwl(0 0 {step_time} 0 {step_time+1p} {step_ps})

* Detector: phase error wrapped to half a reference period, sampled on the reference edge
berror error 0 v = v(lead)+v(shift) - tref*1e12*floor((v(lead)+v(shift))/(tref*1e12) + 0.5)
acompare [error] [ahead] sign_bridge
.model sign_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
adetect ahead dref null null early null detector
.model detector d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1p 1u 0 5p
shell mkdir -p build/behavioural
wrdata build/behavioural/lock.data v(ref) v(error) v(code) v(gear) v(vlock) v(vlol) v(vearly) v(vsync) v(vtracking)
wrdata build/behavioural/lock_clocks.data v(ref) v(vc7) v(vc6) v(vc5) v(vc4) v(vc3) v(vc2) v(vc1) v(vc0)
echo "behavioural run done"
.endc
.end
