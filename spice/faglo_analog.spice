* FAGLO analog top

.include faglo_core.spice
.include faglo_bias.spice
.include faglo_dac.spice
.include faglo_level_up.spice
.include faglo_comparator.spice
.include faglo_hold.spice

.subckt faglo_analog pd_sig pd_ref sel_n col_sig col_ref ibias vmid out
+ trim5 trim4 trim3 trim2 trim1 trim0 search sleep cmp_clk cmp vdd vddl vss

* Channel core
* The loop is closed here through the feedback switch below, so fb is a separate core pin.
XCORE pd_sig pd_ref sel_n col_sig col_ref vmid_leg n p out fb ib vbp vbn hold holdb vdd vss faglo_core

* Bias
XBIAS ibias vbn vbp ib vbu bias_off bias_on vdd vss faglo_bias

* Level shifters to vdd
XL5 trim5 t5 tb5 vddl vdd vss faglo_level_up
XL4 trim4 t4 tb4 vddl vdd vss faglo_level_up
XL3 trim3 t3 tb3 vddl vdd vss faglo_level_up
XL2 trim2 t2 tb2 vddl vdd vss faglo_level_up
XL1 trim1 t1 tb1 vddl vdd vss faglo_level_up
XL0 trim0 t0 tb0 vddl vdd vss faglo_level_up
XLR search round roundb vddl vdd vss faglo_level_up
XLC cmp_clk strobe strobeb vddl vdd vss faglo_level_up
XLS sleep asleep awake vddl vdd vss faglo_level_up

* Pixel hold, released after the bias and the column lines are back
XHOLD asleep awake hold holdb vdd vss faglo_hold

* Trim DAC into the reference leg
XDAC p n t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 round roundb vbu vdd vss faglo_dac

* Comparator against midscale
XCMP out vmid strobe awake cmp vdd vddl vss faglo_comparator

* Wires between the blocks, estimated until the analog top is drawn
* From the gain stage to the comparator and on to the SAR, from the DAC to the gain stage, and
* from the bias to the DAC. The DAC's and the bias's were inside those blocks before they were
* drawn.
XWO out vss cparasitic c=20f
XWC cmp vss cparasitic c=10f
XCP p vss cparasitic c=30f $ DAC to the gain stage
XCN n vss cparasitic c=30f
XC1 vbu vss cparasitic c=20f $ bias to the DAC

* Bias clamps after the pixel hold
* The clamps follow sleep only once hold has risen, so that every gate switch is open before a
* bias line moves. The fall of sleep releases them at once, so the bias is back before hold falls.
xpark_pa bias_on asleep vdd vdd sg13_hv_pmos w=1u l=0.5u
xpark_pb bias_on hold vdd vdd sg13_hv_pmos w=1u l=0.5u
xpark_na bias_on asleep park vss sg13_hv_nmos w=1u l=0.6u
xpark_nb park hold vss vss sg13_hv_nmos w=1u l=0.6u
xpark_n bias_off bias_on vss vss sg13_hv_nmos w=1u l=0.6u
xpark_p bias_off bias_on vdd vdd sg13_hv_pmos w=2u l=0.5u

* Feedback switch, and the signal leg held at midscale while asleep
* Asleep the OTA's output stage keeps its gate charge and pulls out towards vss, which would
* drag the signal leg and its column line down while the reference leg stays at vmid. The switch
* parts the leg from out and the shunt holds it at vmid, so both legs and both column lines
* move alike. Holding out itself at vmid would feed the output stage about 7 uA from vmid.
xfeed_n out bias_on fb vss sg13_hv_nmos w=4u l=0.6u
xfeed_p out bias_off fb vdd sg13_hv_pmos w=8u l=0.5u
xrest fb bias_off vmid vss sg13_hv_nmos w=1u l=0.6u

* Matching switch in the reference leg, always on
* Both R2 strings then carry the same series resistance, about 1 kohm.
xleg_n vmid vdd vmid_leg vss sg13_hv_nmos w=4u l=0.6u
xleg_p vmid vss vmid_leg vdd sg13_hv_pmos w=8u l=0.5u

.ends faglo_analog
