* FAGLO bias

.subckt faglo_bias ibias vbn vbp ib vbu sleep sleepb vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Input switch
* Opens ibias while asleep, so the bench's or the chip's bias current stops instead of
* being sunk to vss. About 20 mV drop at 10 uA, which the mirrors never see.
XSW ibias sleepb vbn vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reference diode for ibias, also the gate line of the column sinks
* W/L = 10u/2u at 10 uA: every NMOS mirror below shares L = 2u.
XMN0 vbn vbn vss vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS diode for the column sources
XMN1 vbp vbn vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* OTA bias, 5 uA sunk from its PMOS diode
XMN2 ib vbn vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* DAC unit reference
* 1 uA into 32 diode-connected unit stacks gives 31 nA a unit at the gate voltage vbu.
XMP2 vbu vbp vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The units are those of the DAC, each level of the stack one device of 32 fingers, written
* out for LVS in the order of the earlier unit subcircuit.
XUM1 vbu vbu u_1 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XUM2 u_1 vbu u_2 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XUM3 u_2 vbu u_3 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XUM4 u_3 vbu vss vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u

* Sleep clamps
* Every gate line is held while asleep, so no mirror conducts and none floats. vbu needs
* no clamp because its own diode stack pulls it to vss once XMP2 is off.
XCN vbn sleep vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP vbp sleepb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCI ib sleepb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends faglo_bias
