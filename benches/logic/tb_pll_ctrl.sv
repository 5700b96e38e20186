`timescale 1ns / 1fs

module tb_pll_ctrl;

    localparam int TT = 0;
    localparam int SS_HOT = 1;
    localparam int FF_COLD = 2;

    localparam real MODEL_STEP_NS = 5.0;
    localparam real VCTRL_TAU_NS = 200.0;
    localparam real PHASE_TAU_NS = 200.0;
    localparam real DETECTOR_TAU_NS = 20.0;
    localparam real START_PHASE_NS = 1.0;
    localparam real WINDOW_NS = 0.25;
    localparam real WORKING_LOW = 0.35;
    localparam real WORKING_HIGH = 0.85;
    localparam real TRIP_LOW_MV = 700.0;
    localparam real TRIP_HIGH_MV = 900.0;
    localparam real NOMINAL_PRODUCT = 355.2;
    localparam real LOCK_LIMIT_NS = 4000.0;
    localparam int  MODEL_SAFE_CODE = 10;

    logic       clk_ctl = 1'b0;
    logic       clk_cnt = 1'b0;
    logic       rst_n = 1'b0;
    logic       swing_lo = 1'b0;
    logic       swing_hi = 1'b0;
    logic       phase_ok = 1'b0;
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

    // oscillator, detector and loop model
    real band_mhz [16];
    real kvco_040;
    real kvco_060;
    real kvco_080;
    real code_shift_mhz;
    real swing_cal_mv;
    int  swing_cal_code;
    real swing_step_mv;

    real fref_mhz = 250.0;
    real offset_mhz = 0.0;
    real gain_error_mhz = 0.0;
    int  gain_error_select = -1;
    real decision_ns = 1.0;
    real count_phase_ns = 3.0;
    bit  align_on = 1'b0;
    real align_fraction = 0.0;

    real vctrl = 0.6;
    real phase_error_ns = 0.0;
    real detector_mv = 0.0;
    bit  preset_before = 1'b1;

    int    failures = 0;
    int    checks = 0;
    int    cases = 0;
    string case_name = "";

    real preset_fall_ns;
    real locked_rise_ns;
    int  search_band;
    bit  search_band_seen;
    bit  tie_seen;
    bit  band_state_seen;
    bit  locked_seen;
    bit  watch_band;

    // figures of the vco bench in the CI run of commit ed8dcd9 (schematic): band frequencies at
    // vctrl 0.6 V, gain at 0.4, 0.6 and 0.8 V, swing at the calibrated code, and the frequency shift
    // from the safe code 10 to the calibrated code
    task automatic load_corner(input int corner);
        real bands [16];
        case (corner)
            SS_HOT: begin
                bands = '{7152.546, 7211.921, 7271.512, 7334.494, 7395.955, 7462.134, 7528.496, 7598.523,
                          7665.614, 7739.910, 7814.547, 7893.053, 7970.430, 8053.987, 8137.411, 8226.127};
                kvco_040 = 371.8;
                kvco_060 = 383.2;
                kvco_080 = 351.7;
                swing_cal_mv = 703.9;
                swing_cal_code = 17;
                code_shift_mhz = -6.15 / 7.0;
            end
            FF_COLD: begin
                bands = '{7812.913, 7875.009, 7936.812, 8002.169, 8065.912, 8134.139, 8202.760, 8274.899,
                          8343.153, 8418.413, 8493.914, 8573.276, 8651.457, 8735.340, 8818.249, 8906.570};
                kvco_040 = 410.7;
                kvco_060 = 412.4;
                kvco_080 = 418.5;
                swing_cal_mv = 757.6;
                swing_cal_code = 12;
                code_shift_mhz = -4.22 / 2.0;
            end
            default: begin
                bands = '{7458.786, 7520.266, 7581.595, 7645.918, 7709.067, 7777.368, 7845.355, 7916.730,
                          7985.319, 8060.790, 8135.945, 8215.754, 8294.093, 8377.906, 8462.354, 8551.416};
                kvco_040 = 389.7;
                kvco_060 = 402.4;
                kvco_080 = 391.6;
                swing_cal_mv = 731.5;
                swing_cal_code = 14;
                code_shift_mhz = -7.55 / 4.0;
            end
        endcase
        for (int index = 0; index < 16; index++)
            band_mhz[index] = bands[index];
        swing_step_mv = 50.0;
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real target_mhz();
        return 32.0 * fref_mhz;
    endfunction

    function automatic real count_mhz();
        return target_mhz() / 2048.0;
    endfunction

    function automatic real vpre(input logic [1:0] select);
        case (select)
            2'd0: return 0.4;
            2'd1: return 0.6;
            default: return 0.8;
        endcase
    endfunction

    // cubic in vctrl whose slope meets the gain at 0.4, 0.6 and 0.8 V
    function automatic real tuning_mhz(input int band_index, input int code_index, input real volts);
        real dv;
        real curvature;
        real bend;
        dv = volts - 0.6;
        curvature = (kvco_080 - kvco_040) / 0.4;
        bend = (kvco_080 + kvco_040 - 2.0 * kvco_060) / 0.08;
        return band_mhz[band_index] + kvco_060 * dv + curvature * dv * dv / 2.0 + bend * dv * dv * dv / 3.0
               + code_shift_mhz * (code_index - MODEL_SAFE_CODE) + offset_mhz;
    endfunction

    function automatic real slope_mhz_per_v(input int band_index, input int code_index, input real volts);
        return (tuning_mhz(band_index, code_index, volts + 1e-4) - tuning_mhz(band_index, code_index, volts - 1e-4))
               / 2e-4;
    endfunction

    function automatic real swing_mv(input int code_index);
        real value;
        value = swing_cal_mv + swing_step_mv * (code_index - swing_cal_code);
        return (value > 0.0) ? value : 0.0;
    endfunction

    // vctrl at which the loop runs at 32 fref, held at the ends of the working range
    function automatic real lock_vctrl(input int band_index, input int code_index);
        real low;
        real high;
        real middle;
        low = WORKING_LOW;
        high = WORKING_HIGH;
        if (tuning_mhz(band_index, code_index, low) >= target_mhz())
            return low;
        if (tuning_mhz(band_index, code_index, high) <= target_mhz())
            return high;
        for (int step = 0; step < 40; step++) begin
            middle = (low + high) / 2.0;
            if (tuning_mhz(band_index, code_index, middle) < target_mhz())
                low = middle;
            else
                high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    function automatic bit in_range(input int band_index, input int code_index);
        return tuning_mhz(band_index, code_index, WORKING_LOW) < target_mhz()
               && tuning_mhz(band_index, code_index, WORKING_HIGH) > target_mhz();
    endfunction

    function automatic real oscillator_mhz();
        real frequency;
        frequency = tuning_mhz(band, code, vctrl);
        if (preset && pre_sel == gain_error_select)
            frequency = frequency + gain_error_mhz;
        return frequency;
    endfunction

    always begin : model_step
        real target;
        real period;
        #(MODEL_STEP_NS);
        period = 4000.0 / fref_mhz;

        // vctrl held at vpre by the preset, or moved by the loop
        if (!bias_en)
            target = 0.0;
        else if (preset)
            target = vpre(pre_sel);
        else
            target = lock_vctrl(band, code);
        vctrl = target + (vctrl - target) * $exp(-MODEL_STEP_NS / VCTRL_TAU_NS);

        // phase of the feedback against the reference
        if (preset) begin
            phase_error_ns = 0.0;
        end else begin
            if (preset_before)
                phase_error_ns = START_PHASE_NS;
            else if (in_range(band, code))
                phase_error_ns = phase_error_ns * $exp(-MODEL_STEP_NS / PHASE_TAU_NS);
            else
                phase_error_ns = phase_error_ns + (oscillator_mhz() / target_mhz() - 1.0) * MODEL_STEP_NS;
            while (phase_error_ns > period / 2.0)
                phase_error_ns = phase_error_ns - period;
            while (phase_error_ns < -period / 2.0)
                phase_error_ns = phase_error_ns + period;
        end
        preset_before = preset;
        phase_ok = !preset && phase_error_ns < WINDOW_NS && phase_error_ns > -WINDOW_NS;

        detector_mv = swing_mv(code) + (detector_mv - swing_mv(code)) * $exp(-MODEL_STEP_NS / DETECTOR_TAU_NS);
    end

    // comparators decide on the falling edge of clk_ctl
    always @(negedge clk_ctl) begin
        swing_lo <= #(decision_ns) (detector_mv >= TRIP_LOW_MV);
        swing_hi <= #(decision_ns) (detector_mv >= TRIP_HIGH_MV);
    end

    // reference divided by 4
    always begin
        #(2000.0 / fref_mhz);
        clk_ctl = ~clk_ctl;
    end

    // feedback divided by 4; held while div_rstb is low
    real next_count_edge;
    real next_ctl_edge;
    bit  realign;

    always @(posedge clk_ctl)
        next_ctl_edge = $realtime + 4000.0 / fref_mhz;

    always begin
        wait (div_rstb === 1'b1);
        next_count_edge = $realtime + count_phase_ns;
        while (div_rstb === 1'b1) begin
            begin : count_edge_wait
                #(next_count_edge - $realtime);
            end
            if (realign) begin
                realign = 1'b0;
                clk_cnt = 1'b0;
                next_count_edge = next_ctl_edge + align_fraction * 128000.0 / oscillator_mhz();
            end else begin
                clk_cnt = ~clk_cnt;
                next_count_edge = next_count_edge + 64000.0 / oscillator_mhz();
            end
        end
        clk_cnt = 1'b0;
    end

    // For the tie cases the count clock restarts at a set fraction of its period after the clk_ctl edge
    // that takes the first sample of every 2048-cycle window. That sample is taken two edges before the
    // window starts, when the timer of the settling wait reads 2.
    always @(negedge clk_ctl)
        if (align_on && div_rstb && dut.step == dut.STEP_CANDIDATE_COUNT && dut.timer == 10'd2) begin
            realign = 1'b1;
            disable count_edge_wait;
        end

    // events of a run
    always @(negedge preset)
        preset_fall_ns = $realtime;

    always @(posedge locked) begin
        locked_rise_ns = $realtime;
        locked_seen = 1'b1;
    end

    always @(posedge dut.tie)
        tie_seen = 1'b1;

    always @(posedge clk_ctl) begin
        if (dut.state == dut.AMP && !search_band_seen) begin
            search_band = band;
            search_band_seen = 1'b1;
        end
        if (dut.state == dut.BAND && watch_band)
            band_state_seen = 1'b1;
    end

    // checks
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ctl);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_ctl);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_ctl);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // references
    function automatic int nearest_band(input int code_index);
        int best;
        best = 0;
        for (int index = 1; index < 16; index++)
            if (magnitude(tuning_mhz(index, code_index, 0.6) - target_mhz())
                < magnitude(tuning_mhz(best, code_index, 0.6) - target_mhz()))
                best = index;
        return best;
    endfunction

    function automatic bit band_acceptable(input int chosen, input int code_index);
        int best;
        best = nearest_band(code_index);
        return magnitude(tuning_mhz(chosen, code_index, 0.6) - target_mhz())
               - magnitude(tuning_mhz(best, code_index, 0.6) - target_mhz()) < count_mhz();
    endfunction

    // lowest code in the window, or -1 where the window cannot be reached
    function automatic int window_code();
        for (int index = 0; index < 32; index++)
            if (swing_mv(index) >= TRIP_LOW_MV)
                return (swing_mv(index) < TRIP_HIGH_MV) ? index : -1;
        return -1;
    endfunction

    function automatic int gain_rule(input int count_040, input int count_060, input int count_080);
        int difference;
        int total;
        difference = (count_060 > 8192) ? count_060 - count_040 : count_080 - count_060;
        total = 0;
        for (int k = 0; k < 15; k++)
            if (difference * (217 + 14 * k) < 21825)
                total++;
        return total;
    endfunction

    function automatic real gain_count(input int band_index, input int code_index, input int select);
        real frequency;
        frequency = tuning_mhz(band_index, code_index, vpre(select[1:0]));
        if (select == gain_error_select)
            frequency = frequency + gain_error_mhz;
        return 8192.0 * frequency / target_mhz();
    endfunction

    // icp of the rule for every count within one of the model's
    function automatic bit icp_acceptable(input int chosen, input int band_index, input int code_index);
        real exact [3];
        int  reading [3];
        bit  found;
        for (int select = 0; select < 3; select++)
            exact[select] = gain_count(band_index, code_index, select);
        found = 1'b0;
        for (int pattern = 0; pattern < 8; pattern++) begin
            for (int select = 0; select < 3; select++)
                reading[select] = pattern[select] ? $rtoi($ceil(exact[select])) : $rtoi($floor(exact[select]));
            if (gain_rule(reading[0], reading[1], reading[2]) == chosen)
                found = 1'b1;
        end
        return found;
    endfunction

    function automatic real loop_product(input int icp_code, input int band_index, input int code_index);
        return (0.7 + 0.7 * icp_code / 15.0) * slope_mhz_per_v(band_index, code_index, lock_vctrl(band_index, code_index))
               / NOMINAL_PRODUCT;
    endfunction

    // runs
    task automatic start_case(input string name, input int corner, input real reference_mhz);
        cases++;
        case_name = name;
        rst_n = 1'b0;
        load_corner(corner);
        fref_mhz = reference_mhz;
        offset_mhz = 0.0;
        gain_error_mhz = 0.0;
        gain_error_select = -1;
        decision_ns = 1.0;
        align_on = 1'b0;
        realign = 1'b0;
        // another count clock phase for every case
        count_phase_ns = count_phase_ns + 1.37;
        if (count_phase_ns > 15.0)
            count_phase_ns = count_phase_ns - 14.0;
        search_band_seen = 1'b0;
        tie_seen = 1'b0;
        band_state_seen = 1'b0;
        watch_band = 1'b0;
        locked_seen = 1'b0;
        preset_fall_ns = 0.0;
        locked_rise_ns = 0.0;
        reg_we = 1'b0;
        repeat (4) @(posedge clk_ctl);
        @(negedge clk_ctl);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ctl);
    endtask

    task automatic run_until(input logic [2:0] state, input real limit_us);
        real stop;
        stop = $realtime + limit_us * 1000.0;
        while (dut.state != state && $realtime < stop)
            @(posedge clk_ctl);
        check(dut.state == state, $sformatf("state %0d not reached within %.0f us", state, limit_us));
    endtask

    task automatic check_calibration(input bit expect_fail);
        int expected_code;
        expected_code = window_code();
        if (expect_fail) begin
            check(cal_fail, "cal_fail low");
            check(code == MODEL_SAFE_CODE, $sformatf("code %0d, safe code %0d kept", code, MODEL_SAFE_CODE));
        end else begin
            check(!cal_fail, "cal_fail high");
            check(code == expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
        end
        check(band_acceptable(band, code), $sformatf("band %0d, nearest %0d", band, nearest_band(code)));
    endtask

    task automatic check_gain();
        real product;
        product = loop_product(icp, band, code);
        check(icp_acceptable(icp, band, code), $sformatf("icp %0d is not the rule's for the model's counts", icp));
        check(product > 0.82 && product < 1.19, $sformatf("Icp Kvco at %.3f of nominal", product));
    endtask

    task automatic check_lock();
        run_until(dut.LOCKED, 2000.0);
        check(locked, "locked low");
        check(locked_rise_ns - preset_fall_ns < LOCK_LIMIT_NS,
              $sformatf("locked %.0f ns after preset release", locked_rise_ns - preset_fall_ns));
    endtask

    task automatic check_status();
        logic [7:0] value;
        reg_read(4'h8, value);
        check(value == {3'd0, cal_fail, locked, dut.state}, $sformatf("status reads %02h", value));
        reg_read(4'h9, value);
        check(value == {4'd0, band}, $sformatf("band reads %0d", value));
        reg_read(4'hA, value);
        check(value == {3'd0, code}, $sformatf("code reads %0d", value));
        reg_read(4'hB, value);
        check(value == {4'd0, icp}, $sformatf("icp reads %0d", value));
    endtask

    task automatic normal_case(input string name, input int corner, input real reference_mhz);
        start_case(name, corner, reference_mhz);
        check_lock();
        check_calibration(1'b0);
        check_gain();
        check_status();
        $display("case %s: band %0d code %0d icp %0d, locked %.0f ns after release", name, band, code, icp,
                 locked_rise_ns - preset_fall_ns);
    endtask

    task automatic unreachable_case(input string name, input real step_mv, input real cal_mv);
        start_case(name, TT, 250.0);
        swing_step_mv = step_mv;
        swing_cal_mv = cal_mv;
        check_lock();
        check(window_code() < 0, "the window can be reached in the model");
        check_calibration(1'b1);
        check_gain();
        check_status();
        $display("case %s: band %0d code %0d cal_fail %0d", name, band, code, cal_fail);
    endtask

    // two adjacent bands at upper_counts and lower_counts of a 2048-cycle window from the target
    task automatic tie_case(input string name, input real upper_counts, input real lower_counts,
                            input real fraction, input bit expect_tie);
        int expected;
        start_case(name, TT, 250.0);
        band_mhz[9] = target_mhz() + upper_counts * count_mhz();
        band_mhz[8] = target_mhz() + lower_counts * count_mhz();
        code_shift_mhz = 0.0;
        swing_cal_code = MODEL_SAFE_CODE;
        swing_cal_mv = 720.0;
        align_on = 1'b1;
        align_fraction = fraction;
        run_until(dut.GAIN, 1000.0);
        expected = (magnitude(upper_counts) < magnitude(lower_counts)) ? 9 : 8;
        check(band == expected, $sformatf("band %0d, expected %0d", band, expected));
        check(tie_seen == expect_tie, $sformatf("tie in the counts %0d, expected %0d", tie_seen, expect_tie));
        $display("case %s: band %0d, tie %0d", name, band, tie_seen);
    endtask

    task automatic moving_band_case();
        int band_low;
        start_case("band_moves", TT, 250.0);
        band_low = 8;

        // target 4 MHz above the midpoint of bands 8 and 9 at safe code 20
        fref_mhz = ((tuning_mhz(band_low, 20, 0.6) + tuning_mhz(band_low + 1, 20, 0.6)) / 2.0 + 4.0) / 32.0;
        reg_write(4'h4, 8'd20);
        check(window_code() < 20, "the window lies above safe code 20");
        check(nearest_band(20) == band_low + 1 && nearest_band(window_code()) == band_low,
              "the model's band does not move with the code");
        check_lock();
        check(search_band == band_low + 1, $sformatf("band search gave %0d, expected %0d", search_band, band_low + 1));
        check(code == window_code(), $sformatf("code %0d, expected %0d", code, window_code()));
        check(band == nearest_band(code), $sformatf("band %0d after the recheck, expected %0d", band, nearest_band(code)));
        check_gain();
        $display("case band_moves: search band %0d, final band %0d, code %0d", search_band, band, code);
    endtask

    task automatic gain_error_case(input string name, input real counts);
        real lock_point;
        start_case(name, SS_HOT, 250.0);
        lock_point = lock_vctrl(nearest_band(window_code()), window_code());
        gain_error_select = (lock_point < 0.6) ? 0 : 2;
        gain_error_mhz = ((lock_point < 0.6) ? -counts : counts) * target_mhz() / 8192.0;
        check_lock();
        check_calibration(1'b0);
        check_gain();
        $display("case %s: lock point %.3f V, icp %0d, Icp Kvco at %.3f of nominal", name, lock_point, icp,
                 loop_product(icp, band, code));
    endtask

    // the oscillator moves so that the loop rails at one end of the working range, off by error_mhz
    task automatic rail(input real error_mhz);
        if (error_mhz < 0.0)
            offset_mhz = offset_mhz + target_mhz() + error_mhz - tuning_mhz(band, code, WORKING_HIGH);
        else
            offset_mhz = offset_mhz + target_mhz() + error_mhz - tuning_mhz(band, code, WORKING_LOW);
    endtask

    task automatic railed_case(input string name, input real error_mhz);
        real stop;
        start_case(name, TT, 250.0);
        run_until(dut.TRACK, 2000.0);
        rail(error_mhz);
        stop = $realtime + 200000.0;
        while ($realtime < stop)
            @(posedge clk_ctl);
        check(!locked_seen, "locked rose on a railed loop");
        check(dut.state == dut.TRACK, $sformatf("state %0d, expected TRACK", dut.state));
        $display("case %s: oscillator railed at %.2f MHz against %.2f MHz, locked %0d", name,
                 tuning_mhz(band, code, lock_vctrl(band, code)), target_mhz(), locked_seen);
    endtask

    task automatic drift_case(input string name, input real error_mhz, input bit calibrate);
        real stop;
        real lost_ns;
        int  locked_band;
        start_case(name, TT, 250.0);
        if (calibrate)
            reg_write(4'h0, 8'h08);
        check_lock();
        locked_band = band;
        watch_band = 1'b1;
        rail(error_mhz);
        lost_ns = $realtime;
        while (locked && $realtime < lost_ns + 20000.0)
            @(posedge clk_ctl);
        check(!locked, "locked still high after the loop railed");
        lost_ns = $realtime - lost_ns;
        if (calibrate) begin
            run_until(dut.BAND, 10.0);
            locked_seen = 1'b0;
            check_lock();
            check(band != locked_band, "band unchanged after loss of lock");
            check(band_acceptable(band, code), $sformatf("band %0d, nearest %0d", band, nearest_band(code)));
        end else begin
            locked_seen = 1'b0;
            stop = $realtime + 200000.0;
            while ($realtime < stop)
                @(posedge clk_ctl);
            check(!locked_seen, "locked rose again on a railed loop");
            check(!band_state_seen, "band search started with the loss-of-lock action off");
        end
        $display("case %s: lock lost %.0f ns after the loop railed, band %0d then %0d", name, lost_ns,
                 locked_band, band);
    endtask

    task automatic decision_case(input real delay_ns);
        start_case($sformatf("decision_%.1fns", delay_ns), TT, 255.0);
        decision_ns = delay_ns;
        run_until(dut.GAIN, 1000.0);
        check_calibration(1'b0);
        check(dut.code_cal == code, "code register and port differ");
        $display("case %s: band %0d code %0d", case_name, band, code);
    endtask

    task automatic register_case();
        logic [7:0] value;
        start_case("registers", TT, 250.0);
        reg_read(4'h4, value);
        check(value == 8'd10, $sformatf("safe code reads %0d after reset", value));
        check(code == 5'd10 && band == 4'd8, "reset codes are not the safe code and band 8");
        reg_write(4'h1, 8'd3);
        reg_write(4'h2, 8'd27);
        reg_write(4'h3, 8'd12);
        reg_write(4'h0, 8'h07);
        repeat (2) @(posedge clk_ctl);
        #1;
        check(band == 4'd3 && code == 5'd27 && icp == 4'd12, "overrides do not reach the outputs");
        reg_read(4'h0, value);
        check(value == 8'h07, $sformatf("control reads %02h", value));
        reg_write(4'h0, 8'h00);
        repeat (2) @(posedge clk_ctl);
        #1;
        check(band == dut.band_cal && code == dut.code_cal && icp == dut.icp_cal, "outputs still overridden");
        reg_read(4'h1, value);
        check(value == 8'd3, $sformatf("band override reads %0d", value));
    endtask

    initial begin
        register_case();

        normal_case("tt_245", TT, 245.0);
        normal_case("tt_255", TT, 255.0);
        normal_case("ss_hot_245", SS_HOT, 245.0);
        normal_case("ss_hot_255", SS_HOT, 255.0);
        normal_case("ff_cold_245", FF_COLD, 245.0);
        normal_case("ff_cold_255", FF_COLD, 255.0);

        unreachable_case("window_out_of_reach", 5.0, 600.0);
        unreachable_case("window_skipped", 250.0, 660.0);

        tie_case("tie_upper_tied", 0.7, -1.99, 0.005, 1'b1);
        tie_case("tie_upper_clear", 0.7, -1.99, 0.5, 1'b0);
        tie_case("tie_lower_tied", 1.99, -0.7, 0.995, 1'b1);
        tie_case("tie_lower_clear", 1.99, -0.7, 0.5, 1'b0);

        moving_band_case();

        gain_error_case("gain_count_plus_2", 2.0);
        gain_error_case("gain_count_minus_2", -2.0);

        railed_case("railed_5mhz", -5.0);
        railed_case("railed_0p5pct", 0.005 * 8000.0);
        drift_case("drift_5mhz_hold", -5.0, 1'b0);
        drift_case("drift_0p5pct_recalibrate", -0.005 * 8000.0, 1'b1);

        for (int index = 0; index <= 4; index++)
            decision_case(0.5 * index);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
