`timescale 1ns / 1ps

module tb_gain_step;

    logic       clk_ctl = 1'b0;
    logic       rst_n = 1'b0;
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

    pll_ctrl dut (
        .clk_ctl  (clk_ctl),
        .clk_cnt  (1'b0),
        .rst_n    (rst_n),
        .swing_lo (1'b0),
        .swing_hi (1'b0),
        .phase_ok (1'b0),
        .reg_addr (4'd0),
        .reg_wdata(8'd0),
        .reg_we   (1'b0),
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

    always #8 clk_ctl = ~clk_ctl;

    integer cases, low, middle, high;
    string path;

    initial begin
        if (!$value$plusargs("counts=%s", path))
            $fatal(1, "no +counts file");
        cases = $fopen(path, "r");
        if (cases == 0)
            $fatal(1, "cannot open %s", path);
        repeat (4) @(posedge clk_ctl);
        rst_n = 1'b1;
        repeat (8) @(posedge clk_ctl);

        while ($fscanf(cases, "%d %d %d", low, middle, high) == 3) begin
            // the three window counts, then the gain step from its slope
            @(negedge clk_ctl);
            force dut.count_040 = low[13:0];
            force dut.count_060 = middle[13:0];
            force dut.count_080 = high[13:0];
            force dut.timer = 10'd0;
            force dut.step = dut.STEP_GAIN_SLOPE;
            @(negedge clk_ctl);
            release dut.step;
            release dut.timer;
            repeat (24) @(negedge clk_ctl);
            $display("counts %0d %0d %0d icp = %0d", low, middle, high, icp);
            release dut.count_040;
            release dut.count_060;
            release dut.count_080;
        end
        $fclose(cases);
        $finish;
    end

endmodule
