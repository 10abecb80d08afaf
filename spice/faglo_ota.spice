* FAGLO two-stage OTA

.subckt faglo_ota inn inp out ib vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Bias diode, one 5 uA unit
* Every PMOS mirror is built from 20u/2u units at 5 uA, so Vdsat stays
* near 0.16 V and the tail keeps 0.15 V of margin at 1.9 V input, 3.0 V, 0 C.
xbias ib ib vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Tail, two units
xtail tail ib vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Input pair on its own n-well
* 16 um2 a side gives 1.6 mV sigma (6.4 mV um), 1.9 mV with the mirror load.
xinp x inp tail tail sg13_hv_pmos w=20u l=0.8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xinn m inn tail tail sg13_hv_pmos w=20u l=0.8u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Mirror load
* Long L keeps gm at 0.44 of the pair's, so the load adds 1.1 mV sigma.
xmirror m m vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload x m vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Second stage, five units
* 10u/2u at 25 uA matches the load's Vgs, so the systematic offset is under 0.1 mV.
xdrive out x vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsource out ib vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* Miller capacitor with nulling resistor
* About 0.34 pF for 25 MHz with 0.75 pF on out. The 19.5 kohm puts the zero
* in the left half plane, about three times 1/gm of the second stage.
xnull x z vss rppd w=2u l=150u
xmiller z out cap_cmim w=15u l=15u

.ends faglo_ota
