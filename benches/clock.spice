* FAGLO bench clock

* Solve with KLU at the default truncation check
* With the SAR in d_cosim, ngspice would tighten trtol from 7 to 1 for the XSPICE devices,
* which held every edge of the search to steps of a few picoseconds. The guards below keep
* the steps short where the comparator regenerates, so the default check is kept.
.option klu xtrtol=7

* Step guard at the strobes
* A copy of the comparator clock charges a large RC that nothing else sees, so the truncation
* check of its capacitor holds ngspice's steps to a few nanoseconds for about 100 ns after each
* strobe edge, while the latch regenerates. A step near 10 ns there left the Jacobian of the
* regenerating latch close to singular, and an offset sample at ff_cold stopped.
BGUARD guard_drive 0 V = v(cmp_clk_in)
RGUARD guard_drive guard 227
CGUARD guard 0 220p

* Step limit through the search
* Two offset sinusoids that nothing else sees, on while search is high, hold ngspice's step
* to 7 to 10 ns through the whole search. With the step held to 10 ns by the decks, Sparse
* and a 50 ns limit had let it grow to 10 ns while the comparator's drains fell slowly before
* regeneration, and the first Newton iterate of the next 20 ns step was NaN at every node, so
* the step collapsed ("timestep too small"). Outside the search nothing regenerates, and each
* deck may let the step grow to 100 ns.
BLIMITA limit_a 0 V = v(search_in)*(2 + sin(2*pi*7e6*time))
CLIMITA limit_a 0 1p
BLIMITB limit_b 0 V = v(search_in)*(2 + cos(2*pi*7e6*time))
CLIMITB limit_b 0 1p

* Clock through its source impedance, 2 ns edges
VCLK clk_source 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
RCLK clk_source clk 100
