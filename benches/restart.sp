* FAGLO channel, reset asserted mid-search and released again
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice

.include clock.spice
.include decision.spice
.include sar_cosim.spice

* Reset through its source impedance, 2 ns edges
* Reset falls again at 7.3 us, in the second strobe, and is released at 8 us.
VRST rst_source 0 pwl(0 0 3u 0 3.002u {vddl} 7.3u {vddl} 7.302u 0 8u 0 8.002u {vddl})
RRST rst_source rst_n 100

* Awake, with no trim word to load
VPD pd_source 0 0
RPD pd_source pd 100
VTL trim_load_source 0 0
RTL trim_load_source trim_load 100
VTI trim_in_source 0 0
RTI5 trim_in_source trim_in5 100
RTI4 trim_in_source trim_in4 100
RTI3 trim_in_source trim_in3 100
RTI2 trim_in_source trim_in2 100
RTI1 trim_in_source trim_in1 100
RTI0 trim_in_source trim_in0 100

* Photocurrents
ISIG pd_sig 0 570p
IREF pd_ref 0 570p

.control
save v(clk) v(out) v(vmid) v(cal_done) v(rst_n) v(cmp_clk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 20u 0 100n

* Time the second search
meas tran t_release when v(rst_n)=0.6 rise=2
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran clock_period trig v(clk) val=0.6 rise=2 targ v(clk) val=0.6 rise=3
meas tran strobe_8 when v(cmp_clk)=0.6 rise=8
meas tran strobe_9 when v(cmp_clk)=0.6 rise=9

* Read the kept code and the residual
meas tran bit5 find v(trim5) at=19u
meas tran bit4 find v(trim4) at=19u
meas tran bit3 find v(trim3) at=19u
meas tran bit2 find v(trim2) at=19u
meas tran bit1 find v(trim1) at=19u
meas tran bit0 find v(trim0) at=19u
meas tran logic_high find v(rst_n) at=19u
meas tran out_end avg v(out) from=18u to=20u
meas tran vmid_end avg v(vmid) from=18u to=20u
.endc
.end
