// Calibration SAR

module faglo_sar #(
    parameter int WAKE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       pd,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cmp_clk,
    output logic       search,
    output logic       sleep
);

    localparam int COUNT_BITS = WAKE_CYCLES > 1 ? $clog2(WAKE_CYCLES) : 1;

    logic                  gated_clk;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic                  load;
    logic [1:0]            sleep_sync;
    logic [COUNT_BITS-1:0] wake_count;
    logic                  waking;
    logic [5:0]            trial;
    logic                  busy;
    logic                  done;
    logic                  kept;
    logic                  begun;

    // Stop every flop's clock while pd is high
    // Asleep the SAR then draws leakage alone. The gate's latch opens while clk is low, so the
    // first rising edge after pd falls reaches every flop, the sleep synchroniser included.
    faglo_clock_gate clock_gate (
        .clk       (clk),
        .enable    (!pd),
        .gated_clk (gated_clk)
    );

    // Synchronise reset release and sample trim_load
    // load takes trim_load at the edge that releases reset_n, one cycle after the first
    // synchroniser flop has left reset, so it never samples inside the reset's recovery
    // window. The integrator must hold trim_load and trim_in steady from before rst_n rises
    // until cal_done rises, because load is a single flop and trim_in is read a cycle later.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
            load       <= 1'b0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            if (!reset_sync[1])
                load <= trim_load;
        end
    end

    assign reset_n = reset_sync[1];

    // Enter sleep at once and leave it two edges after pd falls
    // pd sets both flops without a clock, so a pulse of any length gives a whole sleep
    // pulse and a full wake-up. No reset clears them, so that a reset never cuts the
    // wake-up short. After a power-up with pd low they hold an arbitrary level for at most
    // two cycles, so the power-up rule holds pd high, and rst_n low for the flops that keep
    // a code, until the supplies settle.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd)
            sleep_sync <= 2'b11;
        else
            sleep_sync <= {sleep_sync[0], 1'b0};
    end

    assign sleep = sleep_sync[1];

    // Count the wake-up
    // The count starts on the edge that ends sleep and runs through a reset. The two edges
    // after pd falls still see sleep high and load it, so its power-up state never reaches
    // a calibration that follows the power-up rule. A spent count is written to zero rather
    // than held, so that an unknown count in RTL simulation settles at the first edge.
    always_ff @(posedge gated_clk) begin
        if (sleep)
            wake_count <= COUNT_BITS'(WAKE_CYCLES - 1);
        else if (wake_count != 0)
            wake_count <= wake_count - 1'b1;
        else
            wake_count <= '0;
    end

    assign waking = wake_count != 0;

    // Load or search, then keep the code through sleep
    // sleep rises without regard to clk, so an edge that it meets may leave these flops
    // unsettled. No edge comes while pd is high, and the two edges after pd falls see sleep
    // steady and clear busy and done. A search starts again from code 32, and kept is set
    // either with a loaded code, on an edge that does not read sleep, or an edge after the
    // search's last step, when trim no longer depends on sleep, so a kept code is always
    // whole.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            trim  <= 6'b100000;
            trial <= 6'b100000;
            busy  <= 1'b0;
            done  <= 1'b0;
            kept  <= 1'b0;
            begun <= 1'b0;
        end else if (!begun) begin
            begun <= 1'b1;
            if (load) begin
                trim <= trim_in;
                kept <= 1'b1;
            end else if (!sleep && !waking) begin
                busy <= 1'b1;
            end
        end else if (sleep) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (waking) begin
            busy <= 1'b0;
        end else if (busy) begin
            trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else if (!done) begin
            if (kept) begin
                done <= 1'b1;
            end else begin
                trim  <= 6'b100000;
                trial <= 6'b100000;
                busy  <= 1'b1;
            end
        end else begin
            kept <= 1'b1;
        end
    end

    // Strobe the comparator while clk is low
    // busy only changes on a rising edge, when clk is already high, so the
    // gate cannot glitch. cmp is a half-cycle path from the falling edge.
    // sleep only falls on a rising edge, and busy is low by then.
    assign cmp_clk  = busy & ~clk & ~sleep;
    assign search   = busy & ~sleep;
    assign cal_done = done & ~sleep;

endmodule


// Clock gate
// Synthesis puts the kit's sg13g2_lgcp_1 in place of this model, which keeps the RTL free of
// the kit's Verilog library in Icarus and Verilator.
module faglo_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_held;

    // Hold enable from the rising edge of clk until it falls, so gated_clk cannot glitch
    always_latch
        if (!clk)
            enable_held = enable;

    assign gated_clk = clk & enable_held;

endmodule
