* FAGLO SAR cells through a power-up, a trim load and a sleep
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sar/faglo_sar_cells.spice
.include ../clock.spice
.include guard.spice

* Logic supply through its source impedance
VVDDL vddl_source 0 {vddl}
RVDDL vddl_source vddl 1

* Power-up rule, then code 45 loaded at the release
* rst_n rises at 0.3 us under pd and pd falls at 0.7 us, so sleep falls at 2.5 us and the code
* is loaded at 3.5 us. pd rises again at 5.7 us and falls at 6.3 us, and sleep falls at 7.5 us.
VRST rst_source 0 pwl(0 0 0.3u 0 0.302u {vddl})
RRST rst_source rst_n 100
VTL trim_load_source 0 {vddl}
RTL trim_load_source trim_load 100
VTH trim_high 0 {vddl}
VTL0 trim_low 0 0
RTI5 trim_high trim_in5 100
RTI4 trim_low trim_in4 100
RTI3 trim_high trim_in3 100
RTI2 trim_high trim_in2 100
RTI1 trim_low trim_in1 100
RTI0 trim_high trim_in0 100
VPD pd_source 0 pwl(0 {vddl} 0.7u {vddl} 0.702u 0 5.7u 0 5.702u {vddl} 6.3u {vddl} 6.302u 0)
RPD pd_source pd 100

* Comparator output toggling out of step with the clock
VCMP cmp_source 0 pulse(0 {vddl} 0.77u 2n 2n 1.1u 2.3u)
RCMP cmp_source cmp 100

* SAR and the kit buffers of its outputs
XSAR clk rst_n cmp pd trim_load trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim5_in trim4_in trim3_in trim2_in trim1_in trim0_in cal_done_in cmp_clk_in search_in sleep_in vddl 0 faglo_sar_cells
XBT5 trim5 trim5_in vddl 0 sg13g2_buf_2
XBT4 trim4 trim4_in vddl 0 sg13g2_buf_2
XBT3 trim3 trim3_in vddl 0 sg13g2_buf_2
XBT2 trim2 trim2_in vddl 0 sg13g2_buf_2
XBT1 trim1 trim1_in vddl 0 sg13g2_buf_2
XBT0 trim0 trim0_in vddl 0 sg13g2_buf_2
XBCD cal_done cal_done_in vddl 0 sg13g2_buf_2
XBSR search search_in vddl 0 sg13g2_buf_2
XBSL sleep sleep_in vddl 0 sg13g2_buf_2
XBCC cmp_clk cmp_clk_in vddl 0 sg13g2_buf_2

.control
save v(clk) v(sleep) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 8u 0 100n

* Loaded code
let code = 0
foreach bit 5 4 3 2 1 0
  meas tran level find v(trim$bit) at=5u
  if level > 0.6
    let code = code + 2^$bit
  end
end
print code

* Ends of sleep
meas tran t_awake when v(sleep)=0.6 fall=1
meas tran t_rewoken when v(sleep)=0.6 fall=2
.endc
.end
