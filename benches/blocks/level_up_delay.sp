Level shifter delay testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* Stimulus through a kit buffer
vstim stim 0 pulse(0 {vddl} 20n 1n 1n 79n 200n)
xdriver in stim vddl 0 sg13g2_buf_2

* Device under test with the strobe's load
xdut in out outb vddl vdd 0 faglo_level_up
xload_out out 0 cparasitic c=30f
xload_outb outb 0 cparasitic c=10f

.csparam vdd_value={vdd}
.csparam vddl_value={vddl}

.control
let vdd_half = vdd_value/2
let vddl_half = vddl_value/2
tran 0.02n 180n

* Measure both delays
meas tran in_rise when v(in)=$&vddl_half rise=1
meas tran out_rise when v(out)=$&vdd_half rise=1
meas tran in_fall when v(in)=$&vddl_half fall=1
meas tran out_fall when v(out)=$&vdd_half fall=1
let t_rise_ns = (out_rise - in_rise)*1e9
let t_fall_ns = (out_fall - in_fall)*1e9
let delay_ns = max(t_rise_ns, t_fall_ns)
print t_rise_ns t_fall_ns delay_ns
.endc
.end
