* FAGLO StrongARM comparator

.subckt faglo_comparator inp inn clk enable cmp vdd vddl vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Reference input filter
* The vmid side gets the same 1 kohm and 0.5 pF as the channel output, so the kickback
* of the input pair lands alike on both gates and cancels.
xfilter_r inn gate_n vss rppd w=1u l=3.6u $ 0.99 kohm with its contacts
xfilter_c gate_n vss cap_cmim w=18u l=18u $ 0.49 pF

* Tail current
* The tail is not clocked, so the tail node holds still between phases. A clocked tail
* moved it by about 0.35 V at each edge and coupled that step through the gate capacitance
* of the pair into both inputs. The small steady current also keeps the drains slow.
* Its gates follow enable, which is low only while asleep.
xtail_a tail enable tail_1 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ four in series, about 1.3 uA at tt
xtail_b tail_1 enable tail_2 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtail_c tail_2 enable tail_3 vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtail_d tail_3 enable vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Input pair
xin_p drain_p inp tail vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2, 2.5 mV sigma for the pair
xin_n drain_n gate_n tail vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ square, half the overlap of 8u/2u

* Drain capacitors
* They slow the fall of the drains, so less kickback current flows through the overlap
* of the pair. Decisions still take under 200 ns at every corner.
xdrain_load_p drain_p vss cap_cmim w=4u l=4u $ 25 fF
xdrain_load_n drain_n vss cap_cmim w=4u l=4u

* Cross-coupled latch
xlatch_np latch_n latch_p drain_p vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_nn latch_p latch_n drain_n vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_pp latch_n latch_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_pn latch_p latch_n vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Precharge
* The drain switches carry the tail current while clk is low, which is the idle current.
xreset_lp latch_p clk vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_ln latch_n clk vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_dp drain_p clk vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_dn drain_n clk vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Latch node buffers
* Equal inverters isolate the latch nodes from the SR latch. Its input load depends on the
* stored state and made the comparator favour its previous decision by more than 1 mV.
xbuffer_sn set latch_n vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuffer_sp set latch_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer_cn clear latch_p vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuffer_cp clear latch_p vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch
xhold_na q_n set vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_nb q_n q vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_pa q_n_mid set vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_pb q_n q q_n_mid vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_nc q clear vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_nd q q_n vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_pc q_mid clear vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_pd q q_n q_mid vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output stage on vddl
* The gate swings to vdd while the source sits at vddl, so the PMOS is hard off for a low
* output and has only vddl of drive for a high one. A flip-flop input needs no more.
xout_p cmp q_n vddl vddl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n cmp q_n vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends faglo_comparator
