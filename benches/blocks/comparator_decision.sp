Comparator decision time at 1 mV
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_level_up.spice
.include $ROOT/spice/faglo_comparator.spice

* Simulator options
* trtol is tightened from 7 as in the ten-strobe bench, where a mismatch sample stopped on a
* too small timestep while the SR latch flipped.
.option method=gear reltol=1e-4 trtol=1

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* Clock through a kit buffer and the level shifter
* Precharge while low, evaluate while high, 1 us period, first strobe at 500 ns.
vclock clock_logic 0 pulse(0 {vddl} 499.5n 1n 1n 499n 1u)
xclock_buffer clock_buffered clock_logic vddl 0 sg13g2_buf_2
xclock_shift clock_buffered clk clk_unused vddl vdd 0 faglo_level_up
xclock_wire clk 0 cparasitic c=10f

* Channel output model
* 1 kohm and 0.5 pF stand for the gain stage. The input moves 250 ns into each precharge.
* Strobe differences in mV: +250 -1 +1.
vsignal signal 0 pwl(0 1.75 1250n 1.75 1251n 1.499 2250n 1.499 2251n 1.501)
rsource signal inp 1k
xload inp 0 cparasitic c=500f

* Midscale reference
vmid reference 0 1.5
rmid reference inn 50

* Device under test and flip-flop load
xdut inp inn clk vdd cmp vdd vddl 0 faglo_comparator
xwire_cmp cmp 0 cparasitic c=5f
xflop sample sample_n 0 cmp vddl vddl 0 sg13g2_dfrbp_1

.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

.control
save clk cmp xdut.set xdut.clear
let vdd_half = vdd_value/2
let vddl_half = vddl_value/2
echo "comparator_decision: three strobes"
tran 1n 3.2u

* Time the two 1 mV strobes at the SR latch
* The decision is taken when the first latch buffer output (set or clear) rises through half
* of vdd, whichever way the comparator decides, so the figure does not depend on the sign of
* the block's own offset. A strobe with no decision shows as 490 ns.
compose expect values 1 0 1
let decision_ns = 0
let k = 1
while k lt 3
  let n = k + 1
  let expected = expect[k]
  meas tran edge when v(clk)=$&vdd_half rise=$&n > /dev/null
  let sample_time = edge + 490e-9
  meas tran decided find v(cmp) at=$&sample_time > /dev/null
  let window = (time ge edge) and (time le sample_time)
  let resolved = window and ((v(xdut.set) gt vdd_half) or (v(xdut.clear) gt vdd_half))
  let delay = 1e9*(vecmin(resolved*time + (1 - resolved)*sample_time) - edge)
  let decision_ns = max(decision_ns, delay)
  let decision = decided gt vddl_half
  echo "comparator_decision: strobe $&k, cmp $&decision for $&expected, resolved after $&delay ns"
  let k = k + 1
end

print decision_ns
.endc
.end
