// Self-checking bench of spirec_ctrl (RTL or gate netlist) against benches/ctrl_model.sv
`timescale 1ns/1ps

module ctrl_bench;

    // Time grid
    // Clock edges fall on slot boundaries (rising at slot 0 of 20, falling at slot 10), inputs
    // change in the middle of a slot, and outputs are sampled 10 ns after each of the two.
    localparam real SLOT = 25.0;
    localparam int SLOTS = 20;
    localparam real SETTLE = 10.0;
    localparam int OUTPUTS = 8;

    logic clk = 0;
    logic rst_n = 1, rail_ok = 1, alive = 1, test_en = 0, test_sel = 0;
    logic q_a = 0, q_b = 0;
    wire vdd = 1'b1, vss = 1'b0;

    wire clk_a, clk_b, rst_a, rst_b, drv_en, tsel_a, tsel_b, cmp_out;
    wire model_clk_a, model_clk_b, model_rst_a, model_rst_b, model_drv_en;
    wire model_tsel_a, model_tsel_b, model_cmp_out;

    spirec_ctrl dut (
        .clk(clk), .rst_n(rst_n), .rail_ok(rail_ok), .alive(alive), .test_en(test_en),
        .test_sel(test_sel), .q_a(q_a), .q_b(q_b), .clk_a(clk_a), .clk_b(clk_b), .rst_a(rst_a), .rst_b(rst_b),
        .drv_en(drv_en), .tsel_a(tsel_a), .tsel_b(tsel_b), .cmp_out(cmp_out),
        .vdd(vdd), .vss(vss)
    );

    ctrl_model model (
        .clk(clk), .rst_n(rst_n), .rail_ok(rail_ok), .alive(alive), .test_en(test_en),
        .test_sel(test_sel), .q_a(q_a), .q_b(q_b), .clk_a(model_clk_a), .clk_b(model_clk_b), .rst_a(model_rst_a),
        .rst_b(model_rst_b), .drv_en(model_drv_en), .tsel_a(model_tsel_a),
        .tsel_b(model_tsel_b), .cmp_out(model_cmp_out)
    );

    wire [OUTPUTS-1:0] outputs = {clk_a, clk_b, rst_a, rst_b, drv_en, tsel_a, tsel_b, cmp_out};
    wire [OUTPUTS-1:0] expected = {model_clk_a, model_clk_b, model_rst_a, model_rst_b,
                                   model_drv_en, model_tsel_a, model_tsel_b, model_cmp_out};

    function automatic string output_name(input int index);
        case (index)
            7: return "clk_a";
            6: return "clk_b";
            5: return "rst_a";
            4: return "rst_b";
            3: return "drv_en";
            2: return "tsel_a";
            1: return "tsel_b";
            default: return "cmp_out";
        endcase
    endfunction

    // Reporting
    int checks = 0;
    int failures = 0;
    int messages = 0;
    bit [OUTPUTS-1:0] unknown_seen = 0;
    bit watching = 0;
    integer seed = 1;

    task automatic fail(input string what);
        failures++;
        if (messages < 40) $display("FAIL at %t: %s", $realtime, what);
        messages++;
    endtask

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) fail(what);
    endtask

    // Rising edges between samples, so that a glitch between two samples is seen
    int dut_rises[3] = '{0, 0, 0};
    int model_rises[3] = '{0, 0, 0};
    always @(posedge drv_en) dut_rises[0]++;
    always @(posedge clk_a) dut_rises[1]++;
    always @(posedge clk_b) dut_rises[2]++;
    always @(posedge model_drv_en) model_rises[0]++;
    always @(posedge model_clk_a) model_rises[1]++;
    always @(posedge model_clk_b) model_rises[2]++;

    // Fresh decisions seen at the pins
    // A rising comparator clock with both test muxes off and test_en low before it counts as a
    // decision. A test mux on, test_en, a reset, alive low, or a rising clk that the comparator
    // does not see starts the count again. drv_en may rise only just after a rising clk, with two
    // finished decisions on each side before that edge.
    int decisions_a = 0, decisions_b = 0;
    logic [OUTPUTS-1:0] last_outputs = 0;
    logic last_clk = 0, last_test_en = 0;

    task automatic check_pins(input bit after_edge);
        bit clk_rose = after_edge && !last_clk && clk;
        bit normal_before = !last_outputs[2] && !last_outputs[1] && !last_test_en;

        if (drv_en === 1'b1 && last_outputs[3] !== 1'b1) begin
            check(clk_rose, "drv_en rose without a rising clk edge");
            check(decisions_a >= 2 && decisions_b >= 2,
                  $sformatf("drv_en rose after %0d decisions of A and %0d of B",
                            decisions_a, decisions_b));
            check(!tsel_a && !tsel_b, "drv_en rose with a test mux on");
        end

        if (clk_rose) begin
            decisions_a = (normal_before && !last_outputs[7] && clk_a) ? decisions_a + 1 : 0;
            decisions_b = (normal_before && !last_outputs[6] && clk_b) ? decisions_b + 1 : 0;
        end
        if (test_en || !rst_n || !rail_ok || !alive || tsel_a !== 1'b0 || tsel_b !== 1'b0) begin
            decisions_a = 0;
            decisions_b = 0;
        end

        last_outputs = outputs;
        last_clk = clk;
        last_test_en = test_en;
    endtask

    // One sample of every output against the model
    task automatic sample(input bit after_edge);
        if (!watching) return;
        for (int index = 0; index < OUTPUTS; index++) begin
            checks++;
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_seen[index] = 1;
            if (expected[index] !== 1'b0 && expected[index] !== 1'b1)
                fail($sformatf("model output %s unknown", output_name(index)));
            else if (outputs[index] !== expected[index])
                fail($sformatf("%s is %b, model %b", output_name(index), outputs[index],
                               expected[index]));
        end
        for (int index = 0; index < 3; index++) begin
            checks++;
            if (dut_rises[index] != model_rises[index]) begin
                fail($sformatf("%0d rising edges on %s against %0d in the model",
                               dut_rises[index], index == 0 ? "drv_en" : index == 1 ? "clk_a" : "clk_b",
                               model_rises[index]));
                dut_rises[index] = model_rises[index];
            end
        end
        check_pins(after_edge);
    endtask

    // Clock and sampling
    bit clock_running = 0;
    int slot = 0;

    initial forever begin
        if (clock_running && slot % SLOTS == 0) clk = 1;
        if (clock_running && slot % SLOTS == SLOTS / 2) clk = 0;
        #(SETTLE) sample(1);
        #(SLOT / 2) sample(0);
        #(SLOT / 2 - SETTLE);
        slot++;
    end

    // Stimulus helpers; the main sequence always stands in the middle of a slot
    task automatic wait_slots(input int count);
        #(count * SLOT);
    endtask

    task automatic wait_cycles(input int count);
        wait_slots(count * SLOTS);
    endtask

    task automatic go_to_phase(input int phase);
        wait_slots(1);
        while (slot % SLOTS != phase) wait_slots(1);
    endtask

    task automatic expect_drv_en(input int limit, input string what);
        int waited = 0;
        while (drv_en !== 1'b1 && waited < limit * SLOTS) begin
            wait_slots(1);
            waited++;
        end
        check(drv_en === 1'b1, $sformatf("%s: drv_en not high after %0d cycles", what, limit));
    endtask

    int pulses_a = 0, pulses_b = 0;
    always @(posedge clk_a) pulses_a++;
    always @(posedge clk_b) pulses_b++;

    // Comparator under test: only its clock runs, its mux is on, and cmp_out follows its q
    task automatic check_test_mode(input bit select_b, input string what);
        wait_cycles(4);
        check(tsel_a === !select_b && tsel_b === select_b, $sformatf("%s: wrong test mux", what));
        go_to_phase(3);
        pulses_a = 0;
        pulses_b = 0;
        repeat (4) begin
            q_a = $random(seed);
            q_b = $random(seed);
            go_to_phase(13);
            check(cmp_out === (select_b ? q_b : q_a),
                  $sformatf("%s: cmp_out does not follow the comparator under test", what));
            go_to_phase(3);
        end
        check(pulses_a == (select_b ? 0 : 4) && pulses_b == (select_b ? 4 : 0),
              $sformatf("%s: %0d clk_a and %0d clk_b pulses in 4 cycles", what, pulses_a, pulses_b));
        check(drv_en === 1'b0, $sformatf("%s: drv_en high in test mode", what));
    endtask

    // Seeded random traffic on every input, including clock stops
    function automatic bit chance(input int per_mille);
        return ($random(seed) & 32'h7fff_ffff) % 1000 < per_mille;
    endfunction

    task automatic random_traffic(input int slots);
        repeat (slots) begin
            wait_slots(1);
            if (chance(250)) q_a = $random(seed);
            if (chance(250)) q_b = $random(seed);
            if (chance(test_en ? 40 : 6)) test_en = !test_en;
            if (chance(8)) test_sel = !test_sel;
            if (chance(rst_n ? 2 : 150)) rst_n = !rst_n;
            if (chance(rail_ok ? 2 : 150)) rail_ok = !rail_ok;
            if (chance(alive ? 3 : 100)) alive = !alive;
            if (chance(clock_running ? 2 : 30)) clock_running = !clock_running;
        end
    endtask

    int test_lengths[7] = '{1, 4, 9, 19, 21, 45, 130};
    int reset_lengths[4] = '{1, 9, 21, 60};
    int seeds[4] = '{7, 1009, 48271, 65537};

    initial begin
        $timeformat(-9, 1, " ns", 12);
        #(SLOT / 2);

        // Reset from the unknown power-up state, clock stopped and then running
        rst_n = 0;
        rail_ok = 0;
        dut_rises = '{0, 0, 0};
        model_rises = '{0, 0, 0};
        watching = 1;
        wait_slots(4);
        clock_running = 1;
        wait_cycles(3);
        check(clk_a === 1'b0 && clk_b === 1'b0, "comparator clocks run in reset");
        check(rst_a === 1'b1 && rst_b === 1'b1, "rst_a, rst_b low in reset");
        check(drv_en === 1'b0, "drv_en high in reset");
        go_to_phase(7);
        rail_ok = 1;
        wait_cycles(2);
        go_to_phase(15);
        rst_n = 1;
        expect_drv_en(8, "after power-up");
        check(rst_a === 1'b0 && rst_b === 1'b0, "rst_a, rst_b high after release");

        // Readout of comparator A in normal operation
        repeat (6) begin
            go_to_phase(3);
            q_a = $random(seed);
            q_b = !q_a;
            go_to_phase(13);
            check(cmp_out === q_a, "cmp_out does not follow q_a");
        end

        // test_en pulses of several lengths, raised and dropped at every phase
        for (int length = 0; length < 7; length++) for (int phase = 0; phase < SLOTS; phase++) begin
            go_to_phase(phase);
            test_en = 1;
            wait_slots(test_lengths[length]);
            test_en = 0;
            expect_drv_en(10, $sformatf("test_en pulse of %0d slots at phase %0d",
                                        test_lengths[length], phase));
        end

        // Test mode on each comparator, test_sel toggled at every phase inside it
        test_en = 1;
        check_test_mode(0, "test mode on A");
        for (int phase = 0; phase < SLOTS; phase++) begin
            go_to_phase(phase);
            test_sel = !test_sel;
            check_test_mode(test_sel, $sformatf("test_sel toggled at phase %0d", phase));
        end
        for (int phase = 0; phase < SLOTS; phase++) begin
            go_to_phase(phase);
            test_sel = phase % 2;
            test_en = 0;
            expect_drv_en(10, $sformatf("test exit at phase %0d", phase));
            go_to_phase((phase * 7) % SLOTS);
            test_en = 1;
            wait_cycles(5);
        end
        test_en = 0;
        expect_drv_en(10, "test exit");

        // test_sel toggled at every phase outside test mode leaves drv_en high
        for (int phase = 0; phase < SLOTS; phase++) begin
            go_to_phase(phase);
            test_sel = !test_sel;
            wait_cycles(3);
            check(drv_en === 1'b1, $sformatf("drv_en low after test_sel toggled at phase %0d", phase));
        end
        test_sel = 0;

        // rst_n and rail_ok dropped at every phase
        for (int pin = 0; pin < 2; pin++) for (int length = 0; length < 4; length++)
            for (int phase = 0; phase < SLOTS; phase++) begin
                go_to_phase(phase);
                if (pin) rail_ok = 0; else rst_n = 0;
                wait_slots(reset_lengths[length]);
                rail_ok = 1;
                rst_n = 1;
                expect_drv_en(10, $sformatf("%s low for %0d slots at phase %0d",
                                            pin ? "rail_ok" : "rst_n", reset_lengths[length], phase));
            end

        // alive dropped and restored at every phase, with the clock running
        for (int length = 0; length < 4; length++) for (int phase = 0; phase < SLOTS; phase++) begin
            go_to_phase(phase);
            alive = 0;
            #5 check(drv_en === 1'b0, $sformatf("drv_en high with alive low at phase %0d", phase));
            wait_slots(reset_lengths[length]);
            alive = 1;
            expect_drv_en(10, $sformatf("alive low for %0d slots at phase %0d",
                                        reset_lengths[length], phase));
        end

        // Requests with the clock stopped high and low
        for (int stop_high = 1; stop_high >= 0; stop_high--) begin
            go_to_phase(stop_high ? 2 : 12);
            clock_running = 0;
            wait_slots(4);
            test_en = 1;
            wait_slots(40);
            check(drv_en === 1'b0, "drv_en high in a test request with clk stopped");
            clock_running = 1;
            check_test_mode(0, "test mode after a stopped clock");
            go_to_phase(stop_high ? 5 : 15);
            clock_running = 0;
            wait_slots(7);
            test_en = 0;
            wait_slots(60);
            check(drv_en === 1'b0, "drv_en high after a test exit with clk stopped");
            clock_running = 1;
            expect_drv_en(10, "after a test exit with clk stopped");

            go_to_phase(stop_high ? 4 : 14);
            clock_running = 0;
            wait_slots(3);
            if (stop_high) rail_ok = 0; else rst_n = 0;
            wait_slots(40);
            rail_ok = 1;
            rst_n = 1;
            wait_slots(20);
            check(drv_en === 1'b0, "drv_en high after a reset with clk stopped");
            clock_running = 1;
            expect_drv_en(10, "after a reset with clk stopped");

            // The monitor drops alive some time after the clock stops, and raises it once the
            // clock has run again for a period or two.
            go_to_phase(stop_high ? 3 : 13);
            clock_running = 0;
            wait_slots(60);
            check(drv_en === 1'b1, "drv_en low with clk stopped before alive fell");
            alive = 0;
            #5 check(drv_en === 1'b0, "drv_en high with alive low and clk stopped");
            wait_slots(40);
            check(drv_en === 1'b0, "drv_en high with alive low and clk stopped");
            clock_running = 1;
            wait_slots(30);
            check(drv_en === 1'b0, "drv_en high with alive low after the clock restarted");
            alive = 1;
            expect_drv_en(10, "after alive returned");
        end

        // Seeded random traffic
        for (int index = 0; index < 4; index++) begin
            seed = seeds[index];
            random_traffic(8000);
            test_en = 0;
            test_sel = 0;
            rst_n = 1;
            rail_ok = 1;
            alive = 1;
            clock_running = 1;
            expect_drv_en(10, $sformatf("after random traffic with seed %0d", seeds[index]));
        end

        wait_cycles(2);
        $display("checks %0d", checks);
        $display("failures %0d", failures);
        $display("unknown outputs %0d", $countones(unknown_seen));
        $display("end of bench");
        $finish;
    end

endmodule
