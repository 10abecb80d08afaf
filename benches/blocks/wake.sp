* FAGLO wake-up against light
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sar_cosim.spice

.param i_ref=570p
.param ratio=1
.param i_sig={ratio*i_ref}
.param t_sleep=1m
.param t_step=1u

* Solve with KLU, and let the step grow to 1 us
* Code 32 is loaded, so the comparator is never strobed and needs no short steps. Before the
* feedback switch was added, a 1 ms sleep at 100 pA and 10 pA gave the same error with a 1 us
* limit as with 10 ns (2.986 and 3.476 mV against 2.988 and 3.480 mV) in a fifteenth of the time.
.option klu

* Clock, stopped while asleep
* The SAR's flops have nothing to do while pd is high, but every clock edge would force short
* steps. The clock runs until pd rises and starts again 0.7 us before pd falls.
VCLKA clk_early 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u 4)
VCLKB clk_source clk_early pulse(0 {vddl} {3.5u + t_sleep} 2n 2n 498n 1u)
RCLK clk_source clk 100

* Code 32 loaded at the release, then asleep from 4.2 us
* Loading the code instead of searching lets both pixels hold their currents from the
* operating point, so they need no settling before the sleep.
VRST rst_source 0 pwl(0 0 0.1u 0 0.102u {vddl})
RRST rst_source rst_n 100
VTL trim_load_source 0 {vddl}
RTL trim_load_source trim_load 100
VTH trim_high_source 0 {vddl}
RTI5 trim_high_source trim_in5 100
VTI trim_in_source 0 0
RTI4 trim_in_source trim_in4 100
RTI3 trim_in_source trim_in3 100
RTI2 trim_in_source trim_in2 100
RTI1 trim_in_source trim_in1 100
RTI0 trim_in_source trim_in0 100
VPD pd_source 0 pwl(0 0 4.2u 0 4.202u {vddl} {4.2u + t_sleep} {vddl} {4.202u + t_sleep} 0)
RPD pd_source pd 100

* Photocurrents
ISIG pd_sig 0 {i_sig}
IREF pd_ref 0 {i_ref}

.csparam t_sleep_value={t_sleep}
.csparam t_step_value={t_step}

.control
save v(out) v(cal_done) v(pd) v(pd_sig) v(pd_ref) v(col_sig) v(col_ref)
save v(xdut.xcore.xps_g) v(xdut.xcore.xpr_g)
let t_exit_nominal = 4.2u + t_sleep_value
let t_end = t_exit_nominal + 12u
let t_asleep = 24.2u
let t_last = t_exit_nominal - 0.1u
tran 10n $&t_end 0 $&t_step_value

* Settled output over the microsecond before the sleep, and its drift between the halves
meas tran out_before avg v(out) from=3.2u to=4.2u
meas tran out_first avg v(out) from=3.2u to=3.7u
meas tran out_second avg v(out) from=3.7u to=4.2u
let settle_drift_uv = 1e6*(out_second - out_first)

* Wake-up
meas tran t_exit when v(pd)=0.6 fall=1 td=$&t_last
meas tran t_done when v(cal_done)=0.6 rise=1 td=$&t_last
meas tran out_wake find v(out) when v(cal_done)=0.6 rise=1 td=$&t_last
let wake_error_mv = 1000*(out_wake - out_before)
let wake_us = 1e6*(t_done - t_exit)

* Drift of the held nodes from 20 us after the entry to the end of the sleep
let held_ms = 1000*(t_last - t_asleep)
meas tran pd_sig_start find v(pd_sig) at=$&t_asleep
meas tran pd_sig_end find v(pd_sig) at=$&t_last
meas tran pd_ref_start find v(pd_ref) at=$&t_asleep
meas tran pd_ref_end find v(pd_ref) at=$&t_last
meas tran col_sig_start find v(col_sig) at=$&t_asleep
meas tran col_sig_end find v(col_sig) at=$&t_last
meas tran col_ref_start find v(col_ref) at=$&t_asleep
meas tran col_ref_end find v(col_ref) at=$&t_last
meas tran gate_sig_start find v(xdut.xcore.xps_g) at=$&t_asleep
meas tran gate_sig_end find v(xdut.xcore.xps_g) at=$&t_last
meas tran gate_ref_start find v(xdut.xcore.xpr_g) at=$&t_asleep
meas tran gate_ref_end find v(xdut.xcore.xpr_g) at=$&t_last
let pd_sig_drift = 1000*(pd_sig_end - pd_sig_start)/held_ms
let pd_ref_drift = 1000*(pd_ref_end - pd_ref_start)/held_ms
let col_sig_drift = 1000*(col_sig_end - col_sig_start)/held_ms
let col_ref_drift = 1000*(col_ref_end - col_ref_start)/held_ms
let gate_sig_drift = 1000*(gate_sig_end - gate_sig_start)/held_ms
let gate_ref_drift = 1000*(gate_ref_end - gate_ref_start)/held_ms
print pd_sig_drift pd_ref_drift col_sig_drift col_ref_drift gate_sig_drift gate_ref_drift
let sleep_ms = 1000*t_sleep_value
print settle_drift_uv wake_error_mv wake_us sleep_ms held_ms
wrdata wake_waves.txt v(out) v(pd_sig) v(pd_ref) v(col_sig) v(col_ref) v(xdut.xcore.xps_g) v(xdut.xcore.xpr_g) v(cal_done) v(pd)
.endc
.end
