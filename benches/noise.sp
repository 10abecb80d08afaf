* FAGLO output noise at 100 nA
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/faglo_analog.spice
.include fixture.spice
.include code32.spice

* Photocurrents
ISIG pd_sig 0 dc 100n ac 1
IREF pd_ref 0 dc 100n

* Shot noise of each photocurrent
* A noisy resistor beside a noiseless negative one carries no net current and adds no admittance, but
* injects 4kT/R. Both are held at 27 C, so R = 2kT/(q I) = 517 kohm gives exactly 2qI at 100 nA.
RSHOTS pd_sig 0 517.0k temp=27
RSHOTSN pd_sig 0 -517.0k temp=27 noisy=0
RSHOTR pd_ref 0 517.0k temp=27
RSHOTRN pd_ref 0 -517.0k temp=27 noisy=0

.control
op
noise v(out) ISIG dec 20 100 10meg
setplot noise2
let vn_mv = onoise_total*1000
print vn_mv

* Write the output noise density for the datasheet plot
* The density is in noise1, and noise2 holds only the integrated totals.
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
