FAGLO bias currents

* Supplies and the input current
VVDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* Awake
VSLEEP sleep 0 0
VSLEEPB sleepb 0 {vdd}

* OTA bias line held where the gain stage's PMOS diode sits
* Its 20u/2u diode takes 0.79 to 0.90 V at 5 uA over the corners.
VIB ib 0 {vdd - 0.85}

XDUT ibias vbn vbp ib vbu sleep sleepb vdd 0 faglo_bias

.control
op
let ib_ua = -i(vib)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbu_v = v(vbu)
print ib_ua vbn_v vbp_v vbu_v
.endc
.end
