* FAGLO standby current with the SAR as kit cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include $ROOT/build/sar/faglo_sar_cells.spice
.include fixture.spice
.include clock.spice
.include sar/guard.spice

* Shunt every node with 1 Tohm
* Asleep, the pixels' follower gates and the gain stage's held nodes are tied to the rails only
* by leakage, and the operating point finds no solution without a path to ground. The shunts
* carry at most 3.6 pA a node and about 3.7 nA in all at ff_cold, which the supplies deliver,
* so the figures below overstate the standby current by that much at most. With 10 Tohm the
* operating point failed at ss_hot.
.option rshunt=1e12

* Asleep from the operating point on, after a reset
* rst_n rises at 0.2 us under pd, as after power-up, so every flop that a reset clears is
* defined, and the clock stays gated throughout.
VRST rst_source 0 pwl(0 0 0.2u 0 0.202u {vddl})
RRST rst_source rst_n 100
VTL trim_load_source 0 0
RTL trim_load_source trim_load 100
VTI trim_in_source 0 0
RTI5 trim_in_source trim_in5 100
RTI4 trim_in_source trim_in4 100
RTI3 trim_in_source trim_in3 100
RTI2 trim_in_source trim_in2 100
RTI1 trim_in_source trim_in1 100
RTI0 trim_in_source trim_in0 100
VPD pd_source 0 {vddl}
RPD pd_source pd 100

* Synthesised SAR on a logic supply of its own
VVDDLS vddl_sar_source 0 {vddl}
RVDDLS vddl_sar_source vddl_sar 1
XSAR clk rst_n cmp pd trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in cal_done_in cmp_clk_in search_in sleep_in vddl_sar 0 faglo_sar_cells

* Photocurrents
ISIG pd_sig 0 570p
IREF pd_ref 0 570p

.control
save v(sleep) v(clk) i(vvdd) i(vvddl) i(vvddls)
tran 10n 3u 0 100n

* Supply currents over two whole clock cycles
* vdd carries the bias mirror's output, and vddl the analog top's logic and the kit buffers.
let analog_current = -(i(vvdd) + i(vvddl))
let sar_current = -i(vvddls)
meas tran analog_amps avg analog_current from=1u to=3u
meas tran sar_amps avg sar_current from=1u to=3u
meas tran sleep_level min v(sleep) from=0 to=3u
let standby_analog_ua = 1e6*analog_amps
let standby_sar_ua = 1e6*sar_amps
let standby_ua = standby_analog_ua + standby_sar_ua
print standby_ua standby_analog_ua standby_sar_ua
.endc
.end
