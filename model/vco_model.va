`include "disciplines.vams"
`include "constants.vams"

module vco_model(vctrl, band0, band1, band2, band3, code0, code1, code2, code3, code4, preset, div_rstb,
                 taps, count, phase);
    input vctrl, band0, band1, band2, band3, code0, code1, code2, code3, code4, preset, div_rstb, taps;
    output count, phase;
    electrical vctrl, band0, band1, band2, band3, code0, code1, code2, code3, code4, preset, div_rstb, taps;
    electrical count, phase, count_phase;

    // tuning curve of the calibrated band and code, f = c2 v^2 + c1 v + c0
    parameter real c0 = 8e9;
    parameter real c1 = 4e8;
    parameter real c2 = 0;

    // 1/f^2 linear in band, and the code shift
    parameter real band_a0 = 1.5625e-20;
    parameter real band_a1 = 0;
    parameter real band_ref = 8;
    parameter real code_ref = 10;
    parameter real code_slope = 0;

    // excess while the varactor taps settle, tap_a1 d + tap_a2 d^2 in the deficit d = 1 - taps
    parameter real tap_a1 = 0;
    parameter real tap_a2 = 0;

    parameter real fref = 250e6;
    parameter real vdd = 1.2;
    parameter real theta0 = 0;
    parameter real hold = 10e-9;

    real band, code, scale, deficit, fvco, p, run;

    analog begin
        band = V(band0) / vdd + 2 * V(band1) / vdd + 4 * V(band2) / vdd + 8 * V(band3) / vdd;
        code = V(code0) / vdd + 2 * V(code1) / vdd + 4 * V(code2) / vdd + 8 * V(code3) / vdd
               + 16 * V(code4) / vdd;
        scale = sqrt((band_a0 + band_a1 * band_ref) / (band_a0 + band_a1 * band));
        deficit = 1 - min(max(V(taps), 0), 1);
        fvco = (c0 + c1 * V(vctrl) + c2 * V(vctrl) * V(vctrl)) * scale + code_slope * (code - code_ref)
               + tap_a1 * deficit + tap_a2 * deficit * deficit;
        p = min(max(V(preset) / vdd, 0), 1);
        run = min(max(V(div_rstb) / vdd, 0), 1);

        // both phases start from the operating point, which has no frequency of its own
        if ($abstime <= 0) begin
            I(phase) <+ V(phase) - theta0;
            I(count_phase) <+ V(count_phase);
        end else begin
            I(phase) <+ ddt(V(phase));
            I(phase) <+ -(1 - p) * (fvco / 32 - fref) - p * (theta0 - V(phase)) / hold;
            I(count_phase) <+ ddt(V(count_phase));
            I(count_phase) <+ -run * fvco / 128;
        end

        V(count) <+ vdd / 2 * (1 + sin(2 * `M_PI * V(count_phase)));
    end
endmodule
