`timescale 1ns / 1ps

module tb_reset;

    logic       clk_ctl = 1'b0;
    logic       clk_cnt = 1'b0;
    logic       rst_n;
    logic       swing_lo;
    logic       swing_hi;
    logic       phase_ok;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    wire  [7:0] reg_rdata;
    wire  [3:0] band;
    wire  [4:0] code;
    wire  [3:0] icp;
    wire        preset;
    wire  [1:0] pre_sel;
    wire        bias_en;
    wire        div_rstb;
    wire        locked;
    wire        cal_fail;

    int  unknowns = 0;
    bit  clock_on = 1'b0;

    pll_ctrl dut (
        .clk_ctl  (clk_ctl),
        .clk_cnt  (clk_cnt),
        .rst_n    (rst_n),
        .swing_lo (swing_lo),
        .swing_hi (swing_hi),
        .phase_ok (phase_ok),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .band     (band),
        .code     (code),
        .icp      (icp),
        .preset   (preset),
        .pre_sel  (pre_sel),
        .bias_en  (bias_en),
        .div_rstb (div_rstb),
        .locked   (locked),
        .cal_fail (cal_fail)
    );

    always #8 if (clock_on) clk_ctl = ~clk_ctl;
    always #8.1 if (div_rstb === 1'b1) clk_cnt = ~clk_cnt;

    task automatic count_bits(input string moment, input string name, input logic [7:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN %s: %s[%0d]", moment, name, index);
            end
    endtask

    task automatic count_unknowns(input string moment);
        count_bits(moment, "band", {4'd0, band}, 4);
        count_bits(moment, "code", {3'd0, code}, 5);
        count_bits(moment, "icp", {4'd0, icp}, 4);
        count_bits(moment, "preset", {7'd0, preset}, 1);
        count_bits(moment, "pre_sel", {6'd0, pre_sel}, 2);
        count_bits(moment, "bias_en", {7'd0, bias_en}, 1);
        count_bits(moment, "div_rstb", {7'd0, div_rstb}, 1);
        count_bits(moment, "locked", {7'd0, locked}, 1);
        count_bits(moment, "cal_fail", {7'd0, cal_fail}, 1);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #0.1;
            count_bits(moment, $sformatf("reg_rdata@%0d", address), reg_rdata, 8);
        end
        reg_addr = 4'd0;
    endtask

    // inputs from the analog blocks are unknown until the reset releases
    initial begin
        swing_lo = 1'bx;
        swing_hi = 1'bx;
        phase_ok = 1'bx;
        #3 rst_n = 1'b0;
        #2 count_unknowns("reset asserted, no clock");

        clock_on = 1'b1;
        #160 count_unknowns("reset asserted, clock running");

        #3.7 rst_n = 1'b1;
        #0.1 count_unknowns("reset released");
        swing_lo = 1'b0;
        swing_hi = 1'b0;
        phase_ok = 1'b0;
        #200 count_unknowns("20 cycles after release");
        #2000 count_unknowns("div_rstb released");

        #101.3 rst_n = 1'b0;
        #0.1 count_unknowns("reset asserted again while running");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
