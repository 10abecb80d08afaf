// SAR bench on the channel model

`timescale 1ns / 1ps

module faglo_sar_tb;

    localparam int  LIMIT_CYCLES      = 20;
    localparam int  HOLD_CYCLES       = 12;
    localparam int  LONG_HOLD_CYCLES  = 200;
    localparam int  LIMIT_RUN_CYCLES  = 9000;
    localparam real CURRENT           = 570e-12;
    localparam real COMPARATOR_OFFSET = 2.5e-3;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim;
    logic       cal_done;
    logic       cmp_clk;
    logic       search;
    logic       sleep;
    logic       pd;
    logic       trim_load = 1'b0;
    logic [5:0] trim_in = 6'b000000;
    real        i_sig = CURRENT;
    real        i_ref = CURRENT;
    real        out;

    // Needed code, and the model's output at code 32 before any offset is set
    int  needed = 32;
    real untrimmed;

    int  checks = 0;
    int  mismatches = 0;
    int  case_mismatches = 0;
    int  unknown = 0;
    int  passed = 0;
    int  failed = 0;
    int  total_cycles = 0;
    bit  watching = 1'b0;

    int       strobes = 0;
    int       cycle_strobes = 0;
    int       run_strobes = 0;
    int       strobed_trim = 0;
    realtime  trim_changed = 0;

    // Edge counts of the last mode changes, and the wake-up count of the SAR
    int       wake_cycles;
    int       edges = 0;
    int       pd_fell_edge = -1000;
    int       sleep_fell_edge = -1000;
    int       release_edge = -1000;
    int       done_edge = -1000;
    bit       search_strobe = 1'b0;
    bit       targeted = 1'b1;
    logic     last_sleep = 1'b0;
    realtime  sleep_changed = -1.0;
    realtime  done_changed = -1.0;
    realtime  search_changed = -1.0;

    faglo_harness harness (
        .i_sig     (i_sig),
        .i_ref     (i_ref),
        .rst_n     (rst_n),
        .pd        (pd),
        .trim_load (trim_load),
        .trim_in   (trim_in),
        .clk       (clk),
        .cmp       (cmp),
        .trim      (trim),
        .cal_done  (cal_done),
        .cmp_clk   (cmp_clk),
        .search    (search),
        .sleep     (sleep),
        .out       (out)
    );

    function automatic int clamp_code(int code);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    task automatic check(bit condition, string message);
        checks++;
        if (!condition) begin
            mismatches++;
            case_mismatches++;
            $display("  mismatch at %0t: %s", $realtime, message);
        end
    endtask

    // Count unknown outputs from the first clock edge in reset onward
    // A reduction XOR is used because Icarus gets $isunknown wrong on a
    // concatenation. It also turns a Z into an X.
    always @(trim or cal_done or cmp_clk or search or sleep or posedge clk) begin
        if (watching && (^{trim, cal_done, cmp_clk, search, sleep}) === 1'bx) begin
            unknown++;
            $display("  unknown output at %0t: trim %b cal_done %b cmp_clk %b search %b sleep %b",
                     $realtime, trim, cal_done, cmp_clk, search, sleep);
        end
    end

    // Count rising edges and note the mode changes against them
    always @(posedge clk)
        edges++;

    always @(negedge pd)
        pd_fell_edge = edges;

    always @(posedge rst_n)
        release_edge = edges;

    always @(posedge cal_done)
        done_edge = edges;

    // Check that sleep falls on the second edge after pd falls, and drop a strobe cut by sleep
    always @(sleep) begin
        if (watching) begin
            check($realtime > sleep_changed, "sleep changes twice at one instant");
            if (sleep === 1'b0 && last_sleep === 1'b1)
                check(pd === 1'b0 && edges == pd_fell_edge + 2 && $time % 1000 == 500,
                      $sformatf("sleep falls on edge %0d, pd fell after edge %0d", edges, pd_fell_edge));
        end
        if (sleep === 1'b0 && last_sleep === 1'b1)
            sleep_fell_edge = edges;
        if (sleep === 1'b1) begin
            strobes = 0;
            run_strobes = 0;
            search_strobe = 1'b0;
        end
        last_sleep = sleep;
        sleep_changed = $realtime;
    end

    // Check that cal_done and search never pulse for no time
    always @(cal_done) begin
        if (watching)
            check($realtime > done_changed, "cal_done changes twice at one instant");
        done_changed = $realtime;
    end

    always @(search) begin
        if (watching)
            check($realtime > search_changed, "search changes twice at one instant");
        search_changed = $realtime;
    end

    // Check search against the strobe of each low phase, and the outputs asleep and waking
    always @(negedge clk) begin
        #0.01;
        if (watching && rst_n === 1'b1) begin
            check(cmp_clk === search, $sformatf("search %b with cmp_clk %b in the low phase", search, cmp_clk));
            check(!(search === 1'b1 && cal_done === 1'b1), "search and cal_done high together");
            if (sleep === 1'b1)
                check(search === 1'b0 && cmp_clk === 1'b0 && cal_done === 1'b0,
                      $sformatf("asleep: search %b cmp_clk %b cal_done %b", search, cmp_clk, cal_done));
            if (search === 1'b1 || cal_done === 1'b1)
                check(edges >= sleep_fell_edge + wake_cycles,
                      $sformatf("search %b cal_done %b %0d edges after sleep fell", search, cal_done,
                                edges - sleep_fell_edge));
        end
        search_strobe = search === 1'b1;
    end

    // Note when the code last moved
    always @(trim)
        trim_changed = $realtime;

    // Check each strobe against the falling edge and the expected trial
    // A power-up case scrambles the flops with watching low, and its strobes are not counted.
    always @(posedge cmp_clk) begin
        int target;
        int expected;

        if (watching) begin
            target   = clamp_code(needed);
            expected = (target & ~((1 << (6 - run_strobes)) - 1)) | (1 << (5 - run_strobes));
            check($time % 1000 == 0, "strobe starts away from a falling clock edge");
            check(sleep === 1'b0 && edges >= sleep_fell_edge + wake_cycles,
                  $sformatf("strobe with sleep %b, %0d edges after sleep fell", sleep, edges - sleep_fell_edge));
            check($realtime - trim_changed >= 400.0,
                  $sformatf("strobe %0.0f ns after a code change", $realtime - trim_changed));
            if (run_strobes > 5)
                check(1'b0, "more than six strobes in one calibration");
            else if (targeted)
                check(trim === 6'(expected),
                      $sformatf("strobe %0d sees trial %b, expected %b", run_strobes + 1, trim, 6'(expected)));
            strobed_trim = int'(trim);
            strobes++;
            run_strobes++;
        end
    end

    // Check that each strobe ends at a rising edge or at reset
    always @(negedge cmp_clk)
        if (watching && rst_n === 1'b1 && sleep !== 1'b1)
            check($time % 1000 == 500, "strobe ends away from a rising clock edge");

    // Check that the flops get no clock edge while pd is high
    always @(posedge harness.sar.gated_clk)
        if (watching)
            check(pd !== 1'b1, "clock edge at the flops while pd is high");

    // Count strobes in each cycle, and check the held decision as the SAR reads it
    always @(posedge clk) begin
        if (watching) begin
            check(strobes <= 1, $sformatf("%0d strobes in one cycle", strobes));
            if (rst_n === 1'b1 && sleep !== 1'b1)
                check(strobes == (search_strobe ? 1 : 0),
                      $sformatf("%0d strobes in a cycle with search %b", strobes, search_strobe));
            if (strobes == 1 && targeted)
                check(cmp === (strobed_trim <= needed),
                      $sformatf("cmp %b at the edge after the strobe of code %0d, needed %0d",
                                cmp, strobed_trim, needed));
        end
        cycle_strobes = strobes;
        strobes = 0;
    end

    // Set the channel offset that makes the rounded search end on a code
    // The comparator threshold then lies half a step from the code's boundaries on both
    // sides. The comparator offset alternates in sign from code to code.
    task automatic set_needed(int code);
        needed = code;
        harness.channel.comparator_offset = code % 2 != 0 ? COMPARATOR_OFFSET : -COMPARATOR_OFFSET;
        harness.channel.offset = (code + 0.5 - 32.0) * harness.channel.code_step - harness.channel.half_step
                       - untrimmed + harness.channel.comparator_offset;
    endtask

    // Assert reset and check the outputs without a clock edge
    // A strobe cut short by the reset is dropped from the counts.
    task automatic assert_reset();
        rst_n = 1'b0;
        strobes = 0;
        run_strobes = 0;
        search_strobe = 1'b0;
        #1;
        check(trim === 6'b100000 && cal_done === 1'b0 && cmp_clk === 1'b0,
              $sformatf("in reset: trim %b cal_done %b cmp_clk %b", trim, cal_done, cmp_clk));
    endtask

    // Hold reset for whole cycles and release it at a phase after a rising edge
    task automatic hold_and_release(int cycles, real phase);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check(trim === 6'b100000 && cal_done === 1'b0 && cycle_strobes == 0,
                  $sformatf("in reset: trim %b cal_done %b with %0d strobes", trim, cal_done, cycle_strobes));
        end
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        #0.01;
    endtask

    // Calibrate from a reset just released and check the result
    task automatic calibrate(int code, output int cycles);
        int target;
        int log[$];

        set_needed(code);
        target = clamp_code(code);
        cycles = 0;

        // Leave the opposite of the first decision in the comparator latch
        harness.channel.cmp = !(code >= 32);

        while (cal_done !== 1'b1 && cycles < LIMIT_CYCLES + 10) begin
            @(posedge clk);
            #1;
            cycles++;
            log.push_back(cycle_strobes);
        end

        check(cal_done === 1'b1, $sformatf("cal_done low after %0d cycles", cycles));
        check(cycles <= LIMIT_CYCLES, $sformatf("cal_done after %0d cycles, limit %0d", cycles, LIMIT_CYCLES));
        check(cycles >= 9, $sformatf("cal_done after %0d cycles, too soon for a two-flop reset synchroniser", cycles));
        check(trim === 6'(target), $sformatf("trim %0d, expected %0d", trim, target));
        check(run_strobes == 6, $sformatf("%0d strobes in the calibration, expected 6", run_strobes));
        foreach (log[i])
            check(log[i] == (i >= cycles - 6 ? 1 : 0),
                  $sformatf("%0d strobes in cycle %0d of %0d", log[i], i + 1, cycles));
    endtask

    // Hold after calibration while the comparator output toggles
    task automatic check_hold(int target, int cycles);
        repeat (cycles) begin
            #(137.25);
            harness.channel.cmp = ~cmp;
            @(posedge clk);
            #1;
            check(trim === 6'(target) && cal_done === 1'b1 && cycle_strobes == 0,
                  $sformatf("after done: trim %0d cal_done %b with %0d strobes", trim, cal_done, cycle_strobes));
        end
    endtask

    // Check the settled residual against the comparator threshold
    task automatic check_residual();
        real residual;

        residual = out - harness.channel.vmid - harness.channel.comparator_offset;
        check(residual > -0.5 * harness.channel.code_step && residual < 0.5 * harness.channel.code_step,
              $sformatf("residual %.3f mV after done, step %.3f mV", 1.0e3 * residual, 1.0e3 * harness.channel.code_step));
    endtask

    // Score the case
    task automatic finish_case(string name, int cycles);
        string verdict;

        if (case_mismatches == 0) begin
            passed++;
            verdict = "pass";
        end else begin
            failed++;
            verdict = $sformatf("FAIL, %0d mismatches", case_mismatches);
        end
        $display("%-28s trim %2d after %2d cycles, %s", name, trim, cycles, verdict);
        case_mismatches = 0;
    endtask

    // Print the figures and stop
    task automatic report();
        $display("%0d cases passed, %0d failed, %0d checks", passed, failed, checks);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", mismatches);
        $finish(0);
    endtask

    // Run one full calibration for a needed code
    task automatic full_case(int code, real phase);
        int cycles;

        assert_reset();
        hold_and_release(2, phase);
        calibrate(code, cycles);
        check_hold(clamp_code(code), HOLD_CYCLES);
        if (code >= 0 && code <= 63)
            check_residual();
        finish_case($sformatf("needed code %0d", code), cycles);
    endtask


    // Wait until a counted edge and a time past it
    task automatic to_edge(int edge_count, real phase);
        while (edges < edge_count) begin
            @(posedge clk);
            #0.01;
        end
        #(phase - 0.01);
    endtask

    function automatic int later(int first, int second);
        return first > second ? first : second;
    endfunction

    // Raise pd between clock edges and check that sleep follows without an edge
    task automatic raise_pd();
        int start;

        start = edges;
        pd = 1'b1;
        #0.01;
        check(edges == start && sleep === 1'b1 && cal_done === 1'b0 && search === 1'b0 && cmp_clk === 1'b0,
              $sformatf("pd high: sleep %b cal_done %b search %b cmp_clk %b", sleep, cal_done, search, cmp_clk));
    endtask

    // Lower pd between clock edges and check that sleep holds until the synchroniser lets it fall
    task automatic lower_pd();
        pd = 1'b0;
        #0.01;
        check(sleep === 1'b1, "sleep falls with pd");
    endtask

    // Stay asleep for whole cycles, checking that the code holds
    task automatic stay_asleep(int cycles, int code);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check(sleep === 1'b1 && cal_done === 1'b0 && (code < 0 || trim === 6'(code)) && cycle_strobes == 0,
                  $sformatf("asleep: sleep %b cal_done %b trim %0d with %0d strobes", sleep, cal_done, trim,
                            cycle_strobes));
        end
    endtask

    // Wait for sleep to end
    task automatic await_wake();
        int cycles;

        cycles = 0;
        while (sleep !== 1'b0 && cycles < 4) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(sleep === 1'b0, $sformatf("sleep high %0d cycles after pd fell", cycles));
    endtask

    // Wait for cal_done and check its edge, the code and the strobes since reset or sleep
    task automatic await_done(int expected_edge, int code, int expected_strobes, string name);
        int cycles;

        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 3 * LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cal_done === 1'b1, $sformatf("%s: cal_done low after %0d cycles", name, cycles));
        check(done_edge == expected_edge,
              $sformatf("%s: cal_done on edge %0d, expected %0d", name, done_edge, expected_edge));
        check(code < 0 || trim === 6'(code), $sformatf("%s: trim %0d, expected %0d", name, trim, code));
        check(run_strobes == expected_strobes,
              $sformatf("%s: %0d strobes, expected %0d", name, run_strobes, expected_strobes));
    endtask

    // Leave the opposite of the first decision in the comparator latch
    task automatic prime(int code);
        set_needed(code);
        harness.channel.cmp = !(code >= 32);
    endtask

    // Calibrate from reset and hold the code long enough to keep it
    task automatic calibrate_and_keep(int code, real phase);
        int cycles;

        assert_reset();
        hold_and_release(2, phase);
        calibrate(code, cycles);
        check_hold(clamp_code(code), 3);
    endtask

    // Expected edge of cal_done after a search that waits for the release and the wake-up
    function automatic int search_done_edge();
        return later(release_edge + 3, sleep_fell_edge + wake_cycles) + 6;
    endfunction

    // Put pd into one cycle of a search and check the full calibration after the wake-up
    // Cycle 0 is the synchroniser's last cycle, cycles 1 to 6 strobe, and cycle 7 follows
    // cal_done, before the SAR keeps the code.
    task automatic pd_in_search(int cycle, real phase, int code_before, int code_after);
        assert_reset();
        prime(code_before);
        hold_and_release(2, 200.5);
        to_edge(release_edge + 2 + cycle, phase);
        raise_pd();
        stay_asleep(2, -1);
        #(300.5);
        prime(code_after);
        lower_pd();
        await_wake();
        await_done(search_done_edge(), clamp_code(code_after), 6, "search after pd");
        check_hold(clamp_code(code_after), 4);
        check_residual();
        finish_case($sformatf("pd in cycle %0d at %0.1f ns", cycle, phase), done_edge - pd_fell_edge);
    endtask

    // Sleep after cal_done for a pulse of pd and check the kept code after the wake-up
    task automatic pd_after_done(int code, real phase, real width, string name);
        calibrate_and_keep(code, 611.5);
        @(posedge clk);
        #(phase);
        raise_pd();
        #(width);
        lower_pd();
        await_wake();
        await_done(sleep_fell_edge + wake_cycles, clamp_code(code), 0, name);
        check_hold(clamp_code(code), 4);
        check_residual();
        finish_case(name, done_edge - pd_fell_edge);
    endtask

    // Load a code at the release of reset and check it without a strobe
    task automatic load_case(int code, real phase);
        assert_reset();
        prime(63 - code);
        trim_in = 6'(code);
        trim_load = 1'b1;
        hold_and_release(2, phase);
        await_done(release_edge + 4, code, 0, "load");
        check_hold(code, 3);
        trim_load = 1'b0;
        trim_in = 6'(~code);
        check_hold(code, 1);
        finish_case($sformatf("load code %0d", code), done_edge - release_edge);
    endtask

    // Give every flop of the SAR an unknown or a random state, as after power-up
    // reset_sync stays unknown in both, so that rst_n falling is an edge at reset_n too.
    task automatic scramble_flops(bit unknown, int seed);
        int value;

        value = seed;
        force harness.sar.reset_sync = 2'bxx;
        if (unknown) begin
            force harness.sar.load = 1'bx;
            force harness.sar.sleep_sync = 2'bxx;
            force harness.sar.wake_count = 'x;
            force harness.sar.trim = 6'bxxxxxx;
            force harness.sar.trial = 6'bxxxxxx;
            force harness.sar.busy = 1'bx;
            force harness.sar.done = 1'bx;
            force harness.sar.kept = 1'bx;
            force harness.sar.begun = 1'bx;
            force harness.sar.clock_gate.enable_held = 1'bx;
            #1;
            release harness.sar.load;
            release harness.sar.sleep_sync;
            release harness.sar.wake_count;
            release harness.sar.trim;
            release harness.sar.trial;
            release harness.sar.busy;
            release harness.sar.done;
            release harness.sar.kept;
            release harness.sar.begun;
            release harness.sar.clock_gate.enable_held;
        end else begin
            harness.sar.load = 1'($urandom(value));
            harness.sar.sleep_sync = 2'($urandom);
            harness.sar.wake_count = $bits(harness.sar.wake_count)'($urandom);
            harness.sar.trim = 6'($urandom);
            harness.sar.trial = 6'($urandom);
            harness.sar.busy = 1'($urandom);
            harness.sar.done = 1'b1;
            harness.sar.kept = 1'b1;
            harness.sar.begun = 1'b1;
            harness.sar.clock_gate.enable_held = 1'($urandom);
            #1;
        end
        release harness.sar.reset_sync;
    endtask

    // Power up from scrambled flops under the power-up rule and check the first calibration
    // rst_n is held low and pd high for three cycles with the clock running, then released:
    // pd first and rst_n after the wake (order 0), rst_n first and pd three cycles later
    // (order 1), or both at once (order 2). With trim_load high the first calibration must
    // load trim_in, otherwise it must be a full search.
    task automatic power_up(bit unknown, int seed, int order, bit loading, int code);
        string name;

        name = $sformatf("power-up, %s flops, order %0d, %s %0d", unknown ? "unknown" : "random", order,
                         loading ? "load" : "search", code);
        watching = 1'b0;
        @(negedge clk);
        #(123.5);
        rst_n = 1'bx;
        pd = 1'bx;
        trim_load = 1'bx;
        trim_in = 6'bxxxxxx;
        scramble_flops(unknown, seed);
        #(200.0);
        rst_n = 1'b0;
        pd = 1'b1;
        trim_load = loading;
        trim_in = loading ? 6'(code) : 6'(~code);
        strobes = 0;
        run_strobes = 0;
        search_strobe = 1'b0;
        #0.01;
        watching = 1'b1;
        check(sleep === 1'b1 && trim === 6'b100000 && cal_done === 1'b0 && search === 1'b0 && cmp_clk === 1'b0,
              $sformatf("%s: sleep %b trim %b cal_done %b search %b cmp_clk %b", name, sleep, trim, cal_done,
                        search, cmp_clk));
        prime(loading ? 63 - code : code);
        stay_asleep(3, 32);
        #(250.5);
        if (order == 0) begin
            prime(loading ? 63 - code : code);
            lower_pd();
            await_wake();
            @(posedge clk);
            #(300.5);
            rst_n = 1'b1;
        end else if (order == 1) begin
            rst_n = 1'b1;
            stay_asleep(3, 32);
            #(100.5);
            prime(loading ? 63 - code : code);
            lower_pd();
            await_wake();
        end else begin
            prime(loading ? 63 - code : code);
            rst_n = 1'b1;
            lower_pd();
            await_wake();
        end
        if (loading) begin
            await_done(later(release_edge + 4, sleep_fell_edge + wake_cycles), code, 0, name);
            check_hold(code, 4);
            trim_load = 1'b0;
        end else begin
            await_done(search_done_edge(), code, 6, name);
            check_hold(code, 4);
            check_residual();
        end
        finish_case(name, done_edge - pd_fell_edge);
    endtask

    initial begin
        int  cycles;
        real phase;

        $timeformat(-9, 0, " ns", 0);
        $display("faglo_sar bench on faglo_channel, clock 1 MHz, limit %0d cycles", LIMIT_CYCLES);

        wake_cycles = harness.sar.WAKE_CYCLES;
        $display("wake-up count %0d cycles", wake_cycles);

        // Power up with pd high and rst_n low, as the power-up rule asks
        // The search after it has no target yet, so only its timing is checked.
        rst_n = 1'b0;
        pd = 1'b1;
        @(posedge clk);
        watching = 1'b1;
        harness.channel.noise_rms = 0.0;
        harness.channel.offset = 0.0;
        harness.channel.comparator_offset = 0.0;
        check(sleep === 1'b1 && trim === 6'b100000 && cal_done === 1'b0 && search === 1'b0,
              "outputs at power-up with pd high");
        stay_asleep(2, 32);
        #(300.5);
        lower_pd();
        await_wake();
        #(300.5);
        rst_n = 1'b1;
        targeted = 1'b0;
        await_done(search_done_edge(), -1, 6, "power-up");
        targeted = 1'b1;
        finish_case("pd at power-up", done_edge - pd_fell_edge);

        // Measure the model's output at code 32 in reset without noise or offset
        assert_reset();
        #2000;
        check(trim === 6'b100000 && cal_done === 1'b0, "code 32 not held in reset");
        untrimmed = out - harness.channel.vmid;
        $display("untrimmed output at %0.0f pA in both pixels: %.3f mV", 1.0e12 * CURRENT, 1.0e3 * untrimmed);

        // Sweep every code and a few offsets beyond the range
        for (int code = -4; code <= 67; code++) begin
            phase = 10.25 + ((code + 4) * 137) % 980;
            full_case(code, phase);
        end
        full_case(-40, 733.5);
        full_case(100, 266.5);

        // Hold the code over many cycles while the output crosses vmid
        assert_reset();
        hold_and_release(2, 500.5);
        calibrate(21, cycles);
        check_hold(21, HOLD_CYCLES);
        check_residual();
        fork
            check_hold(21, LONG_HOLD_CYCLES);
            for (int i = 0; i < LONG_HOLD_CYCLES; i++) begin
                harness.channel.offset = (i % 2 != 0 ? 1.0 : -1.0) * 0.25 * (i % 17) / 16.0;
                #(1000);
            end
        join
        finish_case("long hold", cycles);

        // Restart after a reset in the middle of a strobe
        assert_reset();
        hold_and_release(1, 321.5);
        set_needed(45);
        for (int i = 0; i < 10 && run_strobes < 3; i++) begin
            @(negedge clk);
            #1;
        end
        #249;
        check(cmp_clk === 1'b1, "comparator clock not running in the search");
        assert_reset();
        hold_and_release(2, 611.5);
        calibrate(12, cycles);
        check_hold(12, HOLD_CYCLES);
        check_residual();
        finish_case("reset in a search", cycles);

        // Restart after a reset between strobes
        assert_reset();
        hold_and_release(1, 200.5);
        set_needed(52);
        for (int i = 0; i < 10 && run_strobes < 4; i++) begin
            @(negedge clk);
            #1;
        end
        #600;
        check(cmp_clk === 1'b0 && cal_done === 1'b0, "not between strobes of a search");
        assert_reset();
        hold_and_release(1, 911.5);
        calibrate(38, cycles);
        check_hold(38, HOLD_CYCLES);
        check_residual();
        finish_case("reset between strobes", cycles);

        // Restart after a reset inside the synchroniser
        assert_reset();
        hold_and_release(1, 95.5);
        @(posedge clk);
        #200;
        assert_reset();
        hold_and_release(1, 411.5);
        calibrate(27, cycles);
        check_hold(27, HOLD_CYCLES);
        check_residual();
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
        check_hold(9, HOLD_CYCLES);
        check_residual();
        finish_case("short reset pulse", cycles);

        // Sleep in reset, then release reset within the wake-up
        assert_reset();
        @(posedge clk);
        #(300.5);
        raise_pd();
        stay_asleep(3, 32);
        #(200.5);
        prime(40);
        lower_pd();
        await_wake();
        @(posedge clk);
        #(400.5);
        rst_n = 1'b1;
        #0.01;
        await_done(search_done_edge(), 40, 6, "pd in reset");
        check_hold(40, 4);
        check_residual();
        finish_case("pd in reset", done_edge - pd_fell_edge);

        // Abort a search with pd in each cycle, before and during the strobe
        for (int cycle = 0; cycle <= 7; cycle++) begin
            pd_in_search(cycle, 250.5, 17 + 5 * cycle, 50 - 3 * cycle);
            pd_in_search(cycle, 750.5, 46 - 4 * cycle, 11 + 6 * cycle);
        end

        // Keep the code through sleep, with long and short pulses of pd at both clock levels
        pd_after_done(23, 250.5, 4000.0, "pd after cal_done, high");
        pd_after_done(44, 750.5, 6000.0, "pd after cal_done, low");
        pd_after_done(5, 100.5, 30.0, "pd glitch in the high phase");
        pd_after_done(58, 600.5, 30.0, "pd glitch in the low phase");
        pd_after_done(31, 300.5, 400.0, "pd glitch across an edge");
        pd_after_done(0, 520.5, 960.0, "pd glitch across two levels");
        pd_after_done(63, 10.5, 975.0, "pd glitch of most of a cycle");

        // Cut a strobe with a pd glitch
        assert_reset();
        prime(36);
        hold_and_release(2, 200.5);
        to_edge(release_edge + 5, 600.5);
        check(cmp_clk === 1'b1, "comparator clock not running in the search");
        raise_pd();
        #(40.0);
        prime(19);
        lower_pd();
        await_wake();
        await_done(search_done_edge(), 19, 6, "pd glitch in a strobe");
        check_hold(19, 4);
        check_residual();
        finish_case("pd glitch in a strobe", done_edge - pd_fell_edge);

        // Sleep with the clock stopped in a strobe, then restart it
        // The clock is released a little after a falling edge would have come, so its phase holds.
        assert_reset();
        prime(29);
        hold_and_release(2, 200.5);
        to_edge(release_edge + 6, 600.5);
        force harness.clk = 1'b0;
        #(2000.0);
        check(cmp_clk === 1'b1, "comparator clock not held in the stopped strobe");
        raise_pd();
        #(3000.0);
        prime(52);
        lower_pd();
        #(5000.0);
        check(sleep === 1'b1 && cal_done === 1'b0 && search === 1'b0, "sleep ended with the clock stopped");
        #(1100 - $time % 1000);
        release harness.clk;
        await_wake();
        await_done(search_done_edge(), 52, 6, "clock stopped in a strobe");
        check_hold(52, 4);
        check_residual();
        finish_case("pd with the clock stopped", done_edge - pd_fell_edge);

        // Sleep with the clock stopped high after cal_done
        calibrate_and_keep(14, 411.5);
        @(posedge clk);
        #(200.5);
        force harness.clk = 1'b1;
        #(1500.0);
        raise_pd();
        #(700.0);
        lower_pd();
        #(3000.0);
        check(sleep === 1'b1 && cal_done === 1'b0 && trim === 6'd14, "sleep ended with the clock stopped");
        #(1600 - $time % 1000);
        release harness.clk;
        await_wake();
        await_done(sleep_fell_edge + wake_cycles, 14, 0, "clock stopped after cal_done");
        check_hold(14, 4);
        check_residual();
        finish_case("pd with the clock stopped high", done_edge - pd_fell_edge);

        // Reset while asleep discards the kept code, released before pd falls
        calibrate_and_keep(48, 311.5);
        @(posedge clk);
        #(700.5);
        raise_pd();
        stay_asleep(1, 48);
        #(300.5);
        assert_reset();
        check(sleep === 1'b1, "reset ended sleep");
        stay_asleep(3, 32);
        #(100.5);
        rst_n = 1'b1;
        stay_asleep(5, 32);
        #(250.5);
        prime(8);
        lower_pd();
        await_wake();
        await_done(search_done_edge(), 8, 6, "reset asleep");
        check_hold(8, 4);
        check_residual();
        finish_case("reset while asleep", done_edge - pd_fell_edge);

        // Reset while asleep, released after pd falls
        calibrate_and_keep(20, 811.5);
        @(posedge clk);
        #(100.5);
        raise_pd();
        #(3000.0);
        assert_reset();
        #(2000.0);
        prime(43);
        lower_pd();
        await_wake();
        @(posedge clk);
        @(posedge clk);
        #(600.5);
        rst_n = 1'b1;
        #0.01;
        await_done(search_done_edge(), 43, 6, "reset over the fall of pd");
        check_hold(43, 4);
        check_residual();
        finish_case("reset over the fall of pd", done_edge - pd_fell_edge);

        // Reset in the wake-up count, which must not cut it short
        calibrate_and_keep(39, 511.5);
        @(posedge clk);
        #(300.5);
        raise_pd();
        #(2000.0);
        lower_pd();
        await_wake();
        @(posedge clk);
        #(100.5);
        assert_reset();
        prime(26);
        @(posedge clk);
        #(150.5);
        rst_n = 1'b1;
        #0.01;
        await_done(search_done_edge(), 26, 6, "reset in the wake-up");
        check(done_edge == sleep_fell_edge + wake_cycles + 6,
              $sformatf("search ended %0d edges after sleep fell", done_edge - sleep_fell_edge));
        check_hold(26, 4);
        check_residual();
        finish_case("reset in the wake-up", done_edge - pd_fell_edge);

        // Load every code
        for (int code = 0; code <= 63; code++)
            load_case(code, 10.25 + (code * 211) % 980);

        // Keep a loaded code through sleep
        load_case(45, 333.5);
        @(posedge clk);
        #(650.5);
        raise_pd();
        stay_asleep(3, 45);
        lower_pd();
        await_wake();
        await_done(sleep_fell_edge + wake_cycles, 45, 0, "loaded code through sleep");
        check_hold(45, 4);
        finish_case("loaded code through sleep", done_edge - pd_fell_edge);

        // Toggle trim_load and trim_in through a search, which ignores them
        assert_reset();
        prime(35);
        hold_and_release(2, 700.5);
        fork
            calibrate(35, cycles);
            begin
                wait (search === 1'b1);
                for (int i = 0; i < 40 && cal_done !== 1'b1; i++) begin
                    #(250.0);
                    trim_load = ~trim_load;
                    trim_in = 6'(i * 29);
                end
            end
        join
        trim_load = 1'b0;
        check_hold(35, HOLD_CYCLES);
        check_residual();
        finish_case("trim_load in a search", cycles);

        // Release a load with pd high, then wake
        // The clock is gated while pd is high, so the code is loaded only after the wake-up.
        assert_reset();
        raise_pd();
        prime(2);
        trim_in = 6'd57;
        trim_load = 1'b1;
        stay_asleep(2, 32);
        #(450.5);
        rst_n = 1'b1;
        stay_asleep(7, 32);
        #(120.5);
        lower_pd();
        await_wake();
        await_done(later(release_edge + 4, sleep_fell_edge + wake_cycles), 57, 0, "load asleep");
        check_hold(57, 4);
        trim_load = 1'b0;
        finish_case("load released asleep", done_edge - pd_fell_edge);

        // Release a load in the wake-up count
        assert_reset();
        raise_pd();
        trim_in = 6'd6;
        trim_load = 1'b1;
        stay_asleep(3, 32);
        #(250.5);
        lower_pd();
        await_wake();
        @(posedge clk);
        #(850.5);
        rst_n = 1'b1;
        #0.01;
        await_done(later(release_edge + 4, sleep_fell_edge + wake_cycles), 6, 0, "load in the wake-up");
        check(done_edge == sleep_fell_edge + wake_cycles,
              $sformatf("load done %0d edges after sleep fell", done_edge - sleep_fell_edge));
        check_hold(6, 4);
        trim_load = 1'b0;
        finish_case("load released waking", done_edge - pd_fell_edge);

        // Power up from unknown and from random flops in each order of release
        for (int order = 0; order <= 2; order++) begin
            power_up(1'b1, 0, order, 1'b0, 13 + 17 * order);
            power_up(1'b1, 0, order, 1'b1, 59 - 21 * order);
            power_up(1'b0, 11 + order, order, 1'b0, 42 - 15 * order);
            power_up(1'b0, 23 + order, order, 1'b1, 7 + 9 * order);
        end

        report();
    end

    // Stop a run that hangs
    always @(posedge clk) begin
        if (++total_cycles > LIMIT_RUN_CYCLES) begin
            check(1'b0, $sformatf("run stopped after %0d cycles", LIMIT_RUN_CYCLES));
            finish_case("stopped case", 0);
            report();
        end
    end

endmodule
