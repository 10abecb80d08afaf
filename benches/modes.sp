* FAGLO power-down and trim load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice
.include clock.spice
.include decision.spice
.include sar_cosim.spice

* Run settings, changed by the control section between runs
.param i_sig=570p
.param code_high=0
.param code_after_restart=0
.param t_restart=1
.param t_sleep=1

* Mode inputs through their source impedance, 2 ns edges
* Every run loads its code at the release at 0.1 us, so the code is in place at 2.5 us and
* both pixels keep the photocurrents of the operating point. A restart asserts rst_n for
* 50 ns and loads the second code at 5.5 us. A sleep lasts 20 us. The SAR in d_cosim does
* not always come back from a reset of the circuit with its reset code, so nothing is read
* before a load.
VRST rst_source 0 pwl(0 0 0.1u 0 0.102u {vddl} {t_restart} {vddl} {t_restart + 2n} 0
+ {t_restart + 50n} 0 {t_restart + 52n} {vddl})
RRST rst_source rst_n 100
VTL trim_load_source 0 {vddl}
RTL trim_load_source trim_load 100
VTI trim_in_source 0 pwl(0 {code_high*vddl} {t_restart} {code_high*vddl}
+ {t_restart + 2n} {code_after_restart*vddl})
RTI5 trim_in_source trim_in5 100
RTI4 trim_in_source trim_in4 100
RTI3 trim_in_source trim_in3 100
RTI2 trim_in_source trim_in2 100
RTI1 trim_in_source trim_in1 100
RTI0 trim_in_source trim_in0 100
VPD pd_source 0 pwl(0 0 {t_sleep} 0 {t_sleep + 2n} {vddl} {t_sleep + 20u} {vddl} {t_sleep + 20.002u} 0)
RPD pd_source pd 100

* Photocurrents, present from the operating point
ISIG pd_sig 0 {i_sig}
IREF pd_ref 0 570p

.control
save v(out) v(vmid) v(cal_done) v(pd) v(clk)

* Trim range at loaded codes 0 and 63, both pixels at 570 pA, with a restart between
alterparam code_high=0
alterparam code_after_restart=1
alterparam t_restart=3.4u
reset
tran 10n 6.4u 0 100n
meas tran clock_period trig v(clk) val=0.6 rise=2 targ v(clk) val=0.6 rise=3
meas tran out_code0 avg v(out) from=2.9u to=3.4u
meas tran out_code63 avg v(out) from=6.0u to=6.4u
meas tran vmid_level avg v(vmid) from=2.9u to=6.4u
wrdata modes_trim_waves.txt v(out) v(vmid) v(cal_done)

* Wake-ups from code 0 with 400 pA and from code 63 with 800 pA in the signal pixel
* A new code disturbs vbu, which settles with a time constant of about 0.8 us on the
* schematic and moves out by about 0.4 mV at first. The drawn DAC and bias settle slower, and
* at 6.45 us out still drifted 17 to 23 uV at code 63. Each run therefore sleeps only at
* 9.45 us, and the two halves of the microsecond before show its drift.
foreach signal 400 800
  alterparam i_sig = {$signal}p
  alterparam t_restart=1
  alterparam t_sleep=9.45u
  if $signal = 400
    alterparam code_high=0
    alterparam code_after_restart=0
  else
    alterparam code_high=1
    alterparam code_after_restart=1
  end
  reset
  tran 10n 40.7u 0 100n
  meas tran out_before avg v(out) from=8.45u to=9.45u
  meas tran out_first avg v(out) from=8.45u to=8.95u
  meas tran out_second avg v(out) from=8.95u to=9.45u
  meas tran t_exit when v(pd)=0.6 fall=1 td=20u
  meas tran t_done when v(cal_done)=0.6 rise=1 td=20u
  meas tran out_wake find v(out) when v(cal_done)=0.6 rise=1 td=20u
  let out_before_$signal = out_before
  let out_first_$signal = out_first
  let out_second_$signal = out_second
  let t_exit_$signal = t_exit
  let t_done_$signal = t_done
  let out_wake_$signal = out_wake
  print out_before_$signal out_first_$signal out_second_$signal out_wake_$signal t_exit_$signal t_done_$signal
  wrdata modes_wake_{$signal}_waves.txt v(out) v(cal_done) v(pd)
end
.endc
.end
