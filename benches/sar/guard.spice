* SAR cells input step limit

* Hold the step short while an input of the SAR's cells moves
* The kit's MOS model has no voltage limiting. A step that carries an input through a gate's
* threshold puts the first Newton iterate of the stages behind it volts past the rails, the
* model's gate tunnelling current overflows there, and every shorter retry starts again from
* that NaN, so the step collapses ("timestep too small"). While an input lies between the rails,
* a pair of offset sine waves drives two capacitors that nothing else sees, and their
* truncation check holds the step to tens of picoseconds through the whole edge.
.param sar_limit_f = 1.2g
BSARLIMITA sar_limit_a 0 V = (sin(pi*v(clk)/{vddl}) + sin(pi*v(rst_n)/{vddl}) + sin(pi*v(pd)/{vddl})
+ + sin(pi*v(cmp)/{vddl}) + sin(pi*v(trim_load)/{vddl}))*(2 + sin(2*pi*{sar_limit_f}*time))
CSARLIMITA sar_limit_a 0 1p
BSARLIMITB sar_limit_b 0 V = (sin(pi*v(clk)/{vddl}) + sin(pi*v(rst_n)/{vddl}) + sin(pi*v(pd)/{vddl})
+ + sin(pi*v(cmp)/{vddl}) + sin(pi*v(trim_load)/{vddl}))*(2 + cos(2*pi*{sar_limit_f}*time))
CSARLIMITB sar_limit_b 0 1p
