// Reference model of spirec_ctrl, written from the intended behaviour rather than the RTL.
// It keeps the comparators' fresh decisions as plain counts and lets drv_en rise on the rising
// clock edge that follows the second counted decision on each side. Any raw reset or test
// request, and alive low, drops drv_en at once and clears the counts.
`timescale 1ns/1ps

module ctrl_model (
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
    output logic cmp_out
);

    logic in_reset;
    assign in_reset = !(rst_n && rail_ok);

    // Running state
    int released_edges;
    logic running;
    logic [1:0] test_pipe, select_pipe;
    logic test_mode, select_b;
    logic test_a, test_b;
    logic ready;
    int fresh_a, fresh_b;

    assign test_mode = test_pipe[1];
    assign select_b  = select_pipe[1];

    // Comparator clocks
    // A gate is open for a rising edge when the enable was high through the low phase before it.
    logic want_a, want_b;
    logic open_a, open_b;

    assign want_a = running && !(test_mode && select_b);
    assign want_b = running && !(test_mode && !select_b);

    always @(clk or want_a or want_b) if (!clk) begin
        open_a = want_a;
        open_b = want_b;
    end

    assign clk_a = clk && open_a && running;
    assign clk_b = clk && open_b && running;

    // Rising edge
    // A decision is fresh when its comparator fired with both muxes on the normal path, no
    // test request, synchronised or raw, and alive high. Anything else starts the count again.
    logic normal, fired_a, fired_b;

    always @(posedge clk or posedge in_reset) begin
        if (in_reset) begin
            released_edges = 0;
            running = 0;
            test_pipe = 0;
            select_pipe = 0;
            test_a = 0;
            test_b = 0;
            ready = 0;
            fresh_a = 0;
            fresh_b = 0;
        end else begin
            normal = running && !test_mode && !test_a && !test_b && !test_en && alive;
            fired_a = open_a && running;
            fired_b = open_b && running;

            ready = normal && fired_a && fired_b && fresh_a >= 2 && fresh_b >= 2;
            fresh_a = (normal && fired_a) ? fresh_a + 1 : 0;
            fresh_b = (normal && fired_b) ? fresh_b + 1 : 0;

            if (running) begin
                test_a = test_mode && !select_b;
                test_b = test_mode && select_b;
                test_pipe = {test_pipe[0], test_en};
                select_pipe = {select_pipe[0], test_sel};
            end

            if (released_edges < 2) released_edges++;
            running = released_edges >= 2;
        end
    end

    // A raw test request or a missing clock clears the counts without a clock
    always @(posedge test_en or negedge alive) begin
        ready = 0;
        fresh_a = 0;
        fresh_b = 0;
    end

    assign drv_en = ready && !test_en && !in_reset && alive;
    assign rst_a = !running;
    assign rst_b = !running;
    assign tsel_a = test_a;
    assign tsel_b = test_b;

    // Readout on the falling edge
    always @(negedge clk or posedge in_reset)
        if (in_reset)     cmp_out = 0;
        else if (running) cmp_out = select_b ? q_b : q_a;

endmodule
