// Control logic of the Spirec rectifier, powered from the rail it controls.
// rail_ok and rst_n reset every register at once and are released through a two-flop
// synchroniser, test_en and test_sel are synchronised the same way, and two latch-based clock
// gates derive clk_a and clk_b from clk. drv_en lets the switches close only after each
// comparator has made two fresh decisions on its normal input, and any raw reset or test
// request, or the clock monitor's alive going low, drops it without waiting for a clock.

module spirec_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic rail_ok,
    input  logic alive,
    input  logic test_en,
    input  logic test_sel,
    input  logic q_a,
    input  logic q_b,
    output logic clk_a,
    output logic clk_b,
    output logic rst_a,
    output logic rst_b,
    output logic drv_en,
    output logic tsel_a,
    output logic tsel_b,
    output logic cmp_out,
    inout  wire  vdd,
    inout  wire  vss
);

    // Reset synchroniser
    logic async_rst_n;
    logic [1:0] reset_sync;
    logic run;

    assign async_rst_n = rst_n & rail_ok;

    always_ff @(posedge clk or negedge async_rst_n)
        if (!async_rst_n) reset_sync <= 2'b00;
        else              reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // Test request synchronisers
    logic [1:0] test_sync;
    logic [1:0] select_sync;
    logic test_mode;
    logic select_b;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            test_sync   <= 2'b00;
            select_sync <= 2'b00;
        end else begin
            test_sync   <= {test_sync[0], test_en};
            select_sync <= {select_sync[0], test_sel};
        end

    assign test_mode = test_sync[1];
    assign select_b  = select_sync[1];

    // Clock gates
    logic enable_a, enable_b;
    logic gated_a, gated_b;

    assign enable_a = run & (~test_mode | ~select_b);
    assign enable_b = run & (~test_mode |  select_b);

    sky130_fd_sc_hd__dlclkp_1 gate_a (.CLK(clk), .GATE(enable_a), .GCLK(gated_a));
    sky130_fd_sc_hd__dlclkp_1 gate_b (.CLK(clk), .GATE(enable_b), .GCLK(gated_b));

    // The AND with run cuts a high phase short when reset arrives with clk high, so both
    // comparator clocks are low for the whole reset. Release is glitch-free because the
    // gate latches still hold a low enable through that high phase.
    logic clock_a, clock_b;

    assign clock_a = gated_a & run;
    assign clock_b = gated_b & run;

    // Each comparator clock drives about 50 fF of wire and clock pins. The and2_0 that Yosys
    // picks cannot do that below a 1.0 V rail at ss_cold, so a clkbuf_4 is placed on each.
    sky130_fd_sc_hd__clkbuf_4 clock_driver_a (.A(clock_a), .X(clk_a));
    sky130_fd_sc_hd__clkbuf_4 clock_driver_b (.A(clock_b), .X(clk_b));

    // Test mux selects
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            tsel_a <= 1'b0;
            tsel_b <= 1'b0;
        end else begin
            tsel_a <= test_mode & ~select_b;
            tsel_b <= test_mode &  select_b;
        end

    // Fresh decision count
    // An edge counts when its gate passes it and both muxes stay on the normal path across it.
    // A restart clears the count, but an edge that opens a gate is itself a valid first
    // decision (the comparator was precharged all the time the gate was shut), so it counts.
    logic enable_a_last, enable_b_last, test_mode_last;
    logic restart, normal_path;
    logic [1:0] count_a, count_b;
    logic driver_ready;

    assign normal_path = ~tsel_a & ~tsel_b & ~test_mode;
    assign restart = (enable_a & ~enable_a_last) | (enable_b & ~enable_b_last)
                   | (test_mode_last & ~test_mode);

    logic [1:0] base_a, base_b;
    logic [1:0] count_a_next, count_b_next;

    assign base_a = restart ? 2'd0 : count_a;
    assign base_b = restart ? 2'd0 : count_b;
    assign count_a_next = (enable_a & normal_path & (base_a != 2'd2)) ? base_a + 2'd1 : base_a;
    assign count_b_next = (enable_b & normal_path & (base_b != 2'd2)) ? base_b + 2'd1 : base_b;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            enable_a_last  <= 1'b0;
            enable_b_last  <= 1'b0;
            test_mode_last <= 1'b0;
        end else begin
            enable_a_last  <= enable_a;
            enable_b_last  <= enable_b;
            test_mode_last <= test_mode;
        end

    // Raw test_en also clears the count and driver_ready, so that even a pulse too short for
    // the synchroniser ends in a synchronous release. If such a pulse ends at a clock edge, a
    // count bit can go metastable, which at worst lets drv_en rise one edge early after a
    // pulse that never reached the muxes or the clock gates.
    // alive from the clock monitor clears them the same way. It falls only after the clock
    // has stopped and rises after the clock has restarted, so its release meets a running
    // clock, and the count then starts again from the next edge.
    logic count_clear_n;
    assign count_clear_n = run & ~test_en & alive;

    always_ff @(posedge clk or negedge count_clear_n)
        if (!count_clear_n) begin
            count_a      <= 2'd0;
            count_b      <= 2'd0;
            driver_ready <= 1'b0;
        end else begin
            count_a      <= count_a_next;
            count_b      <= count_b_next;
            driver_ready <= (count_a == 2'd2) & (count_b == 2'd2) & ~restart & normal_path;
        end

    // Driver enable
    // Raw test_en, rail_ok, rst_n and alive drop drv_en without a clock, so the switches open
    // even when clk stops with a switch closed.
    assign drv_en = driver_ready & ~test_en & rail_ok & rst_n & alive;

    assign rst_a = ~run;
    assign rst_b = ~run;

    // Comparator readout
    // Sampled on the falling edge, half a period after the decision, when q is settled.
    // The pin is buffered because it carries the pad's load.
    logic cmp_state;

    always_ff @(negedge clk or negedge run)
        if (!run) cmp_state <= 1'b0;
        else      cmp_state <= select_b ? q_b : q_a;

    sky130_fd_sc_hd__buf_4 pin_driver (.A(cmp_state), .X(cmp_out));

endmodule
