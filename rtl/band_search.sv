// =============================================================================
// band_search.sv        band search, kappa windows and the tuning fit
// =============================================================================
module band_search
    import leajit_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic        from_release,
    input  logic [9:0]  preset_settle,
    input  logic [4:0]  ndiv,
    input  logic        override_en,
    input  logic [3:0]  override_band,
    input  logic [15:0] ck_total,
    input  logic        ck_valid,
    output logic [3:0]  band,
    output logic [1:0]  level,
    output logic [1:0]  phase,
    output logic        kappa_ready,
    output logic        done,
    output logic [15:0] kappa,
    output logic        reach_fail,
    output logic        bad_read
);

    // ---- preset levels
    localparam logic [1:0] MID = 2'd0;
    localparam logic [1:0] LO  = 2'd1;
    localparam logic [1:0] HI  = 2'd2;

    // The CK count reaches this block three REF cycles after the instant it describes (two
    // synchroniser flops and the count register), and the preset pins follow level through one
    // more flop in seq, so each settle is lengthened by those cycles.
    localparam int LAT = 3;
    localparam logic [10:0] BAND_WAIT = 11'(2 + LAT - 1);

    logic [10:0] level_wait;
    assign level_wait = 11'(preset_settle) + 11'(LAT);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, NEXT, FIT, ROOT, SCALE} state_t;
    typedef enum logic [2:0] {SAR, PAIR_FIRST, PAIR_SECOND, MIDDLE, KAPPA_FIRST, KAPPA_SECOND} stage_t;

    state_t      state;
    stage_t      stage;
    logic [10:0] timer;
    logic [15:0] start_ck;
    logic [11:0] result;
    logic [1:0]  trial;
    logic [11:0] other_count;
    logic [3:0]  other_band;
    logic        other_known;
    logic        retried;
    logic [11:0] count_lo, count_mid, count_hi;
    logic        sqrt_go, divide_go;

    // ---- window targets in CK cycles
    logic [11:0] target_short, target_long;
    assign target_short = 12'(ndiv) << 4;
    assign target_long  = 12'(ndiv) << 6;

    // ---- window result, saturated to 12 bits
    logic [15:0] span_ck;
    logic [11:0] span_count;
    assign span_ck    = ck_total - start_ck;
    assign span_count = span_ck > 16'd4095 ? 12'd4095 : span_ck[11:0];

    function automatic logic [11:0] distance(input logic [11:0] count, input logic [11:0] target);
        distance = count > target ? count - target : target - count;
    endfunction

    // ---- fit terms, in CK counts of a 64-cycle window
    logic signed [13:0] twice_slope, twice_bend, offset;
    logic signed [31:0] square;
    logic signed [31:0] slope_up, slope_down;
    logic               rising, miss_up, miss_down, neighbour;

    assign twice_slope = 14'(count_hi) - 14'(count_lo);
    assign twice_bend  = 14'(count_hi) + 14'(count_lo) - (14'(count_mid) << 1);
    assign offset      = 14'(target_long) - 14'(count_mid);
    assign square      = 32'(twice_slope) * 32'(twice_slope) + ((32'(twice_bend) * 32'(offset)) <<< 3);
    assign slope_up    = 32'(twice_slope) + (32'(twice_bend) <<< 1);
    assign slope_down  = 32'(twice_slope) - (32'(twice_bend) <<< 1);
    assign rising      = count_lo < count_mid && count_mid < count_hi;
    assign miss_up     = target_long > count_hi;
    assign miss_down   = target_long < count_lo;
    assign neighbour   = miss_up ? band != 4'd15 : band != 4'd0;

    // ---- decisions of the sequence
    logic [3:0]         kept, next_band;
    logic               take_first;
    logic signed [31:0] edge_slope;

    assign kept       = result <= target_short ? band : band & ~(4'd1 << trial);
    assign take_first = distance(other_count, target_long) < distance(result, target_long) ||
                        (distance(other_count, target_long) == distance(result, target_long) && other_band < band);
    assign next_band  = miss_up ? band + 4'd1 : band - 4'd1;
    assign edge_slope = miss_up ? slope_up : slope_down;

    // ---- arithmetic units
    logic        sqrt_done;
    logic [20:0] root;
    logic [20:0] slope_fixed;
    logic        divide_done, divide_overflow;
    logic [15:0] divide_quotient;

    seq_sqrt #(.W(42)) root_unit (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (sqrt_go),
        .radicand (42'(square) << 12),
        .done     (sqrt_done),
        .root     (root)
    );

    seq_divide #(.NW(32), .DW(13), .QW(16)) scale_unit (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_go),
        .numerator   (32'(slope_fixed) * 32'(2 * KAPPA_GAIN) + 32'(target_long)),
        .denominator (13'(target_long) << 1),
        .done        (divide_done),
        .quotient    (divide_quotient),
        .overflow    (divide_overflow)
    );

    // ---- sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            stage       <= SAR;
            timer       <= '0;
            start_ck    <= '0;
            result      <= '0;
            trial       <= '0;
            other_count <= '0;
            other_band  <= '0;
            other_known <= 1'b0;
            retried     <= 1'b0;
            count_lo    <= '0;
            count_mid   <= '0;
            count_hi    <= '0;
            sqrt_go     <= 1'b0;
            divide_go   <= 1'b0;
            slope_fixed <= '0;
            band        <= 4'd8;
            level       <= MID;
            kappa       <= 16'(KAPPA_RESET);
            kappa_ready <= 1'b0;
            done        <= 1'b0;
            reach_fail  <= 1'b0;
            bad_read    <= 1'b0;
        end else begin
            sqrt_go     <= 1'b0;
            divide_go   <= 1'b0;
            kappa_ready <= 1'b0;
            done        <= 1'b0;
            bad_read    <= 1'b0;
            // one cycle after kappa, so that seq sees the calibration's ready already cleared
            done        <= kappa_ready;

            if (start) begin
                state       <= SETTLE;
                level       <= MID;
                retried     <= 1'b0;
                other_known <= 1'b0;
                reach_fail  <= 1'b0;
                timer       <= from_release ? level_wait : BAND_WAIT;
                if (override_en) begin
                    stage <= MIDDLE;
                    band  <= override_band;
                end else begin
                    stage <= SAR;
                    trial <= 2'd3;
                    band  <= 4'b1000;
                end
            end else if (stop) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE:
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else if (ck_valid) begin
                            start_ck <= ck_total;
                            timer    <= stage == SAR ? 11'd15 : 11'd63;
                            state    <= COUNT;
                        end else begin
                            bad_read <= 1'b1;
                        end

                    COUNT:
                        if (timer != '0) begin
                            timer <= timer - 1'b1;
                        end else if (ck_valid) begin
                            result <= span_count;
                            state  <= NEXT;
                        end else begin
                            // the window is measured again from the next read
                            bad_read <= 1'b1;
                            state    <= SETTLE;
                        end

                    NEXT: begin
                        state <= SETTLE;
                        timer <= BAND_WAIT;
                        case (stage)
                            // binary search in 16-cycle windows, B3 first
                            SAR: begin
                                if (trial != 2'd0) begin
                                    band  <= kept | (4'd1 << (trial - 2'd1));
                                    trial <= trial - 2'd1;
                                end else begin
                                    // the band it ends on and its neighbour across the target,
                                    // the one already set first
                                    other_band <= result <= target_short ? band + 4'd1 : kept;
                                    if (result <= target_short && band == 4'd15)
                                        stage <= MIDDLE;
                                    else
                                        stage <= PAIR_FIRST;
                                    timer <= '0;
                                end
                            end

                            PAIR_FIRST: begin
                                other_count <= result;
                                other_known <= 1'b1;
                                band        <= other_band;
                                other_band  <= band;
                                stage       <= PAIR_SECOND;
                            end

                            PAIR_SECOND: begin
                                if (take_first) begin
                                    count_mid   <= other_count;
                                    other_count <= result;
                                    other_band  <= band;
                                    band        <= other_band;
                                end else begin
                                    count_mid <= result;
                                end
                                // far side of the target first, so VCTRL ends on the level
                                // nearest the operating point
                                level <= (take_first ? other_count : result) < target_long ? LO : HI;
                                timer <= level_wait;
                                stage <= KAPPA_FIRST;
                            end

                            MIDDLE: begin
                                count_mid <= result;
                                level     <= result < target_long ? LO : HI;
                                timer     <= level_wait;
                                stage     <= KAPPA_FIRST;
                            end

                            KAPPA_FIRST: begin
                                if (level == LO)
                                    count_lo <= result;
                                else
                                    count_hi <= result;
                                level <= level == LO ? HI : LO;
                                timer <= level_wait;
                                stage <= KAPPA_SECOND;
                            end

                            default: begin
                                if (level == LO)
                                    count_lo <= result;
                                else
                                    count_hi <= result;
                                state <= FIT;
                            end
                        endcase
                    end

                    // reach check, the neighbouring-band retry, then kappa from the fit
                    FIT:
                        if (!rising) begin
                            reach_fail  <= 1'b1;
                            kappa       <= 16'(KAPPA_RESET);
                            kappa_ready <= 1'b1;
                            state       <= IDLE;
                        end else if ((miss_up || miss_down) && neighbour && !retried && !override_en) begin
                            band    <= next_band;
                            retried <= 1'b1;
                            state   <= SETTLE;
                            if (other_known && other_band == next_band) begin
                                // its VMID count is known from the band search
                                count_mid <= other_count;
                                stage     <= KAPPA_FIRST;
                                if (level == (other_count < target_long ? LO : HI)) begin
                                    timer <= BAND_WAIT;
                                end else begin
                                    level <= other_count < target_long ? LO : HI;
                                    timer <= level_wait;
                                end
                            end else begin
                                level <= MID;
                                timer <= level_wait;
                                stage <= MIDDLE;
                            end
                        end else if (miss_up || miss_down) begin
                            reach_fail <= 1'b1;
                            if (edge_slope <= 0) begin
                                kappa       <= 16'(KAPPA_RESET);
                                kappa_ready <= 1'b1;
                                    state       <= IDLE;
                            end else begin
                                slope_fixed <= 21'(edge_slope) << 6;
                                divide_go   <= 1'b1;
                                state       <= SCALE;
                            end
                        end else if (square <= 0) begin
                            reach_fail  <= 1'b1;
                            kappa       <= 16'(KAPPA_RESET);
                            kappa_ready <= 1'b1;
                            state       <= IDLE;
                        end else begin
                            sqrt_go <= 1'b1;
                            state   <= ROOT;
                        end

                    ROOT:
                        if (sqrt_done) begin
                            slope_fixed <= root;
                            divide_go   <= 1'b1;
                            state       <= SCALE;
                        end

                    SCALE:
                        if (divide_done) begin
                            kappa       <= divide_overflow ? 16'hffff : divide_quotient;
                            kappa_ready <= 1'b1;
                            state       <= IDLE;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign phase = stage == SAR || stage == PAIR_FIRST || stage == PAIR_SECOND ? 2'd0
                 : state == FIT || state == ROOT || state == SCALE || state == IDLE ? 2'd2 : 2'd1;

endmodule
