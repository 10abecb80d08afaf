* faglo_gain loop gain, loop broken between out and fb
.include $ROOT/spice/faglo_gain.spice
.option method=gear reltol=1e-4

* Feed supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 1.5
rreference reference vmid 100
iib ib 0 5u

* Drive the inputs as the column followers do
vsig sig 0 1.0
rsig sig in_sig 7k
vrefin refin 0 1.0
rrefin refin in_ref 7k

* Sink the centring and trim currents at midcode
isinkn n 0 1u
isinkp p 0 1u

xgain in_sig in_ref vmid n p out fb ib vdd 0 faglo_gain

* Load out with the slicer and comparator
cslicer out 0 0.5p
ccomparator out 0 20f

* Break the loop with a series voltage probe and a shunt current probe
vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
echo "operating point"
op
let idd_ua = -1e6*i(vsupply)
let out_v = v(out)
print idd_ua out_v

* Take the smallest Vds beyond Vdsat over the OTA
let margin = vector(8)
let margin[0] = abs(@n.xgain.xota.xbias.nsg13_hv_pmos[vds]) - @n.xgain.xota.xbias.nsg13_hv_pmos[vdss]
let margin[1] = abs(@n.xgain.xota.xtail.nsg13_hv_pmos[vds]) - @n.xgain.xota.xtail.nsg13_hv_pmos[vdss]
let margin[2] = abs(@n.xgain.xota.xinp.nsg13_hv_pmos[vds]) - @n.xgain.xota.xinp.nsg13_hv_pmos[vdss]
let margin[3] = abs(@n.xgain.xota.xinn.nsg13_hv_pmos[vds]) - @n.xgain.xota.xinn.nsg13_hv_pmos[vdss]
let margin[4] = @n.xgain.xota.xmirror.nsg13_hv_nmos[vds] - @n.xgain.xota.xmirror.nsg13_hv_nmos[vdss]
let margin[5] = @n.xgain.xota.xload.nsg13_hv_nmos[vds] - @n.xgain.xota.xload.nsg13_hv_nmos[vdss]
let margin[6] = @n.xgain.xota.xdrive.nsg13_hv_nmos[vds] - @n.xgain.xota.xdrive.nsg13_hv_nmos[vdss]
let margin[7] = abs(@n.xgain.xota.xsource.nsg13_hv_pmos[vds]) - @n.xgain.xota.xsource.nsg13_hv_pmos[vdss]
let sat_margin_mv = 1000*vecmin(margin)
print sat_margin_mv

echo "voltage injection"
ac dec 50 10 1g
let tv = -v(out)/v(fb)

echo "current injection"
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g
let ti = -(1 + i(vprobe))/i(vprobe)

* Combine both runs (Tian)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let unity_mhz = unity_hz/1e6
let dc_loop_db = loop_db[0]
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg unity_mhz dc_loop_db
.endc
.end
