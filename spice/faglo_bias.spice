* FAGLO bias

.include faglo_dac_unit.spice

.subckt faglo_bias ibias vbp ib vbu vdd vss

* Reference diode for ibias, also the gate line of the column sinks
* W/L = 10u/2u at 10 uA: every NMOS mirror below shares L = 2u.
XMN0 ibias ibias vss vss sg13_hv_nmos w=10u l=2u

* PMOS diode for the column sources
XMN1 vbp ibias vss vss sg13_hv_nmos w=4u l=2u
XMP1 vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u

* OTA bias, 5 uA sunk from its PMOS diode
XMN2 ib ibias vss vss sg13_hv_nmos w=5u l=2u

* DAC unit reference
* 1 uA into 32 diode-connected unit stacks gives 31 nA a unit at the gate voltage vbu.
XMP2 vbu vbp vdd vdd sg13_hv_pmos w=2u l=2u
XU vbu vbu vss faglo_dac_unit fingers=32

* Wire to the DAC
XC1 vbu vss cparasitic c=20f

.ends faglo_bias
