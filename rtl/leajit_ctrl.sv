// =============================================================================
// leajit_ctrl.sv        Leajit control logic, top level
// =============================================================================
module leajit_ctrl #(
    parameter int BIAS_WAIT = 100,
    parameter int C1        = 7
) (
    input  logic        ref_clk,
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

    // ---- reset: asserted at once, released on the second REF edge
    logic [1:0] reset_sync;
    logic       rst_core_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_core_n = reset_sync[1];

    // ---- decision captured on the falling REF edge
    logic decision;

    always_ff @(negedge ref_clk or negedge rst_core_n) begin
        if (!rst_core_n)
            decision <= 1'b0;
        else
            decision <= bup;
    end

    // ---- interconnect
    logic [15:0] ck_total;
    logic        ck_valid, div_quiet;
    logic [4:0]  n_value, dt_start;
    logic [9:0]  preset_settle;
    logic        override_en, dt_hold, cal_hold, icp_override_en;
    logic [3:0]  override_band;
    logic [8:0]  icp_override, icp_acq, icp_track;
    logic        control_write, cal_write;
    logic [3:0]  state_code;
    logic [1:0]  level, search_phase;
    logic        search_start, search_stop, from_release, search_done;
    logic        kappa_ready, reach_fail, bad_read;
    logic [15:0] kappa, sigma;
    logic        cal_ready, cal_restart, cal_done, discard;
    logic        acquiring, tracking, tracking_next;
    logic        waiting, handover, acq_fail, loss;

    div_count #(.C1(C1)) counter (
        .clk      (ref_clk),
        .rst_n    (rst_core_n),
        .div      (div),
        .pos      (pos),
        .ndiv     (ndiv),
        .running  (rstb),
        .ck_total (ck_total),
        .ck_valid (ck_valid),
        .quiet    (div_quiet)
    );

    seq #(.BIAS_WAIT(BIAS_WAIT)) sequencer (
        .clk           (ref_clk),
        .rst_n         (rst_core_n),
        .level         (level),
        .search_phase  (search_phase),
        .search_done   (search_done),
        .cal_ready     (cal_ready),
        .waiting       (waiting),
        .handover      (handover),
        .acq_fail      (acq_fail),
        .loss          (loss),
        .control_write (control_write),
        .n_value       (n_value),
        .div_quiet     (div_quiet),
        .state_code    (state_code),
        .search_start  (search_start),
        .search_stop   (search_stop),
        .from_release  (from_release),
        .cal_restart   (cal_restart),
        .acquiring     (acquiring),
        .tracking      (tracking),
        .tracking_next (tracking_next),
        .ndiv          (ndiv),
        .en            (en),
        .oscen         (oscen),
        .rstb          (rstb),
        .acq           (acq),
        .pfden         (pfden),
        .preset        (preset),
        .psel          (psel)
    );

    band_search search (
        .clk           (ref_clk),
        .rst_n         (rst_core_n),
        .start         (search_start),
        .stop          (search_stop),
        .from_release  (from_release),
        .preset_settle (preset_settle),
        .ndiv          (ndiv),
        .override_en   (override_en),
        .override_band (override_band),
        .ck_total      (ck_total),
        .ck_valid      (ck_valid),
        .band          (band),
        .level         (level),
        .phase         (search_phase),
        .kappa_ready   (kappa_ready),
        .done          (search_done),
        .kappa         (kappa),
        .reach_fail    (reach_fail),
        .bad_read      (bad_read)
    );

    lock_det lock_detector (
        .clk       (ref_clk),
        .rst_n     (rst_core_n),
        .acquiring (acquiring),
        .tracking  (tracking),
        .ndiv      (ndiv),
        .ck_total  (ck_total),
        .ck_valid  (ck_valid),
        .decision  (decision),
        .waiting   (waiting),
        .handover  (handover),
        .acq_fail  (acq_fail),
        .loss      (loss),
        .lock      (lock)
    );

    gain_cal calibration (
        .clk         (ref_clk),
        .rst_n       (rst_core_n),
        .decision    (decision),
        .tracking    (tracking),
        .restart     (cal_restart || cal_write),
        .kappa_ready (kappa_ready),
        .kappa       (kappa),
        .dt_start    (dt_start),
        .dt_hold     (dt_hold),
        .cal_hold    (cal_hold),
        .ready       (cal_ready),
        .dt          (dt),
        .dsign       (dsign),
        .icp_acq     (icp_acq),
        .icp_track   (icp_track),
        .cal_fail    (cal_fail),
        .cal_done    (cal_done),
        .discard     (discard),
        .sigma       (sigma)
    );

    regs registers (
        .clk             (ref_clk),
        .rst_n           (rst_core_n),
        .addr            (reg_addr),
        .wdata           (reg_wdata),
        .we              (reg_we),
        .rdata           (reg_rdata),
        .n_value         (n_value),
        .override_en     (override_en),
        .override_band   (override_band),
        .dt_start        (dt_start),
        .dt_hold         (dt_hold),
        .cal_hold        (cal_hold),
        .preset_settle   (preset_settle),
        .icp_override    (icp_override),
        .icp_override_en (icp_override_en),
        .control_write   (control_write),
        .cal_write       (cal_write),
        .state           (state_code),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .cal_done        (cal_done),
        .reach_fail      (reach_fail),
        .band            (band),
        .sigma           (sigma),
        .kappa           (kappa),
        .icp             (icp),
        .dt              (dt),
        .bad_read        (bad_read),
        .acq_fail        (acq_fail),
        .discard         (discard)
    );

    // ---- pump code: acquisition code until hand-over, then the calibrated or override code
    always_ff @(posedge ref_clk or negedge rst_core_n) begin
        if (!rst_core_n)
            icp <= 9'(leajit_pkg::ACQ_RESET_CODE);
        else if (tracking_next)
            icp <= icp_override_en ? icp_override : icp_track;
        else
            icp <= icp_acq;
    end

endmodule
