* FAGLO bandwidth at 100 nA
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice
.include code32.spice

* Photocurrents, AC drive on the signal pixel
ISIG pd_sig 0 dc 100n ac 1n
IREF pd_ref 0 dc 100n

.control
op
let out_v = v(out)
print out_v
ac dec 40 1k 100meg
let gain_db = vdb(out)
meas ac gain_low find gain_db at=1k
let edge = gain_low - 3
meas ac bw when gain_db=edge fall=1
let bw_mhz = bw/1e6
print bw_mhz

* Write the response for the datasheet plot
let phase_deg = 180/pi*cph(v(out))
wrdata ac_response.txt gain_db phase_deg
.endc
.end
