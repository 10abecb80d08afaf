* FAGLO gain-of-4 difference amplifier
.include faglo_ota.spice

.subckt faglo_gain in_sig in_ref vmid n p out fb ib vdd vss

* Signal leg, R1 then R2
* Each unit is 40 kohm with about 71 fF to substrate. Units stay separate
* instances so that each draws its own mismatch.
xr1n in_sig n vss rppd w=2u l=309.3u
xr2n1 n n1 vss rppd w=2u l=309.3u
xr2n2 n1 n2 vss rppd w=2u l=309.3u
xr2n3 n2 n3 vss rppd w=2u l=309.3u
xr2n4 n3 fb vss rppd w=2u l=309.3u

* Reference leg, R1 then R2
xr1p in_ref p vss rppd w=2u l=309.3u
xr2p1 p p1 vss rppd w=2u l=309.3u
xr2p2 p1 p2 vss rppd w=2u l=309.3u
xr2p3 p2 p3 vss rppd w=2u l=309.3u
xr2p4 p3 vmid vss rppd w=2u l=309.3u

* Lead capacitors across R2
* About 110 fF cancels the pole of the resistors' own substrate capacitance
* (R2 is a distributed line and n also carries the OTA's gate capacitance).
* They are about 195 fF, so that R2 and the capacitor also place a
* closed-loop pole near 5 MHz. It holds the output noise to 10 MHz under
* 1.2 mV rms while the bandwidth at 100 nA stays above 2 MHz. The 220 fF
* before gave 2.00 MHz at ss_hot once the pixels' gate switches were drawn.
xleadn n fb cap_cmim w=17u l=7.5u
xleadp p vmid cap_cmim w=17u l=7.5u

xota n p out ib vdd vss faglo_ota

.ends faglo_gain
