* FAGLO log pixel

.subckt faglo_pixel pd col sel_n hold holdb vbn vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Double-diode log load
* L = 2u keeps both diodes out of short-channel roll-off, so the slope stays (1 + kappa) VT per e-fold.
XM1 vdd vdd x vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 x x pd vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Source follower and row select
* M3 sits in its own n-well tied to its source, so the follower gain is about 0.95 with no body effect.
* W = 20u carries the 4 uA column current near weak inversion for gm/I of about 25/V, and
* L = 0.5u keeps its overlap on pd near 6 fF.
XM3 d g s s sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM4 s sel_n col col sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Gate switch, open while held
* The follower gate floats and keeps its charge while the column line moves, and comes back
* to its level when the line is restored, so pd sees no step at wake-up. One minimum unit
* keeps its channel off pd, since every femtofarad there costs about 1 % of bandwidth.
XM5 pd holdb g vss sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Half-size dummies on both sides of the gate switch
* Each takes back the channel and overlap charge that its side of the switch releases, since
* 1 fC on pd is about 10 mV.
XM6 pd hold pd vss sg13_hv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7 g hold g vss sg13_hv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Follower drain switches, open while asleep and held
* With no current the column line and the follower's source float at their levels instead of
* running down with the floating gate. The switch on the sink gate line closes as soon as
* the bias is back, so the column line is restored before the gate switch closes.
XM8 d holdb vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 d vbn vss vss sg13_hv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends faglo_pixel
