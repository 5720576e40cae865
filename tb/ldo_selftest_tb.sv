// ----------------------------------------------------------------------------
// ldo_selftest_tb.sv     self-checking sequencer testbench, analog side modelled
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ldo_selftest_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS   = 50.0;
    localparam real ARM_NS     = 2000.0;
    localparam real CHECK_NS   = 1000.0;
    localparam real QUIET_NS   = 1000.0;
    localparam real STEP_NS    = 4000.0;
    localparam real RELEASE_NS = 4000.0;
    localparam real TEST_NS    = ARM_NS + CHECK_NS + QUIET_NS + STEP_NS + RELEASE_NS;

    // start to done is 240 cycles plus the synchroniser
    localparam int  TIMEOUT_CYCLES = 400;

    // ------------------------------------------------------------------------
    // Analog model
    // ------------------------------------------------------------------------

    localparam real VOUT_NOMINAL   = 1.50;
    localparam real TRIP_LO        = 4.0 / 3.0;
    localparam real TRIP_HI        = 5.0 / 3.0;
    localparam real COMPARE_NS     = 10.0;
    localparam real CHECK_RISE_NS  = 60.0;
    localparam real OVERDRIVE_NS   = 150.0;
    localparam real SINK_MA        = 9.9;
    localparam real SINK_EDGE_NS   = 100.0;
    localparam real LOAD_TRIP_MA   = 1.0;
    localparam real LOAD_DELAY_NS  = 50.0;

    // About a 40 mV dip on the 100 ns step and the same overshoot on release,
    // recovering with 200 ns, well inside the window.
    localparam real DROOP_V_PER_MA = 0.0051;
    localparam real SETTLE_TAU_NS  = 200.0;

    localparam real EXCURSION_LO   = 1.30;
    localparam real EXCURSION_HI   = 1.70;

    typedef enum int {IN_ARM, IN_CHECK, IN_QUIET, IN_STEP, IN_RELEASE} step_t;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic clk     = 1'b0;
    logic rst_n   = 1'b1;
    logic start   = 1'b0;
    logic cmp_lo;
    logic cmp_hi;
    logic load_hi;
    logic test_en;
    logic check;
    logic sink_en;
    logic done;
    logic pass;

    ldo_selftest dut (.*);

    // clock held for 100 ns, so that the first reset is seen without one
    initial begin
        #(2.0 * CLOCK_NS);
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Faults of the part
    // ------------------------------------------------------------------------

    logic lo_dead      = 1'b0;
    logic hi_dead      = 1'b0;
    logic sink_dead    = 1'b0;
    logic load_stuck   = 1'b0;
    logic forcing      = 1'b0;
    real  forced_level = VOUT_NOMINAL;
    real  overdrive_ns = OVERDRIVE_NS;

    // ------------------------------------------------------------------------
    // Sink and output
    // ------------------------------------------------------------------------

    real sink_ma   = 0.0;
    real load_ma   = 0.0;
    real deviation = 0.0;
    real vout      = VOUT_NOMINAL;

    always #1 begin : output_model
        real target;
        real slew;
        real previous;

        // sink ramp, 100 ns
        target = (test_en === 1'b1 && sink_en === 1'b1 && !sink_dead) ? SINK_MA : 0.0;
        slew   = SINK_MA / SINK_EDGE_NS;
        if (sink_ma < target)
            sink_ma = (sink_ma + slew < target) ? sink_ma + slew : target;
        else if (sink_ma > target)
            sink_ma = (sink_ma - slew > target) ? sink_ma - slew : target;

        // test-mode base load, 0.1 mA
        previous  = load_ma;
        load_ma   = (test_en === 1'b1 ? 0.1 : 0.0) + sink_ma;
        deviation = deviation * $exp(-1.0 / SETTLE_TAU_NS) - DROOP_V_PER_MA * (load_ma - previous);
        vout      = forcing ? forced_level : VOUT_NOMINAL + deviation;
    end

    // ------------------------------------------------------------------------
    // Window comparator and load_hi
    // ------------------------------------------------------------------------

    // check moves both comparator inputs across their trips. After it falls,
    // the comparators take overdrive_ns to recover.
    logic check_force = 1'b0;

    always @(check)
        if (check === 1'b1) check_force <= #(CHECK_RISE_NS) 1'b1;
        else                check_force <= #(overdrive_ns)  1'b0;

    logic lo_raw;
    logic hi_raw;
    logic load_raw;
    logic cmp_lo_model  = 1'b0;
    logic cmp_hi_model  = 1'b0;
    logic load_hi_model = 1'b0;

    always @* begin
        lo_raw   = test_en === 1'b1 && (check_force || vout < TRIP_LO);
        hi_raw   = test_en === 1'b1 && (check_force || vout > TRIP_HI);
        load_raw = test_en === 1'b1 && load_ma > LOAD_TRIP_MA;
    end

    // transport delays, so that a pulse shorter than the delay still passes
    always @(lo_raw)   cmp_lo_model  <= #(COMPARE_NS)    lo_raw;
    always @(hi_raw)   cmp_hi_model  <= #(COMPARE_NS)    hi_raw;
    always @(load_raw) load_hi_model <= #(LOAD_DELAY_NS) load_raw;

    assign cmp_lo  = lo_dead    ? 1'b0 : cmp_lo_model;
    assign cmp_hi  = hi_dead    ? 1'b0 : cmp_hi_model;
    assign load_hi = load_stuck ? 1'b1 : load_hi_model;

    // ------------------------------------------------------------------------
    // Output record
    // ------------------------------------------------------------------------

    realtime test_en_rise;
    realtime test_en_fall;
    realtime check_rise;
    realtime check_fall;
    realtime sink_rise;
    realtime sink_fall;
    realtime done_rise;
    int      test_starts;
    int      pass_in_test;
    int      excursion_edges;
    logic    excursion_window = 1'b0;

    always @(posedge test_en) begin
        test_en_rise = $realtime;
        test_starts  = test_starts + 1;
    end

    always @(negedge test_en) test_en_fall = $realtime;
    always @(posedge check)   check_rise   = $realtime;
    always @(negedge check)   check_fall   = $realtime;
    always @(posedge sink_en) sink_rise    = $realtime;
    always @(negedge sink_en) sink_fall    = $realtime;
    always @(posedge done)    done_rise    = $realtime;

    always @(negedge clk)
        if (test_en === 1'b1 && pass !== 1'b0) pass_in_test = pass_in_test + 1;

    // A comparator seen high at a clock edge during an excursion shows that
    // the level synchroniser can catch it without the capture flops.
    always @(posedge clk)
        if (excursion_window && (cmp_lo === 1'b1 || cmp_hi === 1'b1))
            excursion_edges = excursion_edges + 1;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    failures        = 0;
    int    unknown_outputs = 0;
    string case_name;
    string misses;
    realtime case_start;

    task automatic miss(input string text);
        failures = failures + 1;
        if (misses == "") misses = text;
        else              misses = {misses, ", expected ", text};
    endtask

    task automatic expect_bit(input string what, input logic expected, input logic got);
        if (got !== expected) miss($sformatf("%s %b got %b", what, expected, got));
    endtask

    task automatic expect_count(input string what, input int expected, input int got);
        if (got != expected) miss($sformatf("%s %0d got %0d", what, expected, got));
    endtask

    task automatic expect_ns(input string what, input real expected, input real got);
        if (got < expected - 0.5 || got > expected + 0.5)
            miss($sformatf("%s %0.1f ns got %0.1f ns", what, expected, got));
    endtask

    // Every output must be known, and each one resets to 0.
    task automatic expect_reset_outputs(input string when);
        logic [4:0] outputs;
        outputs = {test_en, check, sink_en, done, pass};
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
        expect_bit({"test_en ", when}, 1'b0, test_en);
        expect_bit({"check ", when},   1'b0, check);
        expect_bit({"sink_en ", when}, 1'b0, sink_en);
        expect_bit({"done ", when},    1'b0, done);
        expect_bit({"pass ", when},    1'b0, pass);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clear_record;
        test_en_rise    = -1.0;
        test_en_fall    = -1.0;
        check_rise      = -1.0;
        check_fall      = -1.0;
        sink_rise       = -1.0;
        sink_fall       = -1.0;
        done_rise       = -1.0;
        test_starts     = 0;
        pass_in_test    = 0;
        excursion_edges = 0;
    endtask

    task automatic begin_case(input string name);
        case_name    = name;
        misses       = "";
        lo_dead      = 1'b0;
        hi_dead      = 1'b0;
        sink_dead    = 1'b0;
        load_stuck   = 1'b0;
        forcing      = 1'b0;
        overdrive_ns = OVERDRIVE_NS;
        clear_record();
    endtask

    task automatic end_case;
        if (misses == "") $display("case %s: ok", case_name);
        else              $display("case %s: MISS expected %s", case_name, misses);
    endtask

    task automatic apply_reset;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic launch;
        clear_record();
        case_start = $realtime;
        pulse_start();
    endtask

    task automatic wait_done;
        int cycles;
        cycles = 0;
        while (done_rise <= case_start && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        repeat (4) @(negedge clk);
    endtask

    // Verdict, end state and step lengths of the last test
    task automatic expect_verdict(input logic expected_pass, input int expected_starts);
        expect_bit("done", 1'b1, done);
        expect_bit("pass", expected_pass, pass);
        expect_bit("test_en at the end", 1'b0, test_en);
        expect_bit("check at the end", 1'b0, check);
        expect_bit("sink_en at the end", 1'b0, sink_en);
        expect_count("tests started", expected_starts, test_starts);
        expect_count("cycles with pass high in a test", 0, pass_in_test);
        expect_ns("arm", ARM_NS, check_rise - test_en_rise);
        expect_ns("check", CHECK_NS, check_fall - check_rise);
        expect_ns("quiet", QUIET_NS, sink_rise - check_fall);
        expect_ns("step", STEP_NS, sink_fall - sink_rise);
        expect_ns("release", RELEASE_NS, test_en_fall - sink_fall);
        expect_ns("test", TEST_NS, test_en_fall - test_en_rise);
        expect_ns("done after test_en", 0.0, done_rise - test_en_fall);
    endtask

    task automatic run_test(input logic expected_pass);
        launch();
        wait_done();
        expect_verdict(expected_pass, 1);
    endtask

    task automatic wait_step(input step_t step);
        case (step)
            IN_ARM:     @(posedge test_en);
            IN_CHECK:   @(posedge check);
            IN_QUIET:   @(negedge check);
            IN_STEP:    @(posedge sink_en);
            IN_RELEASE: @(negedge sink_en);
        endcase
    endtask

    task automatic start_in(input step_t step, input int cycles);
        wait_step(step);
        repeat (cycles) @(negedge clk);
        pulse_start();
    endtask

    // The excursion starts 15 ns after a clock edge, so a short one falls
    // between two edges.
    task automatic excursion(input step_t step, input int cycles, input real width_ns,
                             input real level);
        wait_step(step);
        repeat (cycles) @(posedge clk);
        #15;
        forced_level     = level;
        forcing          = 1'b1;
        excursion_window = 1'b1;
        #(width_ns);
        forcing          = 1'b0;
        #(COMPARE_NS + 1.0);
        excursion_window = 1'b0;
    endtask

    task automatic excursion_case(input string name, input step_t step, input int cycles,
                                  input real width_ns, input real level);
        begin_case(name);
        apply_reset();
        fork
            run_test(1'b0);
            excursion(step, cycles, width_ns, level);
        join
        if (width_ns < CLOCK_NS) expect_count("comparator high at a clock edge", 0, excursion_edges);
        else if (excursion_edges == 0) miss("comparator high at a clock edge at least once got 0");
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin : cases
        // waveform on +dump
        if ($test$plusargs("dump")) begin
            $dumpfile("ldo_selftest_tb.vcd");
            $dumpvars(0, ldo_selftest_tb);
        end

        // Reset before the first clock edge
        begin_case("reset");
        #10;
        rst_n = 1'b0;
        #10;
        expect_reset_outputs("in reset without clock");
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        expect_reset_outputs("after reset");
        end_case();

        // Good part
        begin_case("clean");
        apply_reset();
        run_test(1'b1);
        end_case();

        // Comparators recovering from check within the 400 ns allowed
        begin_case("slow_recovery");
        overdrive_ns = 350.0;
        apply_reset();
        run_test(1'b1);
        end_case();

        begin_case("late_recovery");
        overdrive_ns = 600.0;
        apply_reset();
        run_test(1'b0);
        end_case();

        // Output outside the window
        excursion_case("quiet_low",          IN_QUIET,   12, 200.0, EXCURSION_LO);
        excursion_case("quiet_high",         IN_QUIET,   12, 200.0, EXCURSION_HI);
        excursion_case("step_low",           IN_STEP,    40, 200.0, EXCURSION_LO);
        excursion_case("step_high",          IN_STEP,    40, 200.0, EXCURSION_HI);
        excursion_case("release_low",        IN_RELEASE, 40, 200.0, EXCURSION_LO);
        excursion_case("release_high",       IN_RELEASE, 40, 200.0, EXCURSION_HI);
        excursion_case("quiet_high_short",   IN_QUIET,    8,  20.0, EXCURSION_HI);
        excursion_case("release_low_short",  IN_RELEASE, 40,  20.0, EXCURSION_LO);

        // Dead blocks
        begin_case("dead_cmp_lo");
        lo_dead = 1'b1;
        apply_reset();
        run_test(1'b0);
        end_case();

        begin_case("dead_cmp_hi");
        hi_dead = 1'b1;
        apply_reset();
        run_test(1'b0);
        end_case();

        begin_case("dead_sink");
        sink_dead = 1'b1;
        apply_reset();
        run_test(1'b0);
        end_case();

        // No bias: comparators low, no sink current, no load_hi
        begin_case("dead_bias");
        lo_dead   = 1'b1;
        hi_dead   = 1'b1;
        sink_dead = 1'b1;
        apply_reset();
        run_test(1'b0);
        end_case();

        begin_case("load_hi_stuck");
        load_stuck = 1'b1;
        apply_reset();
        run_test(1'b0);
        end_case();

        // A second start in any step is ignored
        begin_case("restart_clean");
        apply_reset();
        fork
            run_test(1'b1);
            start_in(IN_ARM, 10);
            start_in(IN_CHECK, 5);
            start_in(IN_QUIET, 5);
            start_in(IN_STEP, 20);
            start_in(IN_RELEASE, 20);
        join
        end_case();

        begin_case("restart_after_excursion");
        apply_reset();
        fork
            run_test(1'b0);
            excursion(IN_QUIET, 12, 200.0, EXCURSION_LO);
            start_in(IN_STEP, 20);
            start_in(IN_RELEASE, 20);
        join
        end_case();

        // The capture flops hold an excursion until done, so only a flag set
        // by check shows a start that clears it in a later step.
        begin_case("restart_after_dead_cmp");
        lo_dead = 1'b1;
        apply_reset();
        fork
            run_test(1'b0);
            start_in(IN_QUIET, 5);
            start_in(IN_STEP, 20);
            start_in(IN_RELEASE, 20);
        join
        end_case();

        // One test for a start held high
        begin_case("start_held");
        apply_reset();
        clear_record();
        case_start = $realtime;
        @(negedge clk);
        start = 1'b1;
        wait_done();
        repeat (TIMEOUT_CYCLES) @(negedge clk);
        expect_verdict(1'b1, 1);
        start = 1'b0;
        end_case();

        // A start held through reset is no rising edge
        begin_case("start_through_reset");
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b1;
        repeat (4) @(negedge clk);
        clear_record();
        rst_n = 1'b1;
        repeat (TIMEOUT_CYCLES) @(negedge clk);
        expect_count("tests started", 0, test_starts);
        expect_bit("done", 1'b0, done);
        start = 1'b0;
        repeat (4) @(negedge clk);
        run_test(1'b1);
        end_case();

        // The flag is cleared on entering arm
        begin_case("rerun_after_fail");
        apply_reset();
        fork
            run_test(1'b0);
            excursion(IN_STEP, 40, 200.0, EXCURSION_LO);
        join
        run_test(1'b1);
        end_case();

        // Reset in step after a failed quiet, then a good test
        begin_case("reset_mid_test");
        apply_reset();
        launch();
        excursion(IN_QUIET, 12, 200.0, EXCURSION_LO);
        @(posedge sink_en);
        repeat (20) @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_reset_outputs("in reset");
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        expect_reset_outputs("after reset");
        run_test(1'b1);
        end_case();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin : watchdog
        #(1.0e6);
        $fatal(1, "bench did not finish within 1 ms");
    end

endmodule
