* FAGLO 1.2 V to 3.3 V level shifter

.subckt faglo_level_up in out outb vddl vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Input inverter on vddl
xinv_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one pull-down gate, about 10 fF
xinv_p inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull-downs
* Their gates swing only to vddl, so they keep the 0.45u minimum for drive. At 1.08 V,
* slow and 0 C they sink about 120 uA, five times what the pull-up can hold against them.
xpull_a node_a in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpull_b node_b inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cross-coupled pull-ups
xlatch_a node_a node_b vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak on purpose, 25 uA at 3.6 V
xlatch_b node_b node_a vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output inverters
* Each latch node carries one inverter, so both sides switch alike whatever the load.
xout_n out node_a vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rated length, gate swings to vdd
xout_p out node_a vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 30 fF clock load in about 1 ns
xoutb_n outb node_b vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutb_p outb node_b vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends faglo_level_up
