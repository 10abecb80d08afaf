Level shifter testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_level_up.spice
.option method=gear reltol=1e-4

* Supplies
* The driver and the shifter take vlogic, which the margin search lowers. The shifter has its
* own source so that its static current is read alone.
.param vlogic={vddl}
vdd vdd 0 {vdd}
vlogic_driver vddl_driver 0 {vlogic}
vlogic_shifter vddl_shifter 0 {vlogic}

* Stimulus through a kit buffer
vstim stim 0 pulse(0 {vlogic} 20n 1n 1n 79n 200n)
xdriver in stim vddl_driver 0 sg13g2_buf_2
xwire_in in 0 cparasitic c=5f

* Device under test
xdut in out outb vddl_shifter vdd 0 faglo_level_up

* Loads
* The clock copy drives the comparator's precharge gates and the longest wire, the heaviest
* load of the eight.
xload_out out 0 cparasitic c=30f
xload_outb outb 0 cparasitic c=10f

.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

.control
let vdd_half = vdd_value/2
let vddl_half = vddl_value/2
echo "level_up: transient at the corner supplies"
tran 0.02n 180n

* Check the starting state
meas tran out_start find v(out) at=1n > /dev/null
if out_start gt 0.1*vdd_value
  echo "ERROR: out starts high, the operating point is wrong"
end

* Measure delays
meas tran in_rise when v(in)=$&vddl_half rise=1 > /dev/null
meas tran out_rise when v(out)=$&vdd_half rise=1 > /dev/null
meas tran in_fall when v(in)=$&vddl_half fall=1 > /dev/null
meas tran out_fall when v(out)=$&vdd_half fall=1 > /dev/null
let t_rise_ns = (out_rise - in_rise)*1e9
let t_fall_ns = (out_fall - in_fall)*1e9

* Measure levels
meas tran out_high find v(out) at=95n > /dev/null
meas tran out_low find v(out) at=175n > /dev/null
meas tran outb_high find v(outb) at=175n > /dev/null
meas tran outb_low find v(outb) at=95n > /dev/null

* Measure static current in both states
meas tran vdd_in_high avg i(vdd) from=80n to=95n > /dev/null
meas tran vddl_in_high avg i(vlogic_shifter) from=80n to=95n > /dev/null
meas tran vdd_in_low avg i(vdd) from=160n to=175n > /dev/null
meas tran vddl_in_low avg i(vlogic_shifter) from=160n to=175n > /dev/null
let static_high = abs(vdd_in_high) + abs(vddl_in_high)
let static_low = abs(vdd_in_low) + abs(vddl_in_low)
let i_static_na = 1e9*max(static_high, static_low)

print t_rise_ns t_fall_ns out_high out_low outb_high outb_low i_static_na

* Search the lowest logic supply that still switches
* A trial passes when both outputs reach their rails within 20 ns of each stimulus edge and
* out starts low, so the search holds the delay limit too.
set low = 0.3
set high = 1.8
repeat 8
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alterparam vlogic = $trial
  reset
  tran 0.05n 180n
  meas tran start find v(out) at=19n > /dev/null
  meas tran out_set find v(out) at=40n > /dev/null
  meas tran out_clear find v(out) at=120n > /dev/null
  meas tran outb_set find v(outb) at=120n > /dev/null
  meas tran outb_clear find v(outb) at=40n > /dev/null
  let pass = (start lt 0.1*vdd_value) and (out_set gt 0.9*vdd_value)
  let pass = pass and (out_clear lt 0.1*vdd_value) and (outb_set gt 0.9*vdd_value)
  let pass = pass and (outb_clear lt 0.1*vdd_value)
  echo "level_up: vlogic $trial V, pass $&pass"
  if pass
    set high = $trial
  else
    set low = $trial
  end
end

* Report the margin
* When no trial passes, vddl_min stays at 1.8 V and the margin comes out negative.
let vddl_min = $high
let margin_mv = 1000*(vddl_value - vddl_min)
let vdd_supply = vdd_value
print vddl_min margin_mv vdd_supply
.endc
.end
