* FAGLO column follower

.subckt faglo_column col in vbp vbn hold vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Column line source
* Matches the bias PMOS diode, so 4 uA flows into the column line and the pixel follower.
XM1 col vbp vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS follower back to near midscale
* The resistor legs return up to 5.5 uA into the follower, so the sink is 16 uA.
XM2 top col in vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM3 in vbn vss vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Follower supply switches, open while asleep and held
* The held column line would otherwise drive in_ref into vmid through the resistor leg. The
* switch on vbp restores the follower with the bias, ahead of the gate switch in the pixel.
XM4 top hold vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 top vbp vdd vdd sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

.ends faglo_column
