// Self-checking testbench of spirec_ctrl (RTL or the synthesised gate netlist)
`timescale 1ns/1ps

module ctrl_tb;

    localparam real HALF_PERIOD = 250.0;

    logic clk = 0, clock_running = 0;
    logic rst_n = 0, rail_ok = 0, test_en = 0, test_sel = 0;
    logic q_a = 0, q_b = 0;
    wire clk_a, clk_b, rst_a, rst_b, drv_en, tsel_a, tsel_b, cmp_out;
    wire vdd = 1'b1, vss = 1'b0;

    int failures = 0;
    int checks = 0;

    spirec_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rail_ok(rail_ok), .test_en(test_en), .test_sel(test_sel),
        .q_a(q_a), .q_b(q_b), .clk_a(clk_a), .clk_b(clk_b), .rst_a(rst_a), .rst_b(rst_b),
        .drv_en(drv_en), .tsel_a(tsel_a), .tsel_b(tsel_b), .cmp_out(cmp_out),
        .vdd(vdd), .vss(vss)
    );

    always #(HALF_PERIOD) if (clock_running) clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // Edge monitor
    // Counts comparator clock edges taken with both muxes normal since the last event that
    // restarts the count, and checks every drv_en rise against it. The edge that drv_en rises
    // with has no finished decision yet, so it is left out.
    int edges_a = 0, edges_b = 0;
    realtime last_a = 0, last_b = 0;
    logic in_reset;
    assign in_reset = !(rst_n && rail_ok);

    always @(posedge clk_a) if (!tsel_a && !tsel_b && !test_en) begin
        edges_a++;
        last_a = $realtime;
    end
    always @(posedge clk_b) if (!tsel_a && !tsel_b && !test_en) begin
        edges_b++;
        last_b = $realtime;
    end
    always @(posedge test_en or negedge test_en or posedge in_reset or posedge tsel_a or posedge tsel_b) begin
        edges_a = 0;
        edges_b = 0;
    end

    always @(posedge drv_en) begin
        int settled_a, settled_b;
        settled_a = edges_a - (($realtime - last_a) < 100.0);
        settled_b = edges_b - (($realtime - last_b) < 100.0);
        check(settled_a >= 2 && settled_b >= 2,
              $sformatf("drv_en rose after %0d clk_a and %0d clk_b edges", settled_a, settled_b));
        check(!tsel_a && !tsel_b, "drv_en rose with a mux on the test path");
    end

    // Unknowns after reset
    logic watch_unknowns = 0;
    always @(clk) if (watch_unknowns) begin
        #2;
        check((^{clk_a, clk_b, rst_a, rst_b, drv_en, tsel_a, tsel_b, cmp_out}) !== 1'bx,
              $sformatf("unknown value on an output (%b)",
                        {clk_a, clk_b, rst_a, rst_b, drv_en, tsel_a, tsel_b, cmp_out}));
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_drv_en_within(input int limit, input string what);
        int waited = 0;
        while (!drv_en && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #20;
        check(drv_en === 1'b1, $sformatf("%s: drv_en not high after %0d cycles", what, limit));
    endtask

    int pulses_a, pulses_b;
    always @(posedge clk_a) pulses_a++;
    always @(posedge clk_b) pulses_b++;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        $display("spirec_ctrl testbench");

        // Reset with clock running
        clock_running = 1;
        cycles(4);
        #20;
        check(clk_a === 1'b0 && clk_b === 1'b0, "comparator clocks run in reset");
        check(rst_a === 1'b1 && rst_b === 1'b1, "rst_a, rst_b low in reset");
        check(drv_en === 1'b0, "drv_en high in reset");

        // Release
        @(negedge clk) rail_ok = 1;
        cycles(2);
        @(negedge clk) rst_n = 1;
        watch_unknowns = 1;
        expect_drv_en_within(8, "after reset release");
        check(rst_a === 1'b0 && rst_b === 1'b0, "rst_a, rst_b high after release");

        // Readout of comparator A
        repeat (6) begin
            @(posedge clk) #20 q_a = $urandom_range(0, 1);
            q_b = ~q_a;
            @(negedge clk) #20;
            check(cmp_out === q_a, "cmp_out does not follow q_a");
        end

        // Test request, then the clock stopped at once
        @(posedge clk) #50 check(drv_en === 1'b1, "drv_en low before the test request");
        test_en = 1;
        clock_running = 0;
        #1 check(drv_en === 1'b0, "drv_en not dropped when test_en rose before the clock stopped");
        #2000 check(drv_en === 1'b0, "drv_en back high with the clock stopped in test mode");
        clock_running = 1;
        #HALF_PERIOD;
        cycles(4);
        test_en = 0;
        expect_drv_en_within(8, "after test exit with a stopped clock");

        // Test request with the clock stopped high, then low
        for (int stop_high = 1; stop_high >= 0; stop_high--) begin
            @(posedge clk);
            if (!stop_high) @(negedge clk);
            clock_running = 0;
            #100 test_en = 1;
            #1 check(drv_en === 1'b0, "drv_en not dropped by test_en with clk stopped");
            #1000 clock_running = 1;
            #HALF_PERIOD;
            cycles(4);
            #20;
            check(tsel_a === 1'b1 && tsel_b === 1'b0, "tsel_a not selected in test mode");
            pulses_a = 0;
            pulses_b = 0;
            cycles(4);
            #20;
            check(pulses_a == 4 && pulses_b == 0, $sformatf("test mode A: %0d clk_a, %0d clk_b pulses", pulses_a, pulses_b));
            check(drv_en === 1'b0, "drv_en high in test mode");
            test_en = 0;
            expect_drv_en_within(8, "after test exit");
        end

        // Test mode on comparator B
        test_sel = 1;
        test_en = 1;
        cycles(4);
        #20;
        check(tsel_b === 1'b1 && tsel_a === 1'b0, "tsel_b not selected in test mode");
        pulses_a = 0;
        pulses_b = 0;
        cycles(4);
        #20;
        check(pulses_a == 0 && pulses_b == 4, $sformatf("test mode B: %0d clk_a, %0d clk_b pulses", pulses_a, pulses_b));
        repeat (6) begin
            @(posedge clk) #20 q_b = $urandom_range(0, 1);
            q_a = ~q_b;
            @(negedge clk) #20;
            check(cmp_out === q_b, "cmp_out does not follow q_b");
        end
        test_en = 0;
        test_sel = 0;
        expect_drv_en_within(10, "after test exit on B");

        // test_en toggled at every phase of the clock
        for (int phase = 0; phase < 20; phase++) begin
            @(posedge clk);
            #(phase * 25.0 + 3.0) test_en = 1;
            #1 check(drv_en === 1'b0, $sformatf("drv_en not dropped by test_en at phase %0d", phase));
            cycles(1 + phase % 4);
            #(phase * 10.0) test_en = 0;
            expect_drv_en_within(10, $sformatf("after test pulse at phase %0d", phase));
        end

        // Loss of rail_ok and rst_n, each with the clock stopped high
        for (int rail_drop = 1; rail_drop >= 0; rail_drop--) begin
            @(posedge clk) #50 clock_running = 0;
            if (rail_drop) rail_ok = 0; else rst_n = 0;
            #1 check(drv_en === 1'b0, "drv_en not dropped by a reset with clk stopped");
            #5 check(clk_a === 1'b0 && clk_b === 1'b0 && rst_a === 1'b1,
                     "comparator clocks or rst_a not in reset at once");
            #1000 rail_ok = 1;
            rst_n = 1;
            clock_running = 1;
            expect_drv_en_within(8, "after a reset with clk stopped");
        end

        cycles(4);
        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        else $display("FAIL");
        $finish;
    end

endmodule
