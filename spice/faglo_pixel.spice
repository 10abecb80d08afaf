* FAGLO log pixel

.subckt faglo_pixel pd col sel_n vdd vss

* Double-diode log load
* L = 2u keeps both diodes out of short-channel roll-off, so the slope stays (1 + kappa) VT per e-fold.
XM1 vdd vdd x vss sg13_hv_nmos w=4u l=2u
XM2 x x pd vss sg13_hv_nmos w=4u l=2u

* Source follower and row select
* M3 sits in its own n-well tied to its source, so the follower gain is about 0.95 with no body effect.
* W = 20u carries the 4 uA column current near weak inversion for gm/I of about 25/V, and
* L = 0.5u keeps its overlap on pd near 6 fF.
XM3 vss pd s s sg13_hv_pmos w=20u l=0.5u
XM4 s sel_n col col sg13_hv_pmos w=10u l=0.5u

.ends faglo_pixel
