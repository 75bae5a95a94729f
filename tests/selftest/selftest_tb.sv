`timescale 1ns/1ps

module selftest_tb;

    // CLOCK
    // The bench moves its own inputs on falling edges, away from the rising edges that the
    // sequencer and the reference below sample on.
    logic clk = 1'b0;
    bit clock_running = 1'b1;

    always #250 clk = clock_running ? !clk : 1'b0;

    // MACRO MODEL
    logic en = 1'b0;
    real vref = 1.2;
    real vdd = 1.8;
    real vccd = 1.8;
    real vss = 0.0;
    real vout, atest;
    wire macro_trip;

    alcove_lift macro (
        .clk(clk), .en(en), .test(1'b0), .vref(vref), .vout(vout), .atest(atest),
        .trip(macro_trip), .vdd(vdd), .vccd(vccd), .vss(vss)
    );

    // SEQUENCER
    // The trip line carries the driver's 1 ns, so a model that moves trip on a clock edge
    // does not race the sequencer's first flop at that edge.
    logic rst_n = 1'b1;
    logic [9:0] low_bound = 10'd20;
    logic [9:0] high_bound = 10'd400;
    logic trip_from_bench = 1'b0;  // 1 feeds bench_trip to the sequencer instead of the model
    logic bench_trip = 1'b0;
    wire sequencer_trip;
    wire done, pass, timeout;
    wire [9:0] count;

    assign #1 sequencer_trip = trip_from_bench ? bench_trip : macro_trip;

    selftest sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .trip(sequencer_trip),
        .low_bound(low_bound), .high_bound(high_bound),
        .done(done), .pass(pass), .timeout(timeout), .count(count)
    );

    // REFERENCE TIMING
    // The sequencer samples en and trip from the third rising edge after rst_n rises. A run
    // starts at the first such edge that reads en high after en low (or reset), ends at the
    // first edge that reads trip high after one that read it low, and the count is the number
    // of edges between the two. With no trip by 1023 edges it times out. done follows two
    // edges after the end, through the synchronisers.
    int edge_index = 0;
    int live_edges = 0;
    bit run_open = 1'b0;
    bit en_low_seen = 1'b1;
    bit trip_low_seen = 1'b0;
    int run_start = 0;
    int expected_count = -1;
    bit expected_timeout = 1'b0;
    int expected_done_edge = -1;

    always @(negedge rst_n) begin
        live_edges = 0;
        run_open = 1'b0;
        en_low_seen = 1'b1;
    end

    always @(posedge clk) begin
        edge_index++;
        if (rst_n && live_edges >= 2) begin
            if (!en) begin
                run_open = 1'b0;
                en_low_seen = 1'b1;
            end else if (en_low_seen) begin
                en_low_seen = 1'b0;
                run_open = 1'b1;
                run_start = edge_index;
                trip_low_seen = !sequencer_trip;
                expected_count = -1;
                expected_timeout = 1'b0;
                expected_done_edge = -1;
            end else if (run_open) begin
                if (trip_low_seen && sequencer_trip) begin
                    run_open = 1'b0;
                    expected_count = edge_index - run_start;
                    expected_done_edge = edge_index + 2;
                end else if (edge_index - run_start == 1023) begin
                    run_open = 1'b0;
                    expected_count = 1023;
                    expected_timeout = 1'b1;
                    expected_done_edge = edge_index + 2;
                end else if (!sequencer_trip) begin
                    trip_low_seen = 1'b1;
                end
            end
        end
        if (!rst_n) live_edges = 0;
        else if (live_edges < 2) live_edges++;
    end

    // UNKNOWN OUTPUTS
    // Counted from the first reset on, one for each output port that reads x or z at a
    // falling clock edge or at a case check.
    bit reset_seen = 1'b0;
    int unknown_outputs = 0;

    function automatic int unknown_ports();
        return int'($isunknown(done)) + int'($isunknown(pass)) + int'($isunknown(timeout))
            + int'($isunknown(count));
    endfunction

    always @(negedge clk)
        if (reset_seen) unknown_outputs += unknown_ports();

    // CASE BOOKKEEPING
    int cases = 0;
    int failures = 0;
    string case_name;
    string case_errors;
    int done_edge;

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = "";
    endtask

    function automatic void check(input bit ok, input string what);
        if (!ok) case_errors = {case_errors, case_errors == "" ? "" : "; ", what};
    endfunction

    task automatic end_case();
        cases++;
        if (case_errors == "") begin
            $display("case %s: pass (count %0d)", case_name, count);
        end else begin
            failures++;
            $display("case %s: FAIL: %s", case_name, case_errors);
        end
    endtask

    // SEQUENCES
    task automatic edges(input int number);
        repeat (number) @(negedge clk);
    endtask

    // en rises on a falling edge, so the next rising edge is the first to read it
    task automatic enable();
        @(negedge clk);
        en = 1'b1;
    endtask

    // Leaves en low long enough for the model to discharge vout.
    task automatic disable_and_settle();
        @(negedge clk);
        en = 1'b0;
        edges(40);
    endtask

    // done holds the last result until a new run clears it, so only a rise counts here
    task automatic wait_done(input int limit);
        bit cleared;
        cleared = done === 1'b0;
        done_edge = -1;
        repeat (limit) begin
            @(negedge clk);
            if (cleared && done === 1'b1) begin
                done_edge = edge_index;
                return;
            end
            if (done === 1'b0) cleared = 1'b1;
        end
    endtask

    // bench_trip first reads high at the given edge after the one that first read en high
    task automatic bench_trip_at(input int edge_number);
        trip_from_bench = 1'b1;
        bench_trip = 1'b0;
        enable();
        edges(edge_number);
        bench_trip = 1'b1;
    endtask

    task automatic end_bench_trip();
        @(negedge clk);
        bench_trip = 1'b0;
        trip_from_bench = 1'b0;
    endtask

    function automatic void check_outputs(input bit want_pass, input bit want_timeout);
        unknown_outputs += unknown_ports();
        check(done === 1'b1, "done never rose");
        check(pass === want_pass, $sformatf("pass %b, expected %b", pass, want_pass));
        check(timeout === want_timeout, $sformatf("timeout %b, expected %b", timeout, want_timeout));
        check(count == expected_count, $sformatf("count %0d, reference %0d", count, expected_count));
        check(done_edge == expected_done_edge,
              $sformatf("done after edge %0d, reference %0d", done_edge, expected_done_edge));
    endfunction

    function automatic void check_cleared();
        unknown_outputs += unknown_ports();
        check(done === 1'b0 && pass === 1'b0 && timeout === 1'b0 && count === 10'd0,
              $sformatf("outputs not cleared: done %b pass %b timeout %b count %b", done, pass, timeout, count));
    endfunction

    // CASES
    int nominal = 0;

    initial begin
        // Reset test: the flops start unknown, and the reset alone, with no clock edge, must
        // clear every output.
        begin_case("reset");
        #100;
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        check_cleared();
        edges(3);
        check_cleared();
        rst_n = 1'b1;
        edges(10);
        check_cleared();
        end_case();

        // Nominal start-up with bounds of 10 to 200 us. The model's trip at 7.5 V must fall
        // well inside them, and the later cases set their bounds around this count.
        begin_case("nominal_pass");
        low_bound = 10'd20;
        high_bound = 10'd400;
        enable();
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        check(count >= 30 && count <= 200, $sformatf("count %0d outside 30 to 200", count));
        nominal = count;
        end_case();
        disable_and_settle();

        begin_case("count_below_bounds");
        low_bound = 10'(nominal + 8);
        high_bound = 10'd1023;
        enable();
        wait_done(1100);
        check_outputs(1'b0, 1'b0);
        check(count < low_bound, $sformatf("count %0d not below %0d", count, low_bound));
        end_case();
        disable_and_settle();

        begin_case("count_above_bounds");
        low_bound = 10'd0;
        high_bound = 10'(nominal - 8);
        enable();
        wait_done(1100);
        check_outputs(1'b0, 1'b0);
        check(count > high_bound, $sformatf("count %0d not above %0d", count, high_bound));
        end_case();
        disable_and_settle();

        begin_case("bounds_full_range");
        low_bound = 10'd0;
        high_bound = 10'd1023;
        enable();
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        end_case();
        disable_and_settle();

        // The shortest possible count is 1, so bounds of 0 and 0 pass nothing.
        begin_case("bounds_both_zero");
        low_bound = 10'd0;
        high_bound = 10'd0;
        enable();
        wait_done(1100);
        check_outputs(1'b0, 1'b0);
        end_case();
        disable_and_settle();

        // BOUNDS EXACTLY, BENCH TRIP
        begin_case("count_at_low_bound");
        low_bound = 10'd100;
        high_bound = 10'd200;
        bench_trip_at(100);
        wait_done(10);
        check_outputs(1'b1, 1'b0);
        check(count == 100, $sformatf("count %0d, expected 100", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("count_one_below_low_bound");
        bench_trip_at(99);
        wait_done(10);
        check_outputs(1'b0, 1'b0);
        check(count == 99, $sformatf("count %0d, expected 99", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("count_at_high_bound");
        bench_trip_at(200);
        wait_done(10);
        check_outputs(1'b1, 1'b0);
        check(count == 200, $sformatf("count %0d, expected 200", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("count_one_above_high_bound");
        bench_trip_at(201);
        wait_done(10);
        check_outputs(1'b0, 1'b0);
        check(count == 201, $sformatf("count %0d, expected 201", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("count_first_edge");
        low_bound = 10'd0;
        high_bound = 10'd1;
        bench_trip_at(1);
        wait_done(10);
        check_outputs(1'b1, 1'b0);
        check(count == 1, $sformatf("count %0d, expected 1", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("count_top_of_range");
        low_bound = 10'd1023;
        high_bound = 10'd1023;
        bench_trip_at(1023);
        wait_done(10);
        check_outputs(1'b1, 1'b0);
        check(count == 1023, $sformatf("count %0d, expected 1023", count));
        end_case();
        end_bench_trip();
        disable_and_settle();

        // A reference of 2.5 V puts the target near 15.6 V, beyond the pump's open-circuit
        // output (7 vdd), so the model never trips.
        begin_case("no_trip_timeout");
        low_bound = 10'd0;
        high_bound = 10'd1023;
        vref = 2.5;
        enable();
        wait_done(1100);
        check_outputs(1'b0, 1'b1);
        check(count == 1023, $sformatf("count %0d, expected 1023", count));
        check(done_edge - run_start == 1025, $sformatf("done %0d edges after en, expected 1025", done_edge - run_start));
        vref = 1.2;
        end_case();
        disable_and_settle();

        // The model clears its latch while en is low, so the stale 1 is forced here.
        begin_case("trip_high_at_enable");
        low_bound = 10'd20;
        high_bound = 10'd400;
        @(negedge clk);
        force sequencer_trip = 1'b1;
        enable();
        edges(6);
        release sequencer_trip;
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        check(count >= nominal - 2 && count <= nominal + 2,
              $sformatf("count %0d, nominal %0d", count, nominal));
        end_case();
        disable_and_settle();

        // trip rises on the edge that first reads en low, which must abandon the run
        begin_case("trip_as_en_drops");
        bench_trip_at(20);
        en = 1'b0;
        edges(10);
        unknown_outputs += unknown_ports();
        check(done === 1'b0, "done after en dropped");
        check(expected_count == -1, "reference finished a run that en abandoned");
        end_case();
        end_bench_trip();
        disable_and_settle();

        begin_case("en_dropped_and_raised");
        enable();
        edges(20);
        en = 1'b0;
        edges(10);
        check(done === 1'b0, "done after en dropped");
        check(expected_count == -1, "reference finished a run that en abandoned");
        en = 1'b1;
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        end_case();
        disable_and_settle();

        // en stays high through the reset, which the sequencer takes as en low, so a fresh
        // run starts when the reset ends, on a pump that is already part charged.
        begin_case("reset_mid_count");
        low_bound = 10'd0;
        high_bound = 10'd1023;
        enable();
        edges(20);
        @(posedge clk);
        #100;
        rst_n = 1'b0;
        #1;
        check_cleared();
        edges(3);
        rst_n = 1'b1;
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        check(count < nominal - 10, $sformatf("count %0d, nominal %0d", count, nominal));
        end_case();
        disable_and_settle();

        // clk stops low and restarts 5 us after en rises, with the reset long released.
        begin_case("clock_after_enable");
        low_bound = 10'd20;
        high_bound = 10'd400;
        @(negedge clk);
        clock_running = 1'b0;
        #2000;
        en = 1'b1;
        #5000;
        clock_running = 1'b1;
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        check(count >= nominal - 2 && count <= nominal + 2,
              $sformatf("count %0d, nominal %0d", count, nominal));
        end_case();
        disable_and_settle();

        // Power-up order: reset and en while clk is stopped. The reset synchroniser holds the
        // sequencer for the first two edges, which the pump already sees.
        begin_case("reset_and_enable_before_clock");
        @(negedge clk);
        clock_running = 1'b0;
        #2000;
        rst_n = 1'b0;
        #1;
        check_cleared();
        #1000;
        rst_n = 1'b1;
        #1000;
        en = 1'b1;
        #5000;
        clock_running = 1'b1;
        wait_done(1100);
        check_outputs(1'b1, 1'b0);
        check(count >= nominal - 4 && count <= nominal,
              $sformatf("count %0d, nominal %0d", count, nominal));
        end_case();
        disable_and_settle();

        $display("cases: %0d", cases);
        $display("failures: %0d", failures);
        $display("unknown outputs: %0d", unknown_outputs);
        $finish;
    end

    // A bench that hangs prints no summary, which its driver reports as a failed run.
    initial begin
        #20_000_000;
        $display("selftest: stopped at the time limit");
        $finish;
    end

endmodule
