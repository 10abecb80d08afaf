* FAGLO bench clock

* Solve with KLU at a looser truncation check
* ngspice tightens trtol from 7 to 1 whenever XSPICE devices are present, which held every
* clock edge of the search to steps of a few picoseconds. At 7 a sample stopped on the clock
* edge that raised cal_done, and at 3 it ran through.
.option klu xtrtol=3

* Step limit at the strobes
* A pair of offset sine waves drives two capacitors that nothing else sees while cmp_clk is
* high, and their truncation check holds ngspice's step to 3.3 to 4.6 ns there. A step that
* grew to about 10 ns while the latch began to regenerate left its Jacobian close to singular,
* the first Newton iterate of the next step was NaN at every node, and the step collapsed
* ("timestep too small"). Nothing regenerates while cmp_clk is low, so the decks let the step
* grow to 100 ns.
* The step that the pair allows grows as the cube root of reltol times trtol over the
* frequency, so the frequency follows the configuration's reltol: 10.5 MHz gave these steps at
* reltol 1e-4 and 22.6 MHz gives them at 1e-3. At 1e-3 with 10.5 MHz the steps were 6.7 to
* 9.9 ns, and an offset sample stopped 71 ns into a strobe, in a late latch decision.
* sar/guard.spice, which keeps reltol at 1e-4, sets 10.5 MHz again.
.param strobe_limit_f = 22.6e6
BSTROBEA strobe_a 0 V = v(cmp_clk_in)*(2 + sin(2*pi*{strobe_limit_f}*time))
CSTROBEA strobe_a 0 1p
BSTROBEB strobe_b 0 V = v(cmp_clk_in)*(2 + cos(2*pi*{strobe_limit_f}*time))
CSTROBEB strobe_b 0 1p

* Clock through its source impedance, 2 ns edges
VCLK clk_source 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
RCLK clk_source clk 100
