* FAGLO gain stage loop gain, broken at the OTA output
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_core.spice
.include $ROOT/spice/faglo_bias.spice
.include $ROOT/spice/faglo_dac.spice
.include $ROOT/spice/faglo_level_up.spice
.include $ROOT/spice/faglo_comparator.spice
.include $ROOT/spice/faglo_hold.spice

.include supplies.spice

* Photocurrents
ISIG pd_sig 0 100n
IREF pd_ref 0 100n

* Analog top with the loop opened between out and fb
XCORE pd_sig pd_ref sel_n col_sig col_ref vmid n p out fb ib vbp vbn hold holdb vdd 0 faglo_core
XHOLD asleep awake hold holdb vdd 0 faglo_hold
XBIAS ibias vbn vbp ib vbu asleep awake vdd 0 faglo_bias
XDAC p n t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 round roundb vbu vdd 0 faglo_dac
XCMP out vmid strobe awake cmp vdd vddl 0 faglo_comparator
XWO out 0 cparasitic c=20f
XCP p 0 cparasitic c=30f
XCN n 0 cparasitic c=30f
XC1 vbu 0 cparasitic c=20f
CSLICE out 0 0.5p

* Code 100000 awake with the search over, through the kit buffers and level shifters
VT5 trim5_in 0 {vddl}
VTX trimx_in 0 0
XBT5 trim5 trim5_in vddl 0 sg13g2_buf_2
XBTX trimx trimx_in vddl 0 sg13g2_buf_2
XL5 trim5 t5 tb5 vddl vdd 0 faglo_level_up
XL4 trimx t4 tb4 vddl vdd 0 faglo_level_up
XL3 trimx t3 tb3 vddl vdd 0 faglo_level_up
XL2 trimx t2 tb2 vddl vdd 0 faglo_level_up
XL1 trimx t1 tb1 vddl vdd 0 faglo_level_up
XL0 trimx t0 tb0 vddl vdd 0 faglo_level_up
XLR trimx round roundb vddl vdd 0 faglo_level_up
XLC trimx strobe strobeb vddl vdd 0 faglo_level_up
XLS trimx asleep awake vddl vdd 0 faglo_level_up
XCMPLOAD cmp_load cmp vddl 0 sg13g2_buf_1

* Tian probe, a series voltage and a shunt current injection
VPROBE fb out dc 0 ac 1
IPROBE 0 out dc 0 ac 0

.control
op
let out_v = v(out)
print out_v
ac dec 40 10 1g
let tv = -v(out)/v(fb)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let ti = -(1 + i(vprobe))/i(vprobe)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity_hz/1e6
print phase_margin_deg unity_mhz
.endc
.end
