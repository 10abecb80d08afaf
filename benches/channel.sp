* FAGLO channel, self-calibrated step
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice
.param t_release=3u
.include clock.spice
.include decision.spice
.include release.spice
.include sar_cosim.spice

* Awake throughout
VPD pd_source 0 0
RPD pd_source pd 100

* Sample out at 10 ns or less through the search
* The spike and settling measures below read out between samples, so two offset sine waves on
* capacitors that nothing else sees hold the step to 6.7 to 9.3 ns while search is high.
* As at the strobes (clock.spice), the frequency follows reltol: 5.2 MHz at 1e-4, 11.2 MHz at 1e-3.
BSAMPLEA sample_a 0 V = v(search_in)*(2 + sin(2*pi*11.2e6*time))
CSAMPLEA sample_a 0 1p
BSAMPLEB sample_b 0 V = v(search_in)*(2 + cos(2*pi*11.2e6*time))
CSAMPLEB sample_b 0 1p

* Photocurrents
* Both pixels sit at 570 pA while the SAR trims, then the signal pixel steps
* to 400 pA for 80 us and to 800 pA for 60 us, over ten time constants at each level.
ISIG pd_sig 0 pwl(0 570p 20u 570p 20.1u 400p 100u 400p 100.1u 800p)
IREF pd_ref 0 570p

.control
save v(clk) v(out) v(vmid) v(cal_done) v(rst_n) v(cmp_clk) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n 160u 0 100n
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran out_400 avg v(out) from=95u to=100u
meas tran out_800 avg v(out) from=155u to=160u
meas tran vmid_level avg v(vmid) from=155u to=160u
meas tran clock_period trig v(clk) val=0.6 rise=2 targ v(clk) val=0.6 rise=3
meas tran strobe_6 when v(cmp_clk)=0.6 rise=6
meas tran strobe_7 when v(cmp_clk)=0.6 rise=7

* Measure the switching spike of the search
* The SAR moves the trim word on six rising clock edges, the 7th to the 12th, and out is
* compared with its levels just before the edge and 495 ns later, just before the strobe. The
* spike is how far out leaves the range between them, and the settling time is the last time it
* is more than 1 mV from the later level.
let spike_mv = 0
let settle_ns = 0
let k = 7
while k le 12
  meas tran search_edge when v(clk)=0.6 rise=$&k > /dev/null
  let start_time = search_edge - 5e-9
  let end_time = search_edge + 495e-9
  meas tran out_start find v(out) at=$&start_time > /dev/null
  meas tran out_final find v(out) at=$&end_time > /dev/null
  let window = (time ge search_edge) and (time le end_time)
  let above = vecmax(window*(v(out) - max(out_start, out_final)))
  let below = vecmax(window*(min(out_start, out_final) - v(out)))
  let spike_mv = max(spike_mv, 1e3*max(above, below))
  let late = window and (abs(v(out) - out_final) gt 1e-3)
  let settle_ns = max(settle_ns, 1e9*(vecmax(late*time) - search_edge))
  let k = k + 1
end
print spike_mv settle_ns
wrdata channel_waves.txt v(out) v(cal_done) v(cmp_clk) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vmid)
.endc
.end
