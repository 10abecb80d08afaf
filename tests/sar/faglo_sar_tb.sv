// SAR testbench

`timescale 1ns / 1ps

module faglo_sar_tb;

    localparam int LIMIT_CYCLES = 20;
    localparam int HOLD_CYCLES  = 5;
    localparam int LIMIT_RUN_CYCLES = 2000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       cal_done;
    logic       cmp_clk;

    // Needed code of the channel, in trim steps
    int offset = 0;

    int passed = 0;
    int failed = 0;
    int errors = 0;
    int unknown = 0;
    int total_cycles = 0;
    bit checking = 0;

    int strobes = 0;
    int cycle_strobes = 0;
    int run_strobes = 0;
    realtime trim_changed = 0;

    faglo_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .trim     (trim),
        .cal_done (cal_done),
        .cmp_clk  (cmp_clk)
    );

    function automatic int clamp_code(int code);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    task automatic error(string message);
        errors++;
        $display("  error at %0t: %s", $realtime, message);
    endtask

    // Run the 1 MHz clock, rising at 500 ns past each microsecond
    always #500 clk = ~clk;

    // Decide at each strobe and hold until the next
    // The decision lands 20 ns after the strobe, as from the SR latch.
    always @(posedge cmp_clk)
        cmp <= #20 (offset - int'(trim)) >= 0;

    // Flag unknown outputs
    // A reduction XOR is used because Icarus gets $isunknown wrong on a
    // concatenation.
    always @(trim or cal_done or cmp_clk or clk) begin
        if (checking && (^{trim, cal_done, cmp_clk}) === 1'bx) begin
            unknown++;
            error($sformatf("unknown output: trim %b cal_done %b cmp_clk %b",
                            trim, cal_done, cmp_clk));
        end
    end

    // Note when the code last moved
    always @(trim)
        trim_changed = $realtime;

    // Check each strobe against the falling edge and the expected trial
    always @(posedge cmp_clk) begin
        if (checking) begin
            int target;
            int expected;

            target   = clamp_code(offset);
            expected = (target & ~((1 << (6 - run_strobes)) - 1)) | (1 << (5 - run_strobes));
            if ($time % 1000 != 0)
                error("strobe starts away from a falling clock edge");
            if ($realtime - trim_changed < 400.0)
                error($sformatf("strobe %0.0f ns after a code change", $realtime - trim_changed));
            if (run_strobes > 5)
                error("more than six strobes in one calibration");
            else if (trim !== 6'(expected))
                error($sformatf("strobe %0d sees trial %b, expected %b", run_strobes + 1, trim, 6'(expected)));
            strobes++;
            run_strobes++;
        end
    end

    // Check that each strobe ends at a rising edge or at reset
    always @(negedge cmp_clk) begin
        if (checking && rst_n === 1'b1 && $time % 1000 != 500)
            error("strobe ends away from a rising clock edge");
    end

    // Count strobes in each clock cycle
    always @(posedge clk) begin
        if (checking && strobes > 1)
            error($sformatf("%0d strobes in one cycle", strobes));
        cycle_strobes = strobes;
        strobes = 0;
    end

    // Assert reset and check the outputs without a clock edge
    // A strobe cut short by the reset is dropped from the cycle count.
    task automatic assert_reset();
        rst_n = 1'b0;
        strobes = 0;
        run_strobes = 0;
        #1;
        if (trim !== 6'b100000 || cal_done !== 1'b0 || cmp_clk !== 1'b0)
            error($sformatf("in reset: trim %b cal_done %b cmp_clk %b", trim, cal_done, cmp_clk));
    endtask

    // Hold reset for whole cycles and release it at a phase after a rising edge
    task automatic hold_and_release(int cycles, real phase);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (trim !== 6'b100000 || cal_done !== 1'b0 || cycle_strobes != 0)
                error($sformatf("in reset: trim %b cal_done %b with %0d strobes", trim, cal_done, cycle_strobes));
        end
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
    endtask

    // Calibrate from a reset just released and check the result
    task automatic calibrate(int needed, output int cycles);
        int target;
        int log[$];

        target = clamp_code(needed);
        offset = needed;
        cycles = 0;

        // Leave the opposite of the first decision in the comparator latch
        cmp = !(needed >= 32);

        while (cal_done !== 1'b1 && cycles < LIMIT_CYCLES + 10) begin
            @(posedge clk);
            #1;
            cycles++;
            log.push_back(cycle_strobes);
        end

        if (cal_done !== 1'b1)
            error($sformatf("cal_done low after %0d cycles", cycles));
        else if (cycles > LIMIT_CYCLES)
            error($sformatf("cal_done after %0d cycles, limit %0d", cycles, LIMIT_CYCLES));
        else if (cycles < 9)
            error($sformatf("cal_done after %0d cycles, too soon for a two-flop reset synchroniser", cycles));
        if (trim !== 6'(target))
            error($sformatf("trim %0d, expected %0d", trim, target));
        if (run_strobes != 6)
            error($sformatf("%0d strobes in the calibration, expected 6", run_strobes));
        foreach (log[i]) begin
            if (log[i] != (i >= cycles - 6 ? 1 : 0))
                error($sformatf("%0d strobes in cycle %0d of %0d", log[i], i + 1, cycles));
        end
    endtask

    // Hold after calibration while the comparator output moves
    task automatic check_hold(int target);
        repeat (HOLD_CYCLES) begin
            #(137.25);
            cmp = ~cmp;
            @(posedge clk);
            #1;
            if (trim !== 6'(target) || cal_done !== 1'b1 || cycle_strobes != 0)
                error($sformatf("after done: trim %0d cal_done %b with %0d strobes",
                                trim, cal_done, cycle_strobes));
        end
    endtask

    // Score the case
    task automatic finish_case(string name, int cycles);
        if (errors == 0)
            passed++;
        else
            failed++;
        $display("%-26s trim %2d after %2d cycles, %s", name, trim, cycles,
                 errors == 0 ? "pass" : "FAIL");
        errors = 0;
    endtask

    // Print the summary and stop
    task automatic report();
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    // Run one full calibration for a needed code
    task automatic full_case(int needed, real phase);
        int cycles;

        assert_reset();
        hold_and_release(2, phase);
        calibrate(needed, cycles);
        check_hold(clamp_code(needed));
        finish_case($sformatf("needed code %0d", needed), cycles);
    endtask

    initial begin
        int cycles;
        real phase;

        $timeformat(-9, 0, " ns", 0);
        $display("faglo_sar testbench, clock 1 MHz, limit %0d cycles", LIMIT_CYCLES);

        // Assert reset from the unknown power-up state
        rst_n = 1'b0;
        #1;
        checking = 1;

        // Sweep every code and a few offsets beyond the range
        for (int needed = -4; needed <= 67; needed++) begin
            phase = 10.25 + ((needed + 4) * 137) % 980;
            full_case(needed, phase);
        end
        full_case(-40, 733.5);
        full_case(100, 266.5);

        // Restart after a reset in the middle of a strobe
        assert_reset();
        hold_and_release(1, 321.5);
        offset = 45;
        for (int i = 0; i < 10 && run_strobes < 3; i++) begin
            @(negedge clk);
            #1;
        end
        #249;
        if (cmp_clk !== 1'b1)
            error("comparator clock not running in the search");
        assert_reset();
        hold_and_release(2, 611.5);
        calibrate(12, cycles);
        check_hold(12);
        finish_case("reset in a search", cycles);

        // Restart after a reset inside the synchroniser
        assert_reset();
        hold_and_release(1, 95.5);
        @(posedge clk);
        #200;
        assert_reset();
        hold_and_release(1, 411.5);
        calibrate(27, cycles);
        check_hold(27);
        finish_case("reset in the synchroniser", cycles);

        // Restart after a reset pulse shorter than a cycle
        assert_reset();
        hold_and_release(1, 700.5);
        calibrate(50, cycles);
        @(posedge clk);
        #100;
        assert_reset();
        #199;
        rst_n = 1'b1;
        calibrate(9, cycles);
        check_hold(9);
        finish_case("short reset pulse", cycles);

        report();
    end

    // Stop a run that hangs
    always @(posedge clk) begin
        if (++total_cycles > LIMIT_RUN_CYCLES) begin
            error($sformatf("run stopped after %0d cycles", LIMIT_RUN_CYCLES));
            finish_case("stopped case", 0);
            report();
        end
    end

endmodule
