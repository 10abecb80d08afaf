* SAR cells input step limit

* Hold the step short while an input of the SAR's cells moves
* The kit's MOS model has no voltage limiting. A step that carries an input through a gate's
* threshold puts the first Newton iterate of the stages behind it volts past the rails, the
* model's gate tunnelling current overflows there, and every shorter retry starts again from
* that NaN, so the step collapses ("timestep too small"). While an input lies between the rails,
* a pair of offset sine waves drives two capacitors that nothing else sees, and their
* truncation check holds the step to tens of picoseconds through the whole edge.

* Keep reltol at 1e-4 with the SAR's cells
* The limit was found at reltol 1e-4, where every corner runs through. At the configuration's
* 1e-3 the power bench stopped 0.6 ns into a clock edge, after the two steps of 0.2 and 0.4 ns
* that follow the edge's breakpoint, with the limit at 1.2, 1.6 and 2.6 GHz, and at 1.2 GHz
* with a window that opens as soon as an input leaves its rail; at 3e-4 it stopped 0.6 ns into
* the reset edge. So the decks that hold the SAR's cells solve at 1e-4, and this later option
* overrides the configuration's. The strobe limit of clock.spice goes back to the frequency
* that gives its steps at 1e-4; a later .param replaces an earlier one everywhere in the deck.
.option reltol=1e-4
.param strobe_limit_f = 10.5e6
.param sar_limit_f = 1.2g
BSARLIMITA sar_limit_a 0 V = (sin(pi*v(clk)/{vddl}) + sin(pi*v(rst_n)/{vddl}) + sin(pi*v(pd)/{vddl})
+ + sin(pi*v(cmp)/{vddl}) + sin(pi*v(trim_load)/{vddl}))*(2 + sin(2*pi*{sar_limit_f}*time))
CSARLIMITA sar_limit_a 0 1p
BSARLIMITB sar_limit_b 0 V = (sin(pi*v(clk)/{vddl}) + sin(pi*v(rst_n)/{vddl}) + sin(pi*v(pd)/{vddl})
+ + sin(pi*v(cmp)/{vddl}) + sin(pi*v(trim_load)/{vddl}))*(2 + cos(2*pi*{sar_limit_f}*time))
CSARLIMITB sar_limit_b 0 1p
