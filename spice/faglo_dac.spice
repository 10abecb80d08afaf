* FAGLO trim DAC

.include faglo_dac_unit.spice

.subckt faglo_dac p n trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal_done cal_doneb vbu vdd vss

* Steering switches
* Each bit's current goes to p when set and to vdd otherwise, so the units never turn off.
* L = 0.6u because the gates swing rail to rail on vdd.
XS5P d5 trim5 p vss sg13_hv_nmos w=1u l=0.6u
XS5D d5 trimb5 vdd vss sg13_hv_nmos w=1u l=0.6u
XS4P d4 trim4 p vss sg13_hv_nmos w=1u l=0.6u
XS4D d4 trimb4 vdd vss sg13_hv_nmos w=1u l=0.6u
XS3P d3 trim3 p vss sg13_hv_nmos w=1u l=0.6u
XS3D d3 trimb3 vdd vss sg13_hv_nmos w=1u l=0.6u
XS2P d2 trim2 p vss sg13_hv_nmos w=1u l=0.6u
XS2D d2 trimb2 vdd vss sg13_hv_nmos w=1u l=0.6u
XS1P d1 trim1 p vss sg13_hv_nmos w=1u l=0.6u
XS1D d1 trimb1 vdd vss sg13_hv_nmos w=1u l=0.6u
XS0P d0 trim0 p vss sg13_hv_nmos w=1u l=0.6u
XS0D d0 trimb0 vdd vss sg13_hv_nmos w=1u l=0.6u

* Bit 5, 32 units
XB5U0 d5 vbu vss faglo_dac_unit
XB5U1 d5 vbu vss faglo_dac_unit
XB5U2 d5 vbu vss faglo_dac_unit
XB5U3 d5 vbu vss faglo_dac_unit
XB5U4 d5 vbu vss faglo_dac_unit
XB5U5 d5 vbu vss faglo_dac_unit
XB5U6 d5 vbu vss faglo_dac_unit
XB5U7 d5 vbu vss faglo_dac_unit
XB5U8 d5 vbu vss faglo_dac_unit
XB5U9 d5 vbu vss faglo_dac_unit
XB5U10 d5 vbu vss faglo_dac_unit
XB5U11 d5 vbu vss faglo_dac_unit
XB5U12 d5 vbu vss faglo_dac_unit
XB5U13 d5 vbu vss faglo_dac_unit
XB5U14 d5 vbu vss faglo_dac_unit
XB5U15 d5 vbu vss faglo_dac_unit
XB5U16 d5 vbu vss faglo_dac_unit
XB5U17 d5 vbu vss faglo_dac_unit
XB5U18 d5 vbu vss faglo_dac_unit
XB5U19 d5 vbu vss faglo_dac_unit
XB5U20 d5 vbu vss faglo_dac_unit
XB5U21 d5 vbu vss faglo_dac_unit
XB5U22 d5 vbu vss faglo_dac_unit
XB5U23 d5 vbu vss faglo_dac_unit
XB5U24 d5 vbu vss faglo_dac_unit
XB5U25 d5 vbu vss faglo_dac_unit
XB5U26 d5 vbu vss faglo_dac_unit
XB5U27 d5 vbu vss faglo_dac_unit
XB5U28 d5 vbu vss faglo_dac_unit
XB5U29 d5 vbu vss faglo_dac_unit
XB5U30 d5 vbu vss faglo_dac_unit
XB5U31 d5 vbu vss faglo_dac_unit

* Bit 4, 16 units
XB4U0 d4 vbu vss faglo_dac_unit
XB4U1 d4 vbu vss faglo_dac_unit
XB4U2 d4 vbu vss faglo_dac_unit
XB4U3 d4 vbu vss faglo_dac_unit
XB4U4 d4 vbu vss faglo_dac_unit
XB4U5 d4 vbu vss faglo_dac_unit
XB4U6 d4 vbu vss faglo_dac_unit
XB4U7 d4 vbu vss faglo_dac_unit
XB4U8 d4 vbu vss faglo_dac_unit
XB4U9 d4 vbu vss faglo_dac_unit
XB4U10 d4 vbu vss faglo_dac_unit
XB4U11 d4 vbu vss faglo_dac_unit
XB4U12 d4 vbu vss faglo_dac_unit
XB4U13 d4 vbu vss faglo_dac_unit
XB4U14 d4 vbu vss faglo_dac_unit
XB4U15 d4 vbu vss faglo_dac_unit

* Bit 3, 8 units
XB3U0 d3 vbu vss faglo_dac_unit
XB3U1 d3 vbu vss faglo_dac_unit
XB3U2 d3 vbu vss faglo_dac_unit
XB3U3 d3 vbu vss faglo_dac_unit
XB3U4 d3 vbu vss faglo_dac_unit
XB3U5 d3 vbu vss faglo_dac_unit
XB3U6 d3 vbu vss faglo_dac_unit
XB3U7 d3 vbu vss faglo_dac_unit

* Bit 2, 4 units
XB2U0 d2 vbu vss faglo_dac_unit
XB2U1 d2 vbu vss faglo_dac_unit
XB2U2 d2 vbu vss faglo_dac_unit
XB2U3 d2 vbu vss faglo_dac_unit

* Bit 1, 2 units
XB1U0 d1 vbu vss faglo_dac_unit
XB1U1 d1 vbu vss faglo_dac_unit

* Bit 0, 1 unit
XB0U0 d0 vbu vss faglo_dac_unit

* Centring sink on n, 32 units
XCU0 n vbu vss faglo_dac_unit
XCU1 n vbu vss faglo_dac_unit
XCU2 n vbu vss faglo_dac_unit
XCU3 n vbu vss faglo_dac_unit
XCU4 n vbu vss faglo_dac_unit
XCU5 n vbu vss faglo_dac_unit
XCU6 n vbu vss faglo_dac_unit
XCU7 n vbu vss faglo_dac_unit
XCU8 n vbu vss faglo_dac_unit
XCU9 n vbu vss faglo_dac_unit
XCU10 n vbu vss faglo_dac_unit
XCU11 n vbu vss faglo_dac_unit
XCU12 n vbu vss faglo_dac_unit
XCU13 n vbu vss faglo_dac_unit
XCU14 n vbu vss faglo_dac_unit
XCU15 n vbu vss faglo_dac_unit
XCU16 n vbu vss faglo_dac_unit
XCU17 n vbu vss faglo_dac_unit
XCU18 n vbu vss faglo_dac_unit
XCU19 n vbu vss faglo_dac_unit
XCU20 n vbu vss faglo_dac_unit
XCU21 n vbu vss faglo_dac_unit
XCU22 n vbu vss faglo_dac_unit
XCU23 n vbu vss faglo_dac_unit
XCU24 n vbu vss faglo_dac_unit
XCU25 n vbu vss faglo_dac_unit
XCU26 n vbu vss faglo_dac_unit
XCU27 n vbu vss faglo_dac_unit
XCU28 n vbu vss faglo_dac_unit
XCU29 n vbu vss faglo_dac_unit
XCU30 n vbu vss faglo_dac_unit
XCU31 n vbu vss faglo_dac_unit

* Rounding sink on n while calibrating
* Two unit stacks in series give half a unit, so the search centres the residual within half a step.
XH1 dh vbu sh faglo_dac_unit
XH2 sh vbu vss faglo_dac_unit
XSHN dh cal_doneb n vss sg13_hv_nmos w=1u l=0.6u
XSHD dh cal_done vdd vss sg13_hv_nmos w=1u l=0.6u

* Wires to the gain stage
XCP p vss cparasitic c=30f
XCN n vss cparasitic c=30f

.ends faglo_dac
