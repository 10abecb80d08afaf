* FAGLO supply power with the SAR as kit cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include $ROOT/build/sar/faglo_sar_cells.spice
.include fixture.spice

* Shunt every node with 1 Tohm
* The SAR's sleep flops have no reset, and the operating point leaves them asleep. Asleep,
* the pixels' follower gates and the gain stage's nodes are held only by leakage, and Newton
* fails without a path to ground. The shunts carry under 4 pA a node.
.option rshunt=1e12

.param t_release=3u
.include clock.spice
.include release.spice
.include sar/guard.spice

* Hold pd low from the start
* From the asleep operating point sleep falls at the second clock edge, and the search waits
* for the wake-up count.
VPD pd_source 0 0
RPD pd_source pd 100

* Synthesised SAR on vddl
XSAR clk rst_n cmp pd trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in cal_done_in cmp_clk_in search_in sleep_in vddl 0 faglo_sar_cells

* Photocurrents
ISIG pd_sig 0 570p
IREF pd_ref 0 570p

.control
save v(vdd_source) v(vddl_source) i(vvdd) i(vvddl) v(cal_done) v(search)
tran 10n 21u 0 100n
let supply_power = -(v(vdd_source)*i(vvdd) + v(vddl_source)*i(vvddl))

* Average over the search and over two clock cycles of idle after it
meas tran t_search when v(search)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
let idle_from = t_done + 1u
let idle_to = t_done + 3u
meas tran p_cal avg supply_power from=$&t_search to=$&t_done
meas tran p_idle avg supply_power from=$&idle_from to=$&idle_to
.endc
.end
