// Sequencer reset test with the clock held

`timescale 1ns / 1ps

module reset_tb;

    localparam int CASES = 8;

    // Levels of each case, case 0 in the rightmost column
    localparam logic [CASES-1:0] CLK_LEVEL   = 8'b1011_1000;
    localparam logic [CASES-1:0] RST_B_LEVEL = 8'b1100_0000;
    localparam logic [CASES-1:0] EN_LEVEL    = 8'b0010_x10x;

    // Inputs start unknown, as during the supply ramp
    logic [CASES-1:0] clk = CLK_LEVEL;
    logic [CASES-1:0] rst_b;
    logic [CASES-1:0] en;
    wire [CASES-1:0] bias_en, rf_en, cc_short, flag_en;

    int checked = 0;
    int unknown = 0;

    for (genvar i = 0; i < CASES; i++) begin : dut
        pocwake_seq sequencer (
            .clk(clk[i]),
            .rst_b(rst_b[i]),
            .en(en[i]),
            .bias_en(bias_en[i]),
            .rf_en(rf_en[i]),
            .cc_short(cc_short[i]),
            .flag_en(flag_en[i])
        );
    end

    // Compare one output with its OFF level
    task automatic check_output(input int index, input string name, input logic seen,
                                input logic expected, input string when);
        checked++;
        if (seen !== expected) begin
            unknown++;
            $display("FAIL case %0d %s: %s = %b, OFF is %b", index, when, name, seen, expected);
        end
    endtask

    task automatic check_case(input int index, input string when);
        $display("case %0d %s: clk %b rst_b %b en %b -> bias_en %b rf_en %b cc_short %b flag_en %b",
                 index, when, clk[index], rst_b[index], en[index],
                 bias_en[index], rf_en[index], cc_short[index], flag_en[index]);
        check_output(index, "bias_en", bias_en[index], 1'b0, when);
        check_output(index, "rf_en", rf_en[index], 1'b0, when);
        check_output(index, "cc_short", cc_short[index], 1'b1, when);
        check_output(index, "flag_en", flag_en[index], 1'b0, when);
    endtask

    initial begin
        // Apply rst_b and en with clk held
        #1;
        rst_b = RST_B_LEVEL;
        en = EN_LEVEL;
        #100;
        for (int index = 0; index < CASES; index++) check_case(index, "in reset");

        // Release rst_b, still with no clock edge
        rst_b = '1;
        #100;
        for (int index = 0; index < CASES; index++)
            if (!$isunknown(en[index])) check_case(index, "after release");

        $display("unknown_outputs = %0d", unknown);
        $display("outputs_checked = %0d", checked);
        $finish;
    end

endmodule
