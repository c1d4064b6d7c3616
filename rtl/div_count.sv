// =============================================================================
// div_count.sv          DIV edge counter and CK count in the REF domain
// =============================================================================
module div_count #(
    parameter int C1 = 7
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic [11:0] pos,
    input  logic [4:0]  ndiv,
    input  logic        running,
    output logic [15:0] ck_total,
    output logic        ck_valid,
    output logic        quiet
);

    localparam logic [4:0] C1_MOD = 5'(C1 % 24);

    // ---- DIV domain: binary count with a registered Gray copy
    logic [7:0] count_div;
    logic [7:0] gray_div;
    logic [7:0] count_next;

    assign count_next = count_div + 8'd1;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            count_div <= '0;
            gray_div  <= '0;
        end else begin
            count_div <= count_next;
            gray_div  <= count_next ^ (count_next >> 1);
        end
    end

    // ---- two-flop synchronisers, count and position sampled at the same edge
    logic [7:0]  gray_meta, gray_sync;
    logic [11:0] pos_meta, pos_sync, pos_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            pos_meta  <= '0;
            pos_sync  <= '0;
        end else begin
            gray_meta <= gray_div;
            gray_sync <= gray_meta;
            pos_meta  <= pos;
            pos_sync  <= pos_meta;
        end
    end

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            gray_to_binary[bit_index] = ^(gray >> bit_index);
    endfunction

    logic [7:0] count_sync;
    assign count_sync = gray_to_binary(gray_sync);

    // ---- DIV edges since the divider's release, as N * count and (N * count) mod 24
    // The 8-bit count wraps after 256 edges and 256 * N is not a multiple of 24, so the
    // position arithmetic uses the count carried on here rather than the wrapped one.
    logic [7:0]  count_prev;
    logic [7:0]  step;
    logic [12:0] step_ck;
    logic [15:0] ck_base;
    logic [4:0]  base_mod;
    logic [13:0] mod_sum;
    logic [2:0]  still;

    assign step    = count_sync - count_prev;
    assign step_ck = 13'(ndiv) * 13'(step);
    assign mod_sum = 14'(base_mod) + 14'(step_ck);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_prev <= '0;
            ck_base    <= '0;
            base_mod   <= '0;
            pos_held   <= '0;
            still      <= '0;
        end else begin
            count_prev <= count_sync;
            pos_held   <= pos_sync;
            if (!running) begin
                ck_base  <= '0;
                base_mod <= '0;
            end else begin
                ck_base  <= ck_base + 16'(step_ck);
                base_mod <= 5'(mod_sum % 14'd24);
            end
            if (step != 8'd0)
                still <= '0;
            else if (still != 3'd4)
                still <= still + 3'd1;
        end
    end

    assign quiet = still == 3'd4;

    // ---- Johnson state of the position code
    function automatic logic [5:0] johnson_state(input logic [11:0] code);
        logic [11:0] pattern;
        johnson_state = '0;
        for (int state = 0; state < 24; state++) begin
            pattern = state <= 12 ? 12'((13'd1 << state) - 13'd1) : ~12'((13'd1 << (state - 12)) - 13'd1);
            if (code == pattern)
                johnson_state = {1'b1, 5'(state)};
        end
    endfunction

    logic       johnson_valid;
    logic [4:0] johnson;

    assign {johnson_valid, johnson} = johnson_state(pos_held);

    // ---- phase within the DIV cycle, mapped into -4 .. 19
    // The first DIV edge after release falls on CK count C1 and each later one N further, so the
    // k-th falls on N*k + C0 with C0 = C1 - N, which is added here as N - C1.
    logic [6:0] phase_sum;
    logic [4:0] phase_mod;
    logic [15:0] phase;

    assign phase_sum = 7'(johnson) + 7'(ndiv) + 7'd48 - 7'(base_mod) - 7'(C1_MOD);
    assign phase_mod = 5'(phase_sum % 7'd24);
    assign phase     = phase_mod >= 5'd20 ? 16'(phase_mod) - 16'd24 : 16'(phase_mod);

    assign ck_total = ck_base + phase;
    assign ck_valid = johnson_valid;

endmodule
