// =============================================================================
// regs.sv               register file, status and error counters
// =============================================================================
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [4:0]  n_value,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic [4:0]  dt_start,
    output logic        dt_hold,
    output logic        cal_hold,
    output logic [9:0]  preset_settle,
    output logic [8:0]  icp_override,
    output logic        icp_override_en,
    output logic        control_write,
    output logic        cal_write,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        cal_done,
    input  logic        reach_fail,
    input  logic [3:0]  band,
    input  logic [15:0] sigma,
    input  logic [15:0] kappa,
    input  logic [8:0]  icp,
    input  logic [4:0]  dt,
    input  logic        bad_read,
    input  logic        acq_fail,
    input  logic        discard
);

    // ---- addresses
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] DTCTL   = 4'h1;
    localparam logic [3:0] ICPCTL  = 4'h2;
    localparam logic [3:0] STATUS  = 4'h3;
    localparam logic [3:0] SIGMA   = 4'h4;
    localparam logic [3:0] KAPPA   = 4'h5;
    localparam logic [3:0] CODES   = 4'h6;
    localparam logic [3:0] ERRORS  = 4'h7;
    localparam logic [3:0] DISCARD = 4'h8;

    logic [9:0] control;
    logic [15:0] dtctl;
    logic [9:0] icpctl;
    logic       bad_write;
    logic [7:0] bad_reads;
    logic [7:0] acq_fails;
    logic [7:0] discards;

    // ---- write checks
    logic n_ok, mantissa_ok, refused;
    assign n_ok        = wdata[4:0] >= 5'd8 && wdata[4:0] <= 5'd16;
    assign mantissa_ok = wdata[5];
    assign refused     = we && ((addr == CONTROL && !n_ok) || (addr == ICPCTL && !mantissa_ok) || addr > ICPCTL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control       <= 10'd16;
            dtctl         <= 16'h100f;
            icpctl        <= 10'd32;
            bad_write     <= 1'b0;
            bad_reads     <= '0;
            acq_fails     <= '0;
            discards      <= '0;
            control_write <= 1'b0;
            cal_write     <= 1'b0;
        end else begin
            control_write <= 1'b0;
            cal_write     <= 1'b0;

            if (refused)
                bad_write <= 1'b1;
            else if (!we && addr == STATUS)
                bad_write <= 1'b0;

            if (we && !refused) begin
                case (addr)
                    CONTROL: begin
                        control       <= wdata[9:0];
                        control_write <= wdata[9:0] != control;
                    end
                    DTCTL: begin
                        dtctl     <= {wdata[15:8], 1'b0, wdata[6:0]};
                        cal_write <= 1'b1;
                    end
                    ICPCTL:  icpctl <= wdata[9:0];
                    default: ;
                endcase
            end

            if (bad_read && bad_reads != 8'hff)
                bad_reads <= bad_reads + 8'd1;
            if (acq_fail && acq_fails != 8'hff)
                acq_fails <= acq_fails + 8'd1;
            if (discard && discards != 8'hff)
                discards <= discards + 8'd1;
        end
    end

    assign n_value         = control[4:0];
    assign override_en     = control[5];
    assign override_band   = control[9:6];
    assign dt_start        = dtctl[4:0];
    assign dt_hold         = dtctl[5];
    assign cal_hold        = dtctl[6];
    assign preset_settle   = {dtctl[15:8], 2'b00};
    assign icp_override    = icpctl[8:0];
    assign icp_override_en = icpctl[9];

    // ---- read-back
    always_comb begin
        case (addr)
            CONTROL: rdata = {6'd0, control};
            DTCTL:   rdata = dtctl;
            ICPCTL:  rdata = {6'd0, icpctl};
            STATUS:  rdata = {3'd0, band, bad_write, reach_fail, cal_done, cal_fail, lock, state};
            SIGMA:   rdata = sigma;
            KAPPA:   rdata = kappa;
            CODES:   rdata = {2'd0, dt, icp};
            ERRORS:  rdata = {acq_fails, bad_reads};
            DISCARD: rdata = {8'd0, discards};
            default: rdata = 16'd0;
        endcase
    end

endmodule
