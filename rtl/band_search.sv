// =============================================================================
// band_search.sv        band search, kappa windows and the tuning fit
// =============================================================================
module band_search
    import leajit_pkg::*;
#(
    parameter int PRESET_SETTLE = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,
    input  logic        from_release,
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

    // ---- preset levels and timing
    localparam logic [1:0] MID = 2'd0;
    localparam logic [1:0] LO  = 2'd1;
    localparam logic [1:0] HI  = 2'd2;

    // The CK count reaches this block three REF cycles after the instant it describes
    // (two synchroniser flops and the count register), so every settle adds them.
    localparam int LAT        = 3;
    localparam int BAND_WAIT  = 2 + LAT - 1;
    // The preset pins follow level through one more flop in seq.
    localparam int LEVEL_WAIT = PRESET_SETTLE + LAT;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, NEXT, FIT, ROOT, SCALE, LAST} state_t;
    typedef enum logic [1:0] {SAR, FIFTH, KAPPA} stage_t;

    state_t      state;
    stage_t      stage;
    logic [7:0]  timer;
    logic [7:0]  hold;
    logic [15:0] start_ck;
    logic [11:0] result;
    logic [1:0]  trial;
    logic [11:0] known_count;
    logic [3:0]  known_band;
    logic        pass;
    logic [1:0]  step;
    logic        retried;
    logic [11:0] count_lo, count_mid, count_hi;
    logic        sqrt_go, divide_go;

    // ---- window targets
    logic [11:0] target_short, target_long;
    assign target_short = 12'(ndiv) << 5;
    assign target_long  = 12'(ndiv) << 6;

    // ---- window result, saturated to 12 bits
    logic [15:0] span_ck;
    logic [11:0] span_count;
    assign span_ck    = ck_total - start_ck;
    assign span_count = span_ck > 16'd4095 ? 12'd4095 : span_ck[11:0];

    // ---- kappa windows' order of levels
    function automatic logic [1:0] level_of(input logic second_pass, input logic [1:0] index);
        if (!second_pass)
            level_of = index == 2'd0 ? MID : index == 2'd1 ? LO : HI;
        else
            level_of = index == 2'd0 ? HI : index == 2'd1 ? MID : LO;
    endfunction

    // ---- fit terms, all in CK counts of a 64-cycle window
    logic signed [13:0] twice_slope, twice_bend, offset;
    logic signed [31:0] square;
    logic signed [31:0] slope_up, slope_down;
    logic signed [16:0] eight_target, eight_mid, upper_edge, lower_edge;
    logic               rising, miss_up, miss_down, neighbour;

    assign twice_slope  = 14'(count_hi) - 14'(count_lo);
    assign twice_bend   = 14'(count_hi) + 14'(count_lo) - (14'(count_mid) << 1);
    assign offset       = 14'(target_long) - 14'(count_mid);
    assign square       = 32'(twice_slope) * 32'(twice_slope) + ((32'(twice_bend) * 32'(offset)) <<< 3);
    assign slope_up     = 32'(twice_slope) + (32'(twice_bend) <<< 1);
    assign slope_down   = 32'(twice_slope) - (32'(twice_bend) <<< 1);
    assign eight_target = 17'(target_long) <<< 3;
    assign eight_mid    = 17'(count_mid) <<< 3;
    assign upper_edge   = eight_mid + (17'(twice_slope) <<< 1) + 17'(twice_bend);
    assign lower_edge   = eight_mid - (17'(twice_slope) <<< 1) + 17'(twice_bend);
    assign rising       = count_lo < count_mid && count_mid < count_hi;
    assign miss_up      = target_long > count_hi;
    assign miss_down    = target_long < count_lo;
    assign neighbour    = miss_up ? band != 4'd15 : band != 4'd0;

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
            hold        <= '0;
            start_ck    <= '0;
            result      <= '0;
            trial       <= '0;
            known_count <= '0;
            known_band  <= '0;
            pass        <= 1'b0;
            step        <= '0;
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
            if (hold != '0)
                hold <= hold - 1'b1;

            if (start) begin
                state      <= SETTLE;
                level      <= MID;
                pass       <= 1'b0;
                step       <= '0;
                retried    <= 1'b0;
                reach_fail <= 1'b0;
                timer      <= from_release ? 8'(LEVEL_WAIT) : 8'(BAND_WAIT);
                if (override_en) begin
                    stage <= KAPPA;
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
                            timer    <= stage == KAPPA ? 8'd63 : 8'd31;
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
                            // measured again from the next read
                            bad_read <= 1'b1;
                            state    <= SETTLE;
                        end

                    NEXT: begin
                        state <= SETTLE;
                        timer <= 8'(BAND_WAIT);
                        case (stage)
                            SAR: begin
                                logic [3:0] kept;
                                kept = result <= target_short ? band : band & ~(4'd1 << trial);
                                if (trial != 2'd0) begin
                                    band  <= kept | (4'd1 << (trial - 2'd1));
                                    trial <= trial - 2'd1;
                                end else if (result <= target_short) begin
                                    if (kept == 4'd15) begin
                                        stage <= KAPPA;
                                        timer <= 8'(LAT - 1);
                                    end else begin
                                        known_count <= result;
                                        known_band  <= kept;
                                        band        <= kept + 4'd1;
                                        stage       <= FIFTH;
                                    end
                                end else begin
                                    known_count <= result;
                                    known_band  <= band;
                                    band        <= kept;
                                    stage       <= FIFTH;
                                end
                            end

                            FIFTH: begin
                                logic [11:0] distance_new, distance_known;
                                logic        take_known;
                                distance_new   = result > target_short ? result - target_short : target_short - result;
                                distance_known = known_count > target_short ? known_count - target_short
                                                                            : target_short - known_count;
                                take_known = distance_known < distance_new ||
                                             (distance_known == distance_new && known_band < band);
                                stage <= KAPPA;
                                if (take_known)
                                    band <= known_band;
                                else
                                    timer <= 8'(LAT - 1);
                            end

                            default: begin
                                logic [1:0] here;
                                here = level_of(pass, step);
                                if (here == LO)
                                    count_lo <= result;
                                else if (here == HI)
                                    count_hi <= result;
                                else
                                    count_mid <= result;
                                if (step != 2'd2) begin
                                    step  <= step + 2'd1;
                                    level <= level_of(pass, step + 2'd1);
                                    timer <= 8'(LEVEL_WAIT);
                                end else begin
                                    state <= FIT;
                                end
                            end
                        endcase
                    end

                    FIT:
                        begin
                            if (!rising) begin
                                reach_fail <= 1'b1;
                                kappa      <= 16'(KAPPA_RESET);
                                kappa_ready <= 1'b1;
                                hold       <= level != MID ? 8'(PRESET_SETTLE) : 8'd0;
                                level      <= MID;
                                state      <= LAST;
                            end else if ((miss_up || miss_down) && neighbour && !retried && !override_en) begin
                                band    <= miss_up ? band + 4'd1 : band - 4'd1;
                                retried <= 1'b1;
                                pass    <= 1'b1;
                                step    <= '0;
                                stage   <= KAPPA;
                                timer   <= 8'(BAND_WAIT);
                                state   <= SETTLE;
                            end else if (miss_up || miss_down) begin
                                logic signed [31:0] edge_slope;
                                logic [1:0]         end_level;
                                edge_slope = miss_up ? slope_up : slope_down;
                                end_level  = miss_up ? HI : LO;
                                reach_fail <= 1'b1;
                                hold       <= level != end_level ? 8'(PRESET_SETTLE) : 8'd0;
                                level      <= end_level;
                                if (edge_slope <= 0) begin
                                    kappa       <= 16'(KAPPA_RESET);
                                    kappa_ready <= 1'b1;
                                    state       <= LAST;
                                end else begin
                                    slope_fixed <= 21'(edge_slope) << 6;
                                    divide_go   <= 1'b1;
                                    state       <= SCALE;
                                end
                            end else if (square <= 0) begin
                                reach_fail  <= 1'b1;
                                kappa       <= 16'(KAPPA_RESET);
                                kappa_ready <= 1'b1;
                                state       <= LAST;
                            end else begin
                                logic [1:0] near_level;
                                near_level = eight_target > upper_edge ? HI : eight_target < lower_edge ? LO : MID;
                                hold    <= level != near_level ? 8'(PRESET_SETTLE) : 8'd0;
                                level   <= near_level;
                                sqrt_go <= 1'b1;
                                state   <= ROOT;
                            end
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
                            state       <= LAST;
                        end

                    LAST:
                        if (hold == '0) begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign phase = stage == SAR || stage == FIFTH ? 2'd0 : state == FIT || state == ROOT || state == SCALE || state == LAST ? 2'd2 : 2'd1;

endmodule
