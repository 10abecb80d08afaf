FAGLO pixel hold delay

.param t_wake=1u

* Supply and the sleep pair, asleep at first
* The pair comes from the sleep level shifter, whose edges take a few nanoseconds.
VVDD vdd 0 {vdd}
VSLEEP sleep 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 5n} 0)
VSLEEPB sleepb 0 pwl(0 0 {t_wake} 0 {t_wake + 5n} {vdd})

* Gate switches of the core on hold and holdb
CHOLD hold 0 20f
CHOLDB holdb 0 20f

XDUT sleep sleepb hold holdb vdd 0 faglo_hold

.csparam vdd_value={vdd}

.control
let half = vdd_value/2
tran 1n 4u
meas tran sleep_fall when v(sleep)=half fall=1 > /dev/null
meas tran hold_fall when v(hold)=half fall=1 > /dev/null
let hold_delay_us = (hold_fall - sleep_fall)*1e6
print hold_delay_us
.endc
.end
