module pll_ctrl (
    input  logic       clk_ctl,
    input  logic       clk_cnt,
    input  logic       rst_n,
    input  logic       swing_lo,
    input  logic       swing_hi,
    input  logic       phase_ok,
    input  logic [3:0] reg_addr,
    // verilator lint_off UNUSEDSIGNAL
    input  logic [7:0] reg_wdata,
    // verilator lint_on UNUSEDSIGNAL
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [4:0] code,
    output logic [3:0] icp,
    output logic       preset,
    output logic [1:0] pre_sel,
    output logic       bias_en,
    output logic       div_rstb,
    output logic       locked,
    output logic       cal_fail
);

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        BIAS    = 3'd1,
        BAND    = 3'd2,
        AMP     = 3'd3,
        RECHECK = 3'd4,
        GAIN    = 3'd5,
        TRACK   = 3'd6,
        LOCKED  = 3'd7
    } state_t;

    typedef enum logic [4:0] {
        STEP_START,
        STEP_BIAS_DONE,
        STEP_BAND_ENTRY,
        STEP_SAR_COUNT,
        STEP_SAR_DECIDE,
        STEP_NEIGHBOURS,
        STEP_CANDIDATE_SET,
        STEP_CANDIDATE_COUNT,
        STEP_CANDIDATE_DECIDE,
        STEP_TIE_BEST_COUNT,
        STEP_TIE_BEST_DECIDE,
        STEP_TIE_OTHER_COUNT,
        STEP_TIE_OTHER_DECIDE,
        STEP_COMPARE_DONE,
        STEP_AMP_ENTRY,
        STEP_AMP_FIRST,
        STEP_AMP_NEXT,
        STEP_RECHECK_ENTRY,
        STEP_GAIN_COUNT,
        STEP_GAIN_DECIDE,
        STEP_GAIN_SLOPE,
        STEP_GAIN_ICP,
        STEP_TRACK_ENTRY,
        STEP_TRACK,
        STEP_LOCKED_ENTRY,
        STEP_LOCKED
    } step_t;

    // reset values
    localparam logic [4:0] SAFE_CODE_RESET = 5'd10;
    localparam logic [3:0] FIRST_BAND = 4'd8;
    localparam logic [3:0] NOMINAL_ICP = 4'd6;
    localparam logic [4:0] TOP_CODE = 5'd31;

    // pre_sel values: vpre 0.4, 0.6 and 0.8 V
    localparam logic [1:0] VPRE_040 = 2'd0;
    localparam logic [1:0] VPRE_060 = 2'd1;
    localparam logic [1:0] VPRE_080 = 2'd2;

    // waits in clk_ctl cycles
    localparam logic [9:0] BIAS_WAIT = 10'd64;
    localparam logic [9:0] BAND_WAIT = 10'd16;
    localparam logic [9:0] CODE_WAIT = 10'd8;

    // The pump's preset took 951 ns to bring vctrl to vpre at ss_hot in the first cut, and 1 mV of
    // vctrl moves an 8192-cycle gain count by about 0.4. Counting starts 512 cycles (8 us) after
    // every change of preset or pre_sel, over eight times that settling time.
    localparam logic [9:0] PRESET_WAIT = 10'd512;

    // count windows in clk_ctl cycles
    localparam logic [13:0] SEARCH_WINDOW = 14'd256;
    localparam logic [13:0] COMPARE_WINDOW = 14'd2048;
    localparam logic [13:0] TIE_WINDOW = 14'd4096;
    localparam logic [13:0] GAIN_WINDOW = 14'd8192;
    localparam logic [13:0] TRACK_WINDOW = 14'd64;
    localparam logic [13:0] LOCKED_WINDOW = 14'd256;

    // lock detection
    localparam logic [6:0] LOCK_SAMPLES = 7'd64;
    localparam logic [2:0] MISS_LIMIT = 3'd4;
    localparam logic [14:0] DRIFT_LIMIT = 15'd2;

    // gain step: icp counts the k in 0..14 with D * (217 + 14 k) < 21825
    localparam logic signed [24:0] GAIN_LIMIT = 25'sd21825;
    localparam logic [3:0] GAIN_LAST_K = 4'd14;

    // register addresses
    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_BAND_OVERRIDE = 4'h1;
    localparam logic [3:0] ADDR_CODE_OVERRIDE = 4'h2;
    localparam logic [3:0] ADDR_ICP_OVERRIDE = 4'h3;
    localparam logic [3:0] ADDR_SAFE_CODE = 4'h4;
    localparam logic [3:0] ADDR_STATUS = 4'h8;
    localparam logic [3:0] ADDR_BAND = 4'h9;
    localparam logic [3:0] ADDR_CODE = 4'hA;
    localparam logic [3:0] ADDR_ICP = 4'hB;

    logic rst_sync_n;

    logic [13:0] gray;
    logic [13:0] gray_sync;
    logic        phase_sync;
    logic        lo_sync;
    logic        hi_sync;

    logic       band_override_on;
    logic       code_override_on;
    logic       icp_override_on;
    logic       relock_calibrate;
    logic [3:0] band_override;
    logic [4:0] code_override;
    logic [3:0] icp_override;
    logic [4:0] safe_code;

    state_t state;
    step_t  step;
    logic [9:0] timer;

    logic [3:0] band_cal;
    logic [4:0] code_cal;
    logic [3:0] icp_cal;

    logic        window_start;
    logic [13:0] window_length;
    logic        window_busy;
    logic        window_done;
    logic [13:0] window_left;
    logic [13:0] count_now;
    logic [13:0] count_snap;
    logic [13:0] window_count;

    logic [1:0]  sar_bit;
    logic [3:0]  sar_band;
    logic [3:0]  candidate [3];
    logic [1:0]  candidate_total;
    logic [1:0]  candidate_index;
    logic [3:0]  band_before;
    logic [3:0]  best_band;
    logic [13:0] best_count;
    logic [3:0]  tie_band;
    logic        tie;

    logic       amp_down;
    logic       hi_previous;
    logic [1:0] amp_passes;

    logic [1:0]        gain_point;
    logic [13:0]       count_040;
    logic [13:0]       count_060;
    logic [13:0]       count_080;
    logic signed [24:0] gain_difference;
    logic signed [24:0] gain_product;
    logic signed [24:0] gain_increment;
    logic [3:0]        gain_k;
    logic [3:0]        icp_count;

    logic [6:0] ok_run;
    logic       count_good;
    logic [2:0] misses;

    function automatic logic [13:0] gray_to_binary(input logic [13:0] value);
        logic [13:0] binary;
        binary[13] = value[13];
        for (int i = 12; i >= 0; i--)
            binary[i] = binary[i + 1] ^ value[i];
        return binary;
    endfunction

    function automatic logic signed [24:0] times_217(input logic signed [24:0] value);
        return (value <<< 7) + (value <<< 6) + (value <<< 4) + (value <<< 3) + value;
    endfunction

    function automatic logic signed [24:0] times_14(input logic signed [24:0] value);
        return (value <<< 4) - (value <<< 1);
    endfunction

    function automatic logic [14:0] distance(input logic [14:0] count, input logic [14:0] target);
        return (count >= target) ? count - target : target - count;
    endfunction

    assign gain_difference = (count_060 > GAIN_WINDOW)
                             ? $signed({11'd0, count_060}) - $signed({11'd0, count_040})
                             : $signed({11'd0, count_080}) - $signed({11'd0, count_060});

    // clocks and resets
    reset_sync reset_sync_ctl (
        .clk       (clk_ctl),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // The count dividers are held while div_rstb is low, so clk_cnt has stopped when this reset
    // releases and the counter needs no reset synchroniser of its own.
    gray_counter #(.WIDTH(14)) counter (
        .clk  (clk_cnt),
        .rst_n(div_rstb),
        .gray (gray)
    );

    sync_flops #(.WIDTH(14)) count_sync (
        .clk  (clk_ctl),
        .rst_n(rst_sync_n),
        .d    (gray),
        .q    (gray_sync)
    );

    // The comparators switch up to 2 ns after the falling edge of clk_ctl, so swing_lo and swing_hi
    // reach their first flop on a half-cycle path. Only the synchronised copies are read.
    sync_flops #(.WIDTH(3)) input_sync (
        .clk  (clk_ctl),
        .rst_n(rst_sync_n),
        .d    ({phase_ok, swing_hi, swing_lo}),
        .q    ({phase_sync, hi_sync, lo_sync})
    );

    // register block
    always_ff @(posedge clk_ctl or negedge rst_sync_n)
        if (!rst_sync_n) begin
            band_override_on <= 1'b0;
            code_override_on <= 1'b0;
            icp_override_on <= 1'b0;
            relock_calibrate <= 1'b0;
            band_override <= FIRST_BAND;
            code_override <= SAFE_CODE_RESET;
            icp_override <= NOMINAL_ICP;
            safe_code <= SAFE_CODE_RESET;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL:
                    {relock_calibrate, icp_override_on, code_override_on, band_override_on} <= reg_wdata[3:0];
                ADDR_BAND_OVERRIDE: band_override <= reg_wdata[3:0];
                ADDR_CODE_OVERRIDE: code_override <= reg_wdata[4:0];
                ADDR_ICP_OVERRIDE: icp_override <= reg_wdata[3:0];
                ADDR_SAFE_CODE: safe_code <= reg_wdata[4:0];
                default: ;
            endcase
        end

    always_comb
        case (reg_addr)
            ADDR_CONTROL:
                reg_rdata = {4'd0, relock_calibrate, icp_override_on, code_override_on, band_override_on};
            ADDR_BAND_OVERRIDE: reg_rdata = {4'd0, band_override};
            ADDR_CODE_OVERRIDE: reg_rdata = {3'd0, code_override};
            ADDR_ICP_OVERRIDE: reg_rdata = {4'd0, icp_override};
            ADDR_SAFE_CODE: reg_rdata = {3'd0, safe_code};
            ADDR_STATUS: reg_rdata = {3'd0, cal_fail, locked, state};
            ADDR_BAND: reg_rdata = {4'd0, band_cal};
            ADDR_CODE: reg_rdata = {3'd0, code_cal};
            ADDR_ICP: reg_rdata = {4'd0, icp_cal};
            default: reg_rdata = 8'd0;
        endcase

    // codes to the analog blocks, from flops
    always_ff @(posedge clk_ctl or negedge rst_sync_n)
        if (!rst_sync_n) begin
            band <= FIRST_BAND;
            code <= SAFE_CODE_RESET;
            icp <= NOMINAL_ICP;
        end else begin
            band <= band_override_on ? band_override : band_cal;
            code <= code_override_on ? code_override : code_cal;
            icp <= icp_override_on ? icp_override : icp_cal;
        end

    // count windows
    always_ff @(posedge clk_ctl or negedge rst_sync_n)
        if (!rst_sync_n) begin
            count_now <= 14'd0;
            count_snap <= 14'd0;
            window_count <= 14'd0;
            window_left <= 14'd0;
            window_busy <= 1'b0;
            window_done <= 1'b0;
        end else begin
            count_now <= gray_to_binary(gray_sync);
            window_done <= 1'b0;
            if (window_start) begin
                window_busy <= 1'b1;
                window_left <= window_length;
                count_snap <= count_now;
            end else if (window_busy) begin
                window_left <= window_left - 1'b1;
                if (window_left == 14'd1) begin
                    window_busy <= 1'b0;
                    window_done <= 1'b1;
                    window_count <= count_now - count_snap;
                end
            end
        end

    // sequencer
    always_ff @(posedge clk_ctl or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state <= RESET;
            step <= STEP_START;
            timer <= 10'd0;
            bias_en <= 1'b0;
            div_rstb <= 1'b0;
            preset <= 1'b1;
            pre_sel <= VPRE_060;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            band_cal <= FIRST_BAND;
            code_cal <= SAFE_CODE_RESET;
            icp_cal <= NOMINAL_ICP;
            window_start <= 1'b0;
            window_length <= SEARCH_WINDOW;
            sar_bit <= 2'd3;
            sar_band <= 4'd0;
            candidate[0] <= 4'd0;
            candidate[1] <= 4'd0;
            candidate[2] <= 4'd0;
            candidate_total <= 2'd0;
            candidate_index <= 2'd0;
            band_before <= 4'd0;
            best_band <= 4'd0;
            best_count <= 14'd0;
            tie_band <= 4'd0;
            tie <= 1'b0;
            amp_down <= 1'b0;
            hi_previous <= 1'b0;
            amp_passes <= 2'd0;
            gain_point <= 2'd0;
            count_040 <= 14'd0;
            count_060 <= 14'd0;
            count_080 <= 14'd0;
            gain_product <= 25'sd0;
            gain_increment <= 25'sd0;
            gain_k <= 4'd0;
            icp_count <= 4'd0;
            ok_run <= 7'd0;
            count_good <= 1'b0;
            misses <= 3'd0;
        end else begin
            window_start <= 1'b0;

            if (timer != 10'd0)
                timer <= timer - 1'b1;
            else
                case (step)

                    // bias, then the dividers
                    STEP_START: begin
                        state <= BIAS;
                        bias_en <= 1'b1;
                        code_cal <= safe_code;
                        timer <= BIAS_WAIT;
                        step <= STEP_BIAS_DONE;
                    end

                    STEP_BIAS_DONE: begin
                        div_rstb <= 1'b1;
                        step <= STEP_BAND_ENTRY;
                    end

                    // band search at the safe code and 0.6 V
                    STEP_BAND_ENTRY: begin
                        state <= BAND;
                        preset <= 1'b1;
                        pre_sel <= VPRE_060;
                        locked <= 1'b0;
                        cal_fail <= 1'b0;
                        code_cal <= safe_code;
                        amp_passes <= 2'd0;
                        sar_bit <= 2'd3;
                        sar_band <= 4'd0;
                        band_cal <= 4'b1000;
                        timer <= PRESET_WAIT;
                        step <= STEP_SAR_COUNT;
                    end

                    STEP_SAR_COUNT: begin
                        window_start <= 1'b1;
                        window_length <= SEARCH_WINDOW;
                        step <= STEP_SAR_DECIDE;
                    end

                    STEP_SAR_DECIDE:
                        if (window_done) begin
                            if (sar_bit == 2'd0) begin
                                if (window_count > SEARCH_WINDOW)
                                    band_cal <= sar_band;
                                step <= STEP_NEIGHBOURS;
                            end else begin
                                if (window_count <= SEARCH_WINDOW) begin
                                    sar_band <= band_cal;
                                    band_cal <= band_cal | (4'd1 << (sar_bit - 1'b1));
                                end else begin
                                    band_cal <= sar_band | (4'd1 << (sar_bit - 1'b1));
                                end
                                sar_bit <= sar_bit - 1'b1;
                                timer <= BAND_WAIT;
                                step <= STEP_SAR_COUNT;
                            end
                        end

                    // A search count reads one high or low, so the band found can be one off the
                    // nearest. It is compared with both neighbours, as in RECHECK.
                    STEP_NEIGHBOURS: begin
                        band_before <= band_cal;
                        candidate[0] <= band_cal;
                        if (band_cal == 4'd0) begin
                            candidate[1] <= 4'd1;
                            candidate_total <= 2'd2;
                        end else if (band_cal == 4'd15) begin
                            candidate[1] <= 4'd14;
                            candidate_total <= 2'd2;
                        end else begin
                            candidate[1] <= band_cal - 1'b1;
                            candidate[2] <= band_cal + 1'b1;
                            candidate_total <= 2'd3;
                        end
                        candidate_index <= 2'd0;
                        step <= STEP_CANDIDATE_SET;
                    end

                    // nearest of the candidate bands on 2048-cycle windows
                    STEP_CANDIDATE_SET: begin
                        band_cal <= candidate[candidate_index];
                        timer <= BAND_WAIT;
                        step <= STEP_CANDIDATE_COUNT;
                    end

                    STEP_CANDIDATE_COUNT: begin
                        window_start <= 1'b1;
                        window_length <= COMPARE_WINDOW;
                        step <= STEP_CANDIDATE_DECIDE;
                    end

                    STEP_CANDIDATE_DECIDE:
                        if (window_done) begin
                            if (candidate_index == 2'd0
                                || distance({1'b0, window_count}, {1'b0, COMPARE_WINDOW})
                                   < distance({1'b0, best_count}, {1'b0, COMPARE_WINDOW})) begin
                                best_band <= band_cal;
                                best_count <= window_count;
                                tie <= 1'b0;
                            end else if (distance({1'b0, window_count}, {1'b0, COMPARE_WINDOW})
                                         == distance({1'b0, best_count}, {1'b0, COMPARE_WINDOW})) begin
                                tie_band <= band_cal;
                                tie <= 1'b1;
                            end
                            if (candidate_index + 1'b1 < candidate_total) begin
                                candidate_index <= candidate_index + 1'b1;
                                step <= STEP_CANDIDATE_SET;
                            end else begin
                                step <= STEP_TIE_BEST_COUNT;
                            end
                        end

                    // Bands at equal distance are counted again on 4096-cycle windows, which separates
                    // distances more than one 2048-cycle count apart. On a second tie the band counted
                    // first stays.
                    STEP_TIE_BEST_COUNT:
                        if (!tie) begin
                            step <= STEP_COMPARE_DONE;
                        end else if (band_cal != best_band) begin
                            band_cal <= best_band;
                            timer <= BAND_WAIT;
                        end else begin
                            window_start <= 1'b1;
                            window_length <= TIE_WINDOW;
                            step <= STEP_TIE_BEST_DECIDE;
                        end

                    STEP_TIE_BEST_DECIDE:
                        if (window_done) begin
                            best_count <= window_count;
                            band_cal <= tie_band;
                            timer <= BAND_WAIT;
                            step <= STEP_TIE_OTHER_COUNT;
                        end

                    STEP_TIE_OTHER_COUNT: begin
                        window_start <= 1'b1;
                        window_length <= TIE_WINDOW;
                        step <= STEP_TIE_OTHER_DECIDE;
                    end

                    STEP_TIE_OTHER_DECIDE:
                        if (window_done) begin
                            if (distance({1'b0, window_count}, {1'b0, TIE_WINDOW})
                                < distance({1'b0, best_count}, {1'b0, TIE_WINDOW}))
                                best_band <= tie_band;
                            step <= STEP_COMPARE_DONE;
                        end

                    STEP_COMPARE_DONE: begin
                        band_cal <= best_band;
                        timer <= BAND_WAIT;
                        if (state == BAND)
                            step <= STEP_AMP_ENTRY;
                        else if (best_band != band_before && amp_passes < 2'd2)
                            step <= STEP_AMP_ENTRY;
                        else
                            step <= STEP_GAIN_COUNT;
                    end

                    // amplitude search from the present code, 8 cycles a code
                    STEP_AMP_ENTRY: begin
                        state <= AMP;
                        amp_passes <= amp_passes + 1'b1;
                        timer <= CODE_WAIT;
                        step <= STEP_AMP_FIRST;
                    end

                    STEP_AMP_FIRST: begin
                        amp_down <= lo_sync;
                        hi_previous <= hi_sync;
                        if (lo_sync) begin
                            if (code_cal == 5'd0) begin
                                cal_fail <= hi_sync;
                                if (hi_sync)
                                    code_cal <= safe_code;
                                step <= STEP_RECHECK_ENTRY;
                            end else begin
                                code_cal <= code_cal - 1'b1;
                                timer <= CODE_WAIT;
                                step <= STEP_AMP_NEXT;
                            end
                        end else if (code_cal == TOP_CODE) begin
                            cal_fail <= 1'b1;
                            code_cal <= safe_code;
                            step <= STEP_RECHECK_ENTRY;
                        end else begin
                            code_cal <= code_cal + 1'b1;
                            timer <= CODE_WAIT;
                            step <= STEP_AMP_NEXT;
                        end
                    end

                    STEP_AMP_NEXT:
                        if (amp_down) begin
                            if (!lo_sync) begin
                                cal_fail <= hi_previous;
                                code_cal <= hi_previous ? safe_code : code_cal + 1'b1;
                                step <= STEP_RECHECK_ENTRY;
                            end else if (code_cal == 5'd0) begin
                                cal_fail <= hi_sync;
                                if (hi_sync)
                                    code_cal <= safe_code;
                                step <= STEP_RECHECK_ENTRY;
                            end else begin
                                hi_previous <= hi_sync;
                                code_cal <= code_cal - 1'b1;
                                timer <= CODE_WAIT;
                            end
                        end else begin
                            if (lo_sync) begin
                                cal_fail <= hi_sync;
                                if (hi_sync)
                                    code_cal <= safe_code;
                                step <= STEP_RECHECK_ENTRY;
                            end else if (code_cal == TOP_CODE) begin
                                cal_fail <= 1'b1;
                                code_cal <= safe_code;
                                step <= STEP_RECHECK_ENTRY;
                            end else begin
                                code_cal <= code_cal + 1'b1;
                                timer <= CODE_WAIT;
                            end
                        end

                    // present band and its neighbours at the calibrated code
                    STEP_RECHECK_ENTRY: begin
                        state <= RECHECK;
                        step <= STEP_NEIGHBOURS;
                    end

                    // gain counts at 0.6, 0.4 and 0.8 V
                    STEP_GAIN_COUNT: begin
                        if (state != GAIN) begin
                            state <= GAIN;
                            gain_point <= 2'd0;
                        end
                        window_start <= 1'b1;
                        window_length <= GAIN_WINDOW;
                        step <= STEP_GAIN_DECIDE;
                    end

                    STEP_GAIN_DECIDE:
                        if (window_done) begin
                            case (gain_point)
                                2'd0: begin
                                    count_060 <= window_count;
                                    pre_sel <= VPRE_040;
                                    timer <= PRESET_WAIT;
                                    step <= STEP_GAIN_COUNT;
                                end
                                2'd1: begin
                                    count_040 <= window_count;
                                    pre_sel <= VPRE_080;
                                    timer <= PRESET_WAIT;
                                    step <= STEP_GAIN_COUNT;
                                end
                                default: begin
                                    count_080 <= window_count;
                                    pre_sel <= VPRE_060;
                                    step <= STEP_GAIN_SLOPE;
                                end
                            endcase
                            gain_point <= gain_point + 1'b1;
                        end

                    STEP_GAIN_SLOPE: begin
                        gain_product <= times_217(gain_difference);
                        gain_increment <= times_14(gain_difference);
                        gain_k <= 4'd0;
                        icp_count <= 4'd0;
                        step <= STEP_GAIN_ICP;
                    end

                    STEP_GAIN_ICP: begin
                        if (gain_k == GAIN_LAST_K) begin
                            icp_cal <= icp_count + {3'd0, gain_product < GAIN_LIMIT};
                            timer <= PRESET_WAIT;
                            step <= STEP_TRACK_ENTRY;
                        end else begin
                            icp_count <= icp_count + {3'd0, gain_product < GAIN_LIMIT};
                            gain_k <= gain_k + 1'b1;
                        end
                        gain_product <= gain_product + gain_increment;
                    end

                    // loop closed
                    STEP_TRACK_ENTRY: begin
                        state <= TRACK;
                        preset <= 1'b0;
                        locked <= 1'b0;
                        ok_run <= 7'd0;
                        count_good <= 1'b0;
                        window_start <= 1'b1;
                        window_length <= TRACK_WINDOW;
                        step <= STEP_TRACK;
                    end

                    STEP_TRACK: begin
                        if (!phase_sync)
                            ok_run <= 7'd0;
                        else if (ok_run != LOCK_SAMPLES)
                            ok_run <= ok_run + 1'b1;
                        if (window_done) begin
                            count_good <= distance({1'b0, window_count}, {1'b0, TRACK_WINDOW}) < DRIFT_LIMIT;
                            window_start <= 1'b1;
                            window_length <= TRACK_WINDOW;
                        end
                        if (ok_run == LOCK_SAMPLES && count_good)
                            step <= STEP_LOCKED_ENTRY;
                    end

                    STEP_LOCKED_ENTRY: begin
                        state <= LOCKED;
                        locked <= 1'b1;
                        misses <= 3'd0;
                        window_start <= 1'b1;
                        window_length <= LOCKED_WINDOW;
                        step <= STEP_LOCKED;
                    end

                    // loss of lock
                    STEP_LOCKED: begin
                        misses <= phase_sync ? 3'd0 : misses + 1'b1;
                        if (window_done) begin
                            window_start <= 1'b1;
                            window_length <= LOCKED_WINDOW;
                        end
                        if ((!phase_sync && misses == MISS_LIMIT - 1'b1)
                            || (window_done && distance({1'b0, window_count}, {1'b0, LOCKED_WINDOW}) >= DRIFT_LIMIT)) begin
                            locked <= 1'b0;
                            if (relock_calibrate)
                                step <= STEP_BAND_ENTRY;
                            else
                                step <= STEP_TRACK_ENTRY;
                        end
                    end

                    default: step <= STEP_START;
                endcase
        end

endmodule
