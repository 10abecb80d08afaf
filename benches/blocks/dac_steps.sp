Trim DAC step error over all 64 codes

* Supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* Unit reference
* 1 uA into 32 diode-connected unit stacks, as the bias block sets vbu.
iref vdd vbu 1u
xr1 vbu vbu r1 0 sg13_hv_nmos w=9.6u l=10u ng=32
xr2 r1 vbu r2 0 sg13_hv_nmos w=9.6u l=10u ng=32
xr3 r2 vbu r3 0 sg13_hv_nmos w=9.6u l=10u ng=32
xr4 r3 vbu 0 0 sg13_hv_nmos w=9.6u l=10u ng=32

* Switch gates at the level shifters' levels, code 0, search over
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vb5 trimb5 0 {vdd}
vb4 trimb4 0 {vdd}
vb3 trimb3 0 {vdd}
vb2 trimb2 0 {vdd}
vb1 trimb1 0 {vdd}
vb0 trimb0 0 {vdd}
vs search 0 0
vsb searchb 0 {vdd}

* Device under test
* p and n sit at their operating point in the channel, about 1.27 V at tt.
xdut p n trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 search searchb vbu vdd 0 faglo_dac
vp p 0 1.27
vn n 0 1.27

.csparam high={vdd}

.control
echo "dac_steps: code 0"
op
let sink = -i(vp)
set base = "$&sink"

* Take each bit's current on its own
* Each op opens a new plot, so the currents are carried as strings.
echo "dac_steps: bit 5"
alter vt5 dc = $&high
alter vb5 dc = 0
op
let sink = -i(vp)
set bit5 = "$&sink"
alter vt5 dc = 0
alter vb5 dc = $&high
echo "dac_steps: bit 4"
alter vt4 dc = $&high
alter vb4 dc = 0
op
let sink = -i(vp)
set bit4 = "$&sink"
alter vt4 dc = 0
alter vb4 dc = $&high
echo "dac_steps: bit 3"
alter vt3 dc = $&high
alter vb3 dc = 0
op
let sink = -i(vp)
set bit3 = "$&sink"
alter vt3 dc = 0
alter vb3 dc = $&high
echo "dac_steps: bit 2"
alter vt2 dc = $&high
alter vb2 dc = 0
op
let sink = -i(vp)
set bit2 = "$&sink"
alter vt2 dc = 0
alter vb2 dc = $&high
echo "dac_steps: bit 1"
alter vt1 dc = $&high
alter vb1 dc = 0
op
let sink = -i(vp)
set bit1 = "$&sink"
alter vt1 dc = 0
alter vb1 dc = $&high
echo "dac_steps: bit 0"
alter vt0 dc = $&high
alter vb0 dc = 0
op
let sink = -i(vp)
set bit0 = "$&sink"

* Build all 64 codes from the bits
let base = $base
let weight5 = $bit5 - base
let weight4 = $bit4 - base
let weight3 = $bit3 - base
let weight2 = $bit2 - base
let weight1 = $bit1 - base
let weight0 = $bit0 - base
let codes = vector(64)
let current = base + weight0 * (codes - 2 * floor(codes / 2))
let current = current + weight1 * (floor(codes / 2) - 2 * floor(codes / 4))
let current = current + weight2 * (floor(codes / 4) - 2 * floor(codes / 8))
let current = current + weight3 * (floor(codes / 8) - 2 * floor(codes / 16))
let current = current + weight4 * (floor(codes / 16) - 2 * floor(codes / 32))
let current = current + weight5 * floor(codes / 32)

* Judge each step against the end-point LSB
let lsb = (current[63] - current[0]) / 63
let error = abs((current[1,63] - current[0,62]) / lsb - 1)
let step_error_lsb = vecmax(error)
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
