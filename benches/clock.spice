* FAGLO bench clock and reset

* Clock and reset through their source impedance, 2 ns edges
VCLK clk_source 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
RCLK clk_source clk 100
VRST rst_source 0 pwl(0 0 {t_release} 0 {t_release+2n} {vddl})
RRST rst_source rst_n 100
