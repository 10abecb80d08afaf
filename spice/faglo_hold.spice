* FAGLO pixel hold timing

.subckt faglo_hold sleep sleepb hold holdb vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Reset the timing node while asleep
xreset ramp sleep vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Charge it slowly once awake
* A long, narrow PMOS with its gate on sleep gives a fraction of a microampere, and nothing
* flows while asleep.
xcharge ramp sleep vdd vdd sg13_hv_pmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtiming ramp vss cap_cmim w=14u l=14u

* Hold while asleep or until the ramp crosses
xnand_pa late ramp vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pb late sleepb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_na late ramp stack vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_nb stack sleepb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive the switch lines
* Two inverters sharpen the edge, so the switches and their dummies change together.
xinvb_n holdb late vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvb_p holdb late vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv_n hold holdb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_p hold holdb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends faglo_hold
