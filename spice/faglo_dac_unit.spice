* FAGLO trim DAC unit

.subckt faglo_dac_unit d g vss

* Four 0.3u/10u in series
* One 0.3u/10u device at 31 nA shows about 5.8 % current mismatch, the stack of four about 1.7 %.
XM1 d g s1 vss sg13_hv_nmos w=0.3u l=10u
XM2 s1 g s2 vss sg13_hv_nmos w=0.3u l=10u
XM3 s2 g s3 vss sg13_hv_nmos w=0.3u l=10u
XM4 s3 g vss vss sg13_hv_nmos w=0.3u l=10u

.ends faglo_dac_unit
