// =============================================================================
// seq.sv                start-up sequence and loop modes
// =============================================================================
module seq #(
    parameter int BIAS_WAIT      = 100,
    parameter int RING_CYCLES    = 8,
    parameter int RELEASE_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] level,
    input  logic [1:0] search_phase,
    input  logic       search_done,
    input  logic       cal_ready,
    input  logic       waiting,
    input  logic       handover,
    input  logic       acq_fail,
    input  logic       loss,
    input  logic       control_write,
    input  logic [4:0] n_value,
    input  logic       div_quiet,
    output logic [3:0] state_code,
    output logic       search_start,
    output logic       search_stop,
    output logic       from_release,
    output logic       cal_restart,
    output logic       acquiring,
    output logic       tracking,
    output logic       tracking_next,
    output logic [4:0] ndiv,
    output logic       en,
    output logic       oscen,
    output logic       rstb,
    output logic       acq,
    output logic       pfden,
    output logic       preset,
    output logic       psel
);

    typedef enum logic [3:0] {
        RESET, BIAS, RING, RELEASE, SEARCH, ACQUIRE, TRACK, HOLD, SET
    } state_t;

    localparam logic [1:0] LO = 2'd1;

    state_t     state, state_next;
    logic [7:0] timer, timer_next;
    logic       searched_reg, searched_next;
    logic [1:0] fails, fails_next;
    logic       start_next, restart_next, release_next;

    // ---- next state
    always_comb begin
        state_next    = state;
        timer_next    = timer == '0 ? '0 : timer - 1'b1;
        searched_next = searched_reg || search_done;
        fails_next    = fails;
        start_next    = 1'b0;
        restart_next  = 1'b0;
        release_next  = from_release;

        case (state)
            RESET: begin
                state_next = BIAS;
                timer_next = 8'(BIAS_WAIT - 1);
            end
            BIAS:
                if (timer == '0) begin
                    state_next = RING;
                    timer_next = 8'(RING_CYCLES - 1);
                end
            RING:
                if (timer == '0) begin
                    state_next = RELEASE;
                    timer_next = 8'(RELEASE_CYCLES - 1);
                end
            RELEASE:
                if (timer == '0) begin
                    state_next    = SEARCH;
                    start_next    = 1'b1;
                    searched_next = 1'b0;
                end
            SEARCH:
                if (searched_next && cal_ready) begin
                    state_next = ACQUIRE;
                    fails_next = '0;
                end
            ACQUIRE, TRACK:
                if (state == ACQUIRE && handover) begin
                    state_next = TRACK;
                end else if (state == TRACK && loss) begin
                    state_next = ACQUIRE;
                    fails_next = '0;
                end else if (acq_fail) begin
                    // a failed acquisition, or a hand-over that slipped or found no LOCK
                    if (fails == 2'd2) begin
                        // the third: search again from a preset VMID
                        state_next    = SEARCH;
                        start_next    = 1'b1;
                        release_next  = 1'b1;
                        searched_next = 1'b0;
                        fails_next    = '0;
                    end else begin
                        state_next = ACQUIRE;
                        fails_next = fails + 2'd1;
                    end
                end
            HOLD:
                // RSTB low until the DIV count has stood still, as read through its synchroniser
                if (timer == '0 && div_quiet) begin
                    state_next = SET;
                end
            SET: begin
                state_next   = RELEASE;
                timer_next   = 8'(RELEASE_CYCLES - 1);
                release_next = 1'b1;
            end
            default: state_next = RESET;
        endcase

        if (control_write && state != RESET) begin
            if (state == BIAS || state == RING) begin
                restart_next = 1'b1;
            end else begin
                state_next = HOLD;
                timer_next = 8'd7;
            end
        end
    end

    // ---- registers and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            searched_reg <= 1'b0;
            fails        <= '0;
            search_start <= 1'b0;
            search_stop  <= 1'b0;
            from_release <= 1'b0;
            cal_restart  <= 1'b0;
            ndiv         <= 5'd16;
            en           <= 1'b0;
            oscen        <= 1'b0;
            rstb         <= 1'b0;
            acq          <= 1'b0;
            pfden        <= 1'b0;
            preset       <= 1'b1;
            psel         <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            searched_reg <= searched_next;
            fails        <= fails_next;
            search_start <= start_next;
            search_stop  <= state_next == HOLD;
            from_release <= release_next;
            cal_restart  <= restart_next || state_next == SET;

            if (state_next == SET || restart_next)
                ndiv <= n_value;

            en     <= 1'b1;
            oscen  <= state_next != BIAS;
            rstb   <= state_next != BIAS && state_next != RING && state_next != HOLD && state_next != SET;
            acq    <= state_next == ACQUIRE;
            pfden  <= state_next == ACQUIRE;
            case (state_next)
                SEARCH: begin
                    preset <= level != LO;
                    psel   <= level != 2'd0;
                end
                ACQUIRE, TRACK: begin
                    preset <= 1'b0;
                    psel   <= 1'b0;
                end
                default: begin
                    preset <= 1'b1;
                    psel   <= 1'b0;
                end
            endcase
        end
    end

    // ---- sequencer state as STATUS shows it
    always_comb begin
        case (state)
            RESET:   state_code = 4'd0;
            BIAS:    state_code = 4'd1;
            RING:    state_code = 4'd2;
            RELEASE: state_code = 4'd3;
            SEARCH:  state_code = 4'd4 + 4'(search_phase);
            ACQUIRE: state_code = waiting ? 4'd8 : 4'd7;
            TRACK:   state_code = 4'd9;
            HOLD:    state_code = 4'd10;
            SET:     state_code = 4'd11;
            default: state_code = 4'd15;
        endcase
    end

    assign acquiring = state == ACQUIRE;
    assign tracking      = state == TRACK;
    assign tracking_next = state_next == TRACK;

endmodule
