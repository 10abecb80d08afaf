FAGLO pixel wake-up after sleep
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include $ROOT/benches/fixture.spice
.option method=gear reltol=1e-4 noopiter

.param t_sleep=5u
.param t_wake=25u
.param i_sig=400p

* Code 32 awake, with sleep from a source in place of the SAR
VT5 trim5_in 0 {vddl}
VT4 trim4_in 0 0
VT3 trim3_in 0 0
VT2 trim2_in 0 0
VT1 trim1_in 0 0
VT0 trim0_in 0 0
VSR search_in 0 0
VCC cmp_clk_in 0 0
VCD cal_done_in 0 0
VSL sleep_in 0 pwl(0 0 {t_sleep} 0 {t_sleep + 1n} {vddl} {t_wake} {vddl} {t_wake + 1n} 0)

* Photocurrents
ISIG pd_sig 0 {i_sig}
IREF pd_ref 0 570p

.csparam vdd_value={vdd}
.csparam t_sleep_value={t_sleep}
.csparam t_wake_value={t_wake}

.control
let half = vdd_value/2
let t_before = t_sleep_value - 0.2u
let t_end = t_wake_value + 16u
let t_quiet = t_wake_value - 1u
let t_asleep = t_sleep_value + 10u

foreach current 400p 800p
  alterparam i_sig = $current
  reset
  save v(out) v(pd_sig) v(pd_ref) v(xdut.asleep) v(xdut.hold) v(xdut.xcore.in_sig) v(xdut.xcore.in_ref) i(vvdd)
  save v(col_sig) v(xdut.vbp) v(xdut.vbn)
  echo "pixel_wake: signal at $current, reference at 570p"
  tran 10n $&t_end 0 20n

  * Measure the settled levels before sleep
  meas tran out_before find v(out) at=$&t_before > /dev/null
  meas tran in_sig_before find v(xdut.xcore.in_sig) at=$&t_before > /dev/null
  meas tran in_ref_before find v(xdut.xcore.in_ref) at=$&t_before > /dev/null
  meas tran pd_sig_start find v(pd_sig) at=0 > /dev/null
  meas tran pd_sig_before find v(pd_sig) at=$&t_before > /dev/null
  let pd_sig_drift_uv = 1e6*(pd_sig_before - pd_sig_start)

  * Time the hold against the fall of sleep
  meas tran sleep_fall when v(xdut.asleep)=$&half fall=1 > /dev/null
  meas tran hold_fall when v(xdut.hold)=$&half fall=1 > /dev/null
  let hold_delay_us = (hold_fall - sleep_fall)*1e6

  * Check that the bias and the column line are back when the hold ends
  let t_hold_start = hold_fall - 10n
  meas tran vbp_before find v(xdut.vbp) at=$&t_before > /dev/null
  meas tran vbp_hold find v(xdut.vbp) at=$&t_hold_start > /dev/null
  meas tran vbn_before find v(xdut.vbn) at=$&t_before > /dev/null
  meas tran vbn_hold find v(xdut.vbn) at=$&t_hold_start > /dev/null
  meas tran col_before find v(col_sig) at=$&t_before > /dev/null
  meas tran col_hold find v(col_sig) at=$&t_hold_start > /dev/null
  let vbp_hold_mv = 1000*(vbp_hold - vbp_before)
  let vbn_hold_mv = 1000*(vbn_hold - vbn_before)
  let col_hold_mv = 1000*(col_hold - col_before)

  * Measure the standby current of vdd
  meas tran i_standby avg i(vvdd) from=$&t_asleep to=$&t_quiet > /dev/null
  let standby_na = -i_standby*1e9

  * Take the largest pd step from wake-up on
  let t_last = sleep_fall + 15u
  meas tran pd_sig_wake find v(pd_sig) at=$&sleep_fall > /dev/null
  meas tran pd_ref_wake find v(pd_ref) at=$&sleep_fall > /dev/null
  meas tran pd_sig_high max v(pd_sig) from=$&sleep_fall to=$&t_last > /dev/null
  meas tran pd_sig_low min v(pd_sig) from=$&sleep_fall to=$&t_last > /dev/null
  meas tran pd_ref_high max v(pd_ref) from=$&sleep_fall to=$&t_last > /dev/null
  meas tran pd_ref_low min v(pd_ref) from=$&sleep_fall to=$&t_last > /dev/null
  let pd_sig_step_mv = 1000*max(pd_sig_high - pd_sig_wake, pd_sig_wake - pd_sig_low)
  let pd_ref_step_mv = 1000*max(pd_ref_high - pd_ref_wake, pd_ref_wake - pd_ref_low)

  * Compare out, and four times the column outputs, with their levels before sleep
  foreach after 10 12 15
    let t_check = sleep_fall + $after*1u
    meas tran out_check find v(out) at=$&t_check > /dev/null
    meas tran in_sig_check find v(xdut.xcore.in_sig) at=$&t_check > /dev/null
    meas tran in_ref_check find v(xdut.xcore.in_ref) at=$&t_check > /dev/null
    let out_error = 1000*(out_check - out_before)
    let in_error = 4000*((in_ref_check - in_ref_before) - (in_sig_check - in_sig_before))
    echo "out_error_mv_{$current}_{$after}us = $&out_error"
    echo "in_error_mv_{$current}_{$after}us = $&in_error"
  end
  echo "pd_sig_step_mv_{$current} = $&pd_sig_step_mv"
  echo "pd_ref_step_mv_{$current} = $&pd_ref_step_mv"
  echo "hold_delay_us_{$current} = $&hold_delay_us"
  echo "pd_sig_drift_uv_{$current} = $&pd_sig_drift_uv"
  echo "vbp_hold_mv_{$current} = $&vbp_hold_mv"
  echo "vbn_hold_mv_{$current} = $&vbn_hold_mv"
  echo "col_hold_mv_{$current} = $&col_hold_mv"
  echo "standby_na_{$current} = $&standby_na"
  wrdata pixel_wake_{$current}.txt v(out) v(pd_sig) v(pd_ref) v(xdut.hold) v(xdut.asleep)
  destroy all
end
.endc
.end
