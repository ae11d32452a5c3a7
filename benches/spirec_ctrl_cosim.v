// Gate-level view of spirec_ctrl for ngspice's d_cosim: the synthesised netlist with the kit's
// cell models, supplies tied, since d_cosim carries logic levels only.
`timescale 1ns/1ps
module spirec_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire rail_ok,
    input  wire alive,
    input  wire test_en,
    input  wire test_sel,
    input  wire q_a,
    input  wire q_b,
    output wire clk_a,
    output wire clk_b,
    output wire rst_a,
    output wire rst_b,
    output wire drv_en,
    output wire tsel_a,
    output wire tsel_b,
    output wire cmp_out
);

    wire vdd = 1'b1;
    wire vss = 1'b0;

    spirec_ctrl logic_core (
        .clk(clk), .rst_n(rst_n), .rail_ok(rail_ok), .alive(alive), .test_en(test_en), .test_sel(test_sel),
        .q_a(q_a), .q_b(q_b), .clk_a(clk_a), .clk_b(clk_b), .rst_a(rst_a), .rst_b(rst_b),
        .drv_en(drv_en), .tsel_a(tsel_a), .tsel_b(tsel_b), .cmp_out(cmp_out),
        .vdd(vdd), .vss(vss)
    );

endmodule
