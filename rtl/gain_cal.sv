// =============================================================================
// gain_cal.sv           dither correlation, DT choice and pump codes
// =============================================================================
module gain_cal
    import leajit_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        decision,
    input  logic        tracking,
    input  logic        restart,
    input  logic        kappa_ready,
    input  logic [15:0] kappa,
    input  logic [4:0]  dt_start,
    input  logic        dt_hold,
    input  logic        cal_hold,
    output logic        ready,
    output logic [4:0]  dt,
    output logic        dsign,
    output logic [8:0]  icp_acq,
    output logic [8:0]  icp_track,
    output logic        cal_fail,
    output logic        cal_done,
    output logic        discard,
    output logic [15:0] sigma
);

    // ---- nearest pump code of a Q8 current, the lower on a tie of ratios
    function automatic logic [8:0] nearest_code(input logic [23:0] current);
        logic [15:0] whole;
        logic [2:0]  range_code;
        logic [13:0] scaled;
        logic [5:0]  mantissa;
        logic [7:0]  fraction;
        int          top;
        whole = current[23:8];
        top   = 5;
        for (int bit_index = 6; bit_index < 16; bit_index++)
            if (whole[bit_index])
                top = bit_index;
        if (whole < 16'd32) begin
            nearest_code = {3'd0, 6'd32};
        end else if (top > 12) begin
            nearest_code = {3'd7, 6'd63};
        end else begin
            range_code = 3'(top - 5);
            scaled     = 14'(current >> range_code);
            mantissa   = scaled[13:8];
            fraction   = scaled[7:0];
            if (fraction <= mantissa_threshold(mantissa))
                nearest_code = {range_code, mantissa};
            else if (mantissa != 6'd63)
                nearest_code = {range_code, mantissa + 6'd1};
            else if (range_code != 3'd7)
                nearest_code = {range_code + 3'd1, 6'd32};
            else
                nearest_code = {3'd7, 6'd63};
        end
    endfunction

    // ---- dither sign and its pairing with the decision
    // DSIGN(n) is set at edge n and moves REFD edge n+1, whose decision is captured on the
    // falling edge in cycle n+1 and arrives here at edge n+2 beside dsign_paired = DSIGN(n).
    logic dsign_paired;
    logic agree;

    assign agree = dsign_paired ^ decision;

    // ---- correlator
    logic        coarse;
    logic        counting;
    logic [1:0]  skip;
    logic [10:0] pairs;
    logic [10:0] hits;
    logic [10:0] ups;
    logic [10:0] estimate_hits;
    logic [10:0] estimate_ups;
    logic        estimate_coarse;
    logic        estimate_ready;
    logic        correlate_start;
    logic [10:0] last_pair;

    assign last_pair = coarse ? 11'd127 : 11'd1023;

    // ---- estimate datapath
    typedef enum logic [3:0] {
        P_IDLE, P_X, P_STEP, P_STEP_WAIT, P_SCALE_X, P_SIGMA, P_EXP, P_TARGET, P_TARGET_WAIT,
        P_RELAX, P_APPLY, P_ACQ, P_FIRST
    } pstate_t;

    pstate_t     pstate;
    logic        enabled;
    logic [2:0]  repeats;
    logic [13:0] x_read;
    logic [13:0] x_used;
    logic [4:0]  dt_new;
    logic [23:0] sigma_fixed;
    logic [15:0] exp_value;
    logic [23:0] current_now;
    logic [23:0] current_next;
    logic [23:0] current_acq;
    logic        target_up;
    logic        settled;
    logic        frozen;

    // ---- shared divider
    logic        divide_go;
    logic [39:0] divide_numerator;
    logic [15:0] divide_denominator;
    logic        divide_done;
    logic [23:0] divide_quotient;
    logic        divide_overflow;

    seq_divide #(.NW(40), .DW(16), .QW(24)) divide_unit (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_go),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .done        (divide_done),
        .quotient    (divide_quotient),
        .overflow    (divide_overflow)
    );

    // ---- exp(x^2/2) by linear interpolation between table steps of 1/64
    logic [13:0] x_clipped;
    logic [7:0]  exp_index;
    logic [5:0]  exp_fraction;
    logic [15:0] exp_low, exp_high;
    logic [21:0] exp_delta;

    assign x_clipped    = x_used >= 14'd8192 ? 14'd8191 : x_used;
    assign exp_index    = x_clipped[13:6];
    assign exp_fraction = x_clipped[5:0];
    assign exp_low      = exp_half_square(exp_index);
    assign exp_high     = exp_half_square(exp_index + 8'd1);
    assign exp_delta    = 22'(exp_high - exp_low) * 22'(exp_fraction) + 22'd32;

    // ---- estimate read-out
    logic [10:0] share_index;
    logic        not_positive;
    logic        no_share;

    assign share_index  = estimate_coarse ? estimate_hits << 3 : estimate_hits;

    // An estimate whose decisions lean more than 3:1 one way was taken while the loop slewed,
    // so it says nothing about sigma and is discarded.
    logic [10:0] ups_scaled;
    logic        unbalanced;
    assign ups_scaled = estimate_coarse ? estimate_ups << 3 : estimate_ups;
    assign unbalanced = ups_scaled > 11'd768 || ups_scaled < 11'd256;
    assign not_positive = share_index <= 11'd512;
    assign frozen       = cal_hold;

    logic [55:0] target_full;
    logic [39:0] target_product;
    assign target_full    = 56'(sigma_fixed) * 56'(exp_value) * 56'(PUMP_SCALE);
    assign target_product = target_full[55:16];

    logic [15:0] unused_target_bits;
    assign unused_target_bits = target_full[15:0];

    // ---- combinational terms of the estimate steps
    logic [13:0] x_value;
    logic        low, high, move;
    logic [4:0]  step_code;
    logic [23:0] difference;
    logic [23:0] acq_current;
    logic [39:0] first_product;
    logic [23:0] first_current;

    assign x_value       = phi_inverse(not_positive ? 11'd513 : share_index);
    assign low           = not_positive || x_value <= 14'(X_LOW);
    assign high          = !not_positive && x_value >= 14'(X_HIGH);
    assign move          = (low || high) && !dt_hold && !frozen;
    assign step_code     = divide_overflow || divide_quotient > 24'd32 ? 5'd31
                         : divide_quotient == 24'd0 ? 5'd0 : 5'(divide_quotient - 24'd1);
    assign difference    = divide_quotient >= current_now ? divide_quotient - current_now
                                                          : current_now - divide_quotient;
    assign acq_current   = divide_overflow ? 24'hffffff : divide_quotient;
    assign first_product = 40'(current_acq) * 40'(FIRST_RATIO);
    assign first_current = first_product[39:16];

    logic [15:0] unused_first_bits;
    assign unused_first_bits = first_product[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dsign           <= 1'b0;
            dsign_paired    <= 1'b0;
            coarse          <= 1'b1;
            counting        <= 1'b0;
            skip            <= '0;
            pairs           <= '0;
            hits            <= '0;
            ups             <= '0;
            estimate_hits   <= '0;
            estimate_ups    <= '0;
            discard         <= 1'b0;
            estimate_coarse <= 1'b1;
            estimate_ready  <= 1'b0;
            correlate_start <= 1'b0;
            pstate          <= P_IDLE;
            enabled         <= 1'b0;
            repeats         <= '0;
            x_read          <= '0;
            x_used          <= '0;
            dt_new          <= 5'd15;
            sigma_fixed     <= '0;
            exp_value       <= '0;
            current_now     <= '0;
            current_next    <= '0;
            current_acq     <= '0;
            target_up       <= 1'b0;
            settled         <= 1'b0;
            no_share        <= 1'b0;
            divide_go       <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            ready           <= 1'b0;
            dt              <= 5'd15;
            icp_acq         <= 9'(ACQ_RESET_CODE);
            icp_track       <= 9'(FIRST_RESET_CODE);
            cal_fail        <= 1'b0;
            cal_done        <= 1'b0;
            sigma           <= '0;
        end else begin
            divide_go       <= 1'b0;
            estimate_ready  <= 1'b0;
            correlate_start <= 1'b0;
            discard         <= 1'b0;

            // ---- dither
            dsign        <= tracking ? ~dsign : 1'b0;
            dsign_paired <= dsign;

            // ---- correlator
            if (!enabled || correlate_start) begin
                counting <= enabled;
                skip     <= 2'd2;
                pairs    <= '0;
                hits     <= '0;
                ups      <= '0;
            end else if (counting) begin
                if (skip != 2'd0) begin
                    skip <= skip - 2'd1;
                end else if (pairs == last_pair) begin
                    estimate_hits   <= hits + 11'(agree);
                    estimate_ups    <= ups + 11'(decision);
                    estimate_coarse <= coarse;
                    estimate_ready  <= 1'b1;
                    pairs           <= '0;
                    hits            <= '0;
                    ups             <= '0;
                    counting        <= !coarse;
                end else begin
                    pairs <= pairs + 11'd1;
                    hits  <= hits + 11'(agree);
                    ups   <= ups + 11'(decision);
                end
            end

            // ---- calibration runs from hand-over while tracking
            if (restart) begin
                cal_fail <= 1'b0;
                cal_done <= 1'b0;
                dt       <= dt_start;
                dt_new   <= dt_start;
            end
            if (restart || !tracking) begin
                enabled <= 1'b0;
                coarse  <= 1'b1;
                repeats <= '0;
                if (pstate != P_ACQ && pstate != P_FIRST)
                    pstate <= P_IDLE;
            end else if (!enabled && !cal_fail) begin
                enabled         <= 1'b1;
                cal_done        <= 1'b0;
                correlate_start <= 1'b1;
            end

            // ---- kappa: acquisition code and the first tracking code
            if (kappa_ready) begin
                ready              <= 1'b0;
                divide_numerator   <= 40'(ACQ_NUMER);
                divide_denominator <= kappa;
                divide_go          <= 1'b1;
                pstate             <= P_ACQ;
            end

            case (pstate)
                P_IDLE:
                    if (estimate_ready && enabled) begin
                        if (unbalanced) begin
                            // repeated at the same DT, and not counted as a coarse try
                            discard         <= 1'b1;
                            correlate_start <= estimate_coarse;
                        end else begin
                            pstate <= P_X;
                        end
                    end

                P_X: begin
                    x_read  <= x_value;
                    x_used  <= x_value;
                    dt_new  <= dt;
                    no_share <= not_positive;
                    if (!estimate_coarse && !frozen &&
                        (not_positive || (high && dt == 5'd0) || (low && dt == 5'd31))) begin
                        // a latency or sign error, or a sigma beyond the DT codes
                        cal_fail <= 1'b1;
                        enabled  <= 1'b0;
                        pstate   <= P_IDLE;
                    end else if (move) begin
                        divide_numerator   <= ((40'(dt) + 40'd1) << 13) + 40'(x_value);
                        divide_denominator <= 16'(x_value) << 1;
                        divide_go          <= 1'b1;
                        pstate             <= P_STEP_WAIT;
                    end else if (not_positive) begin
                        // held DT and no usable x: the estimate changes nothing
                        pstate <= P_IDLE;
                        if (estimate_coarse) begin
                            coarse          <= 1'b0;
                            correlate_start <= 1'b1;
                        end
                    end else begin
                        pstate <= P_SIGMA;
                    end
                end

                P_STEP_WAIT:
                    if (divide_done) begin
                        dt_new <= step_code;
                        if (estimate_coarse && repeats != 3'd5) begin
                            // coarse estimate outside the window: new DT, coarse again
                            repeats         <= repeats + 3'd1;
                            dt              <= step_code;
                            correlate_start <= 1'b1;
                            pstate          <= P_IDLE;
                        end else if (no_share) begin
                            // still no usable x after the last coarse repeat
                            dt              <= step_code;
                            coarse          <= 1'b0;
                            correlate_start <= 1'b1;
                            pstate          <= P_IDLE;
                        end else if (step_code == dt) begin
                            pstate <= P_SIGMA;
                        end else begin
                            divide_numerator   <= 40'(x_read) * (40'(step_code) + 40'd1) * 40'd2 + 40'(dt) + 40'd1;
                            divide_denominator <= (16'(dt) + 16'd1) << 1;
                            divide_go          <= 1'b1;
                            pstate             <= P_SCALE_X;
                        end
                    end

                P_SCALE_X:
                    if (divide_done) begin
                        x_used <= divide_overflow || divide_quotient > 24'd16383 ? 14'd16383
                                : divide_quotient == 24'd0 ? 14'd1 : 14'(divide_quotient);
                        pstate <= P_SIGMA;
                    end

                P_SIGMA: begin
                    divide_numerator   <= ((40'(SIGMA_STEP) * (40'(dt_new) + 40'd1)) << 13) + 40'(x_used);
                    divide_denominator <= 16'(x_used) << 1;
                    divide_go          <= 1'b1;
                    pstate             <= P_EXP;
                end

                P_EXP:
                    if (divide_done) begin
                        sigma_fixed <= divide_overflow ? 24'hffffff : divide_quotient;
                        exp_value   <= exp_low + 16'(exp_delta >> 6);
                        pstate      <= P_TARGET;
                    end

                P_TARGET: begin
                    divide_numerator   <= target_product;
                    divide_denominator <= kappa == 16'd0 ? 16'd1 : kappa;
                    divide_go          <= 1'b1;
                    sigma              <= sigma_fixed[23:6] > 18'hffff ? 16'hffff
                                        : 16'(sigma_fixed[23:6] + 18'(sigma_fixed[5]));
                    pstate             <= P_TARGET_WAIT;
                end

                P_TARGET_WAIT:
                    if (divide_done) begin
                        if (frozen) begin
                            current_next <= current_now;
                            settled      <= 1'b0;
                            pstate       <= P_APPLY;
                        end else if (divide_overflow || divide_quotient < 24'(I_LOW) || divide_quotient > 24'(I_HIGH)) begin
                            cal_fail <= 1'b1;
                            enabled  <= 1'b0;
                            pstate   <= P_IDLE;
                        end else if (estimate_coarse) begin
                            current_next <= divide_quotient;
                            settled      <= 1'b0;
                            pstate       <= P_APPLY;
                        end else begin
                            target_up      <= divide_quotient >= current_now;
                            divide_numerator   <= (40'(difference) << 2) + 40'd3;
                            divide_denominator <= 16'd6;
                            divide_go          <= 1'b1;
                            pstate             <= P_RELAX;
                        end
                    end

                P_RELAX:
                    if (divide_done) begin
                        current_next <= target_up ? current_now + divide_quotient : current_now - divide_quotient;
                        settled      <= 28'(divide_quotient) * 28'd25 < 28'(current_now);
                        pstate       <= P_APPLY;
                    end

                P_APPLY: begin
                    if (!frozen) begin
                        current_now <= current_next;
                        icp_track   <= nearest_code(current_next);
                    end
                    if (settled)
                        cal_done <= 1'b1;
                    if (dt_new != dt) begin
                        dt              <= dt_new;
                        correlate_start <= 1'b1;
                    end else if (estimate_coarse) begin
                        correlate_start <= 1'b1;
                    end
                    coarse <= 1'b0;
                    pstate <= P_IDLE;
                end

                P_ACQ:
                    if (divide_done) begin
                        current_acq <= acq_current;
                        icp_acq     <= nearest_code(acq_current);
                        pstate      <= P_FIRST;
                    end

                P_FIRST: begin
                    if (!frozen) begin
                        current_now <= first_current;
                        icp_track   <= nearest_code(first_current);
                    end
                    ready  <= 1'b1;
                    pstate <= P_IDLE;
                end

                default: pstate <= P_IDLE;
            endcase
        end
    end

endmodule
