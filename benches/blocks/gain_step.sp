* faglo_gain step response, 80 mV at out
.include $ROOT/spice/faglo_gain.spice
.option method=gear reltol=1e-4

* Feed supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.5
rreference reference vmid 100
iib ib 0 5u

* Drive the inputs as the column followers do
* The 7 kohm drive takes about a sixth of the source step, so the source
* moves 23.5 mV to give 20 mV at in_sig.
vsig sig 0 pwl(0 1.0 1u 1.0 1.01u 0.9765 2.5u 0.9765 2.51u 1.0)
rsig sig in_sig 7k
vrefin refin 0 1.0
rrefin refin in_ref 7k

* Sink the centring and trim currents at midcode
isinkn n 0 1u
isinkp p 0 1u

xgain in_sig in_ref vmid n p out out ib vdd 0 faglo_gain

* Load out with the slicer and comparator
cslicer out 0 0.5p
ccomparator out 0 20f

.control
save out in_sig
echo "transient"
tran 1n 4u 0 2n

* Read the settled levels before each edge
meas tran out_start find v(out) at=0.99u
meas tran in_start find v(in_sig) at=0.99u
meas tran out_high find v(out) at=2.49u
meas tran in_low find v(in_sig) at=2.49u
meas tran out_end find v(out) at=3.99u
let gain = (out_high - out_start)/(in_start - in_low)
let step_mv = 1000*(out_high - out_start)

* Time the last exit from the 2.5 mV band after each edge
let error_rise = abs(v(out) - out_high)
let error_fall = abs(v(out) - out_end)
meas tran exit_rise when error_rise=2.5m cross=last from=1u to=2.49u
meas tran exit_fall when error_fall=2.5m cross=last from=2.5u to=3.99u
let settle_rise_ns = 1e9*(exit_rise - 1u)
let settle_fall_ns = 1e9*(exit_fall - 2.5u)
let settle_ns = max(settle_rise_ns, settle_fall_ns)
print gain step_mv settle_rise_ns settle_fall_ns settle_ns
.endc
.end
