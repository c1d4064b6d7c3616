// =============================================================================
// leajit_ctrl.sv        Leajit control logic, top level
// =============================================================================
module leajit_ctrl (
    input  logic        \ref ,
    input  logic        rst_n,
    input  logic        div,
    input  logic        bup,
    input  logic [11:0] pos,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [4:0]  ndiv,
    output logic [4:0]  dt,
    output logic        dsign,
    output logic [8:0]  icp,
    output logic        acq,
    output logic        pfden,
    output logic        preset,
    output logic        psel,
    output logic        oscen,
    output logic        rstb,
    output logic        en,
    output logic        lock,
    output logic        cal_fail
);

    always_ff @(posedge \ref  or negedge rst_n) begin
        if (!rst_n) begin
            band     <= 4'd8;
            ndiv     <= 5'd16;
            dt       <= 5'd15;
            dsign    <= 1'b0;
            icp      <= {3'd3, 6'd32};
            acq      <= 1'b0;
            pfden    <= 1'b0;
            preset   <= 1'b1;
            psel     <= 1'b0;
            oscen    <= 1'b0;
            rstb     <= 1'b0;
            en       <= 1'b0;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            en       <= 1'b1;
        end
    end

    assign reg_rdata = 16'd0;

endmodule
