// SAR wrapper for d_cosim

module faglo_sar_cosim (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    // Keep one vector each way because vlnggen reorders separate ports.
    // In ngspice the first element of each vector is its MSB.
    faglo_sar sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .trim     (dout[5:0]),
        .cal_done (dout[6]),
        .cmp_clk  (dout[7])
    );

endmodule
