// =============================================================================
// reset_tb.sv           known outputs through and after reset
// =============================================================================
`timescale 1ns/1ps

module reset_tb;

    localparam real T_REF       = 20.0;
    localparam int  HELD_CYCLES = 20;
    localparam int  RUN_CYCLES  = 600;

    logic        ref_clk   = 1'b0;
    logic        rst_n;
    logic        div       = 1'b0;
    logic        bup       = 1'b0;
    logic [11:0] pos       = 12'd0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we    = 1'b0;

    wire  [15:0] reg_rdata;
    wire  [3:0]  band;
    wire  [4:0]  ndiv;
    wire  [4:0]  dt;
    wire         dsign;
    wire  [8:0]  icp;
    wire         acq, pfden, preset, psel, oscen, rstb, en, lock, cal_fail;

    leajit_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .div       (div),
        .bup       (bup),
        .pos       (pos),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .ndiv      (ndiv),
        .dt        (dt),
        .dsign     (dsign),
        .icp       (icp),
        .acq       (acq),
        .pfden     (pfden),
        .preset    (preset),
        .psel      (psel),
        .oscen     (oscen),
        .rstb      (rstb),
        .en        (en),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    wire [47:0] outputs = {reg_rdata, band, ndiv, dt, dsign, icp, acq, pfden, preset, psel,
                           oscen, rstb, en, lock, cal_fail};

    always #(T_REF / 2.0) ref_clk = ~ref_clk;

    // ---- every output bit that was ever x or z, sampled between REF edges
    logic [47:0] unknown = 48'd0;
    integer      samples = 0;
    bit          sampling = 1'b0;

    always @(negedge ref_clk) begin
        if (sampling) begin
            // each register address in turn, so every read path is seen
            for (int address = 0; address < 16; address++) begin
                reg_addr = 4'(address);
                #0.1;
                for (int index = 0; index < 48; index++)
                    if ($isunknown(outputs[index])) unknown[index] = 1'b1;
            end
            samples  = samples + 1;
            reg_addr = 4'd0;
        end
    end

    initial begin
        // power-up with reset asserted, then release between REF edges
        rst_n = 1'b0;
        @(posedge ref_clk);
        sampling = 1'b1;
        repeat (HELD_CYCLES) @(posedge ref_clk);
        #7 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge ref_clk);

        // a second reset asserted in the middle of a cycle
        #3 rst_n = 1'b0;
        #1;
        for (int index = 0; index < 48; index++)
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
        repeat (HELD_CYCLES) @(posedge ref_clk);
        #7 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge ref_clk);

        if (samples < 2 * (HELD_CYCLES + RUN_CYCLES)) begin
            $display("reset_tb: only %0d samples taken", samples);
            $fatal(1);
        end
        for (int index = 0; index < 48; index++)
            if (unknown[index]) $display("unknown output bit %0d", index);
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
