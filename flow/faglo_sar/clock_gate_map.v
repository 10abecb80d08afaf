// Kit clock gate

module faglo_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sg13g2_lgcp_1 _TECHMAP_REPLACE_ (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
