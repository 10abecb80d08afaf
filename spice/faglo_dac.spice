* FAGLO trim DAC

.subckt faglo_dac p n trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ search searchb vbu vdd vss

* Junctions are the kit's own estimates, written out. The kit draws a device's mismatch in
* another branch of its model when they are given, and the extracted netlist gives them, so
* the schematic does too and each seed draws alike in both.

* Steering switches
* Each bit's current goes to p when set and to vdd otherwise, so the units never turn off.
* L = 0.6u and 0.5u because the gates swing rail to rail on vdd.
XS5P p trim5 c5 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5D d5 trimb5 e5 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4P p trim4 c4 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4D d4 trimb4 e4 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P p trim3 c3 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3D d3 trimb3 e3 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2P p trim2 c2 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2D d2 trimb2 e2 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1P p trim1 c1 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1D d1 trimb1 e1 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0P p trim0 c0 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0D d0 trimb0 e0 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Unit stacks
* A unit is four 0.3u/10u devices in series from its drain to vss, all gates on vbu. One
* 0.3u/10u device at 31 nA shows about 5.8 % current mismatch, the stack of four about 1.7 %.
* The parallel units of one group are the fingers of one device at each level of the stack,
* with their inner nodes strapped together, so each finger keeps the 0.3u width and the kit
* scales the threshold and mobility mismatch by the whole area. Its 3 nm width term is drawn
* once a device, so the DNL spread comes out 15 to 25 % lower than with separate stacks. A
* multiplier m would copy one 0.3u width draw into every unit and double the spread of a
* 32-unit bit. The junctions are those of separate unit stacks, 0.102p and 1.28u a finger.
* Widths are written out so that LVS reads them, and the devices keep the order of the
* earlier unit subcircuit, so each seed draws the same mismatch.

* Binary bits, 32 to 1 units
XB5M1 d5 vbu b5_1 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XB5M2 b5_1 vbu b5_2 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XB5M3 b5_2 vbu b5_3 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XB5M4 b5_3 vbu vss vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XB4M1 d4 vbu b4_1 vss sg13_hv_nmos w=4.8u l=10u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XB4M2 b4_1 vbu b4_2 vss sg13_hv_nmos w=4.8u l=10u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XB4M3 b4_2 vbu b4_3 vss sg13_hv_nmos w=4.8u l=10u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XB4M4 b4_3 vbu vss vss sg13_hv_nmos w=4.8u l=10u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XB3M1 d3 vbu b3_1 vss sg13_hv_nmos w=2.4u l=10u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XB3M2 b3_1 vbu b3_2 vss sg13_hv_nmos w=2.4u l=10u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XB3M3 b3_2 vbu b3_3 vss sg13_hv_nmos w=2.4u l=10u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XB3M4 b3_3 vbu vss vss sg13_hv_nmos w=2.4u l=10u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XB2M1 d2 vbu b2_1 vss sg13_hv_nmos w=1.2u l=10u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XB2M2 b2_1 vbu b2_2 vss sg13_hv_nmos w=1.2u l=10u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XB2M3 b2_2 vbu b2_3 vss sg13_hv_nmos w=1.2u l=10u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XB2M4 b2_3 vbu vss vss sg13_hv_nmos w=1.2u l=10u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XB1M1 d1 vbu b1_1 vss sg13_hv_nmos w=0.6u l=10u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XB1M2 b1_1 vbu b1_2 vss sg13_hv_nmos w=0.6u l=10u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XB1M3 b1_2 vbu b1_3 vss sg13_hv_nmos w=0.6u l=10u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XB1M4 b1_3 vbu vss vss sg13_hv_nmos w=0.6u l=10u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XB0M1 d0 vbu b0_1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB0M2 b0_1 vbu b0_2 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB0M3 b0_2 vbu b0_3 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB0M4 b0_3 vbu vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Centring sink on n, 32 units
XCM1 n vbu c_1 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XCM2 c_1 vbu c_2 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XCM3 c_2 vbu c_3 vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
XCM4 c_3 vbu vss vss sg13_hv_nmos w=9.6u l=10u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u

* Rounding sink on n during the search
* Two unit stacks in series give half a unit, so the search centres the residual within half a step.
* It follows search and not cal_done, so it stays off through the wake-up wait.
XH1M1 dh vbu h1_1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH1M2 h1_1 vbu h1_2 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH1M3 h1_2 vbu h1_3 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH1M4 h1_3 vbu sh vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2M1 sh vbu h2_1 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2M2 h2_1 vbu h2_2 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2M3 h2_2 vbu h2_3 vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2M4 h2_3 vbu vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHN n search ch vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHD dh searchb eh vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Break-before-make switches
* The level shifters raise one output before the other falls. With both switches of a bit on,
* vdd fed p through them for a few nanoseconds at each trial edge and lifted out by about
* 250 mV. Each path therefore has a second switch, on the other path's gate or its inverse,
* so that it opens first and closes last. The rounding sink switches the same way, because
* with only the bits mended its overlap from vdd into n pulled out down by about 170 mV at the
* end of the search.
* These devices come last so that every device above keeps its mismatch draw for each seed.
XS5Q c5 set5 d5 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5E e5 trim5 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4Q c4 set4 d4 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4E e4 trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3Q c3 set3 d3 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3E e3 trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2Q c2 set2 d2 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2E e2 trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1Q c1 set1 d1 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1E e1 trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0Q c0 set0 d0 vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0E e0 trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHM ch searching dh vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHE eh search vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Set gates, one inverter behind each complement
XI5N set5 trimb5 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P set5 trimb5 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N set4 trimb4 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P set4 trimb4 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N set3 trimb3 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P set3 trimb3 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N set2 trimb2 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P set2 trimb2 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N set1 trimb1 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P set1 trimb1 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N set0 trimb0 vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0P set0 trimb0 vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIHN searching searchb vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIHP searching searchb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends faglo_dac
