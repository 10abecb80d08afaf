* FAGLO residual offset after one trim at 10 nA
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice
.param t_release=1u
.include clock.spice
.include decision.spice
.include release.spice
.include sar_cosim.spice

* Awake throughout
VPD pd_source 0 0
RPD pd_source pd 100

* Photocurrents
* Both pixels sit at 10 nA through reset and calibration, then both step to 100 nA.
* out settles within 2 uV of its level 2 us after cal_done and 3 us after the step.
ISIG pd_sig 0 pwl(0 10n 12.5u 10n 12.6u 100n)
IREF pd_ref 0 pwl(0 10n 12.5u 10n 12.6u 100n)

.control
save v(out) v(vmid) v(cal_done) v(rst_n) v(cmp_clk)
tran 5n 16.5u 0 100n
meas tran out_reset avg v(out) from=0.5u to=0.9u
meas tran vmid_reset avg v(vmid) from=0.5u to=0.9u
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran out_10n avg v(out) from=11.5u to=12.5u
meas tran vmid_10n avg v(vmid) from=11.5u to=12.5u
meas tran out_100n avg v(out) from=15.5u to=16.5u
meas tran vmid_100n avg v(vmid) from=15.5u to=16.5u
.endc
.end
