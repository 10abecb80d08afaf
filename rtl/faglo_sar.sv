// Calibration SAR

module faglo_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cmp_clk
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [5:0] trial;
    logic       busy;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Search from the MSB down
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim     <= 6'b100000;
            trial    <= 6'b100000;
            busy     <= 1'b0;
            cal_done <= 1'b0;
        end else if (busy) begin
            trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                busy     <= 1'b0;
                cal_done <= 1'b1;
            end
        end else if (!cal_done) begin
            busy <= 1'b1;
        end
    end

    // Strobe the comparator while clk is low
    // busy only changes on a rising edge, when clk is already high, so the
    // gate cannot glitch. cmp is a half-cycle path from the falling edge.
    assign cmp_clk = busy & ~clk;

endmodule
