// =============================================================================
// loop_tb.sv            control logic closed around a behavioural loop
// =============================================================================
`timescale 1ns/1fs

module loop_tb;

    // =========================================================================
    // Constants
    // =========================================================================
    // ---- reference, filter and pump
    localparam real T_REF      = 20.0;                  // ns
    localparam real F_REF_MHZ  = 50.0;
    localparam real VMID       = 0.85;
    localparam real HALF_SPAN  = 0.2;
    localparam real R_FILTER   = 20.0e3;
    localparam real C1         = 40.0e-12;
    localparam real C2         = 0.8e-12;
    localparam real R_P        = 10.0e3;
    localparam real TAU_P      = 1.0;                   // ns
    localparam real KP_RATIO   = 0.02;
    localparam real I_RATIO    = 100.0;
    localparam real I_UNIT     = 10.0e-9;
    localparam real U_TABLE    = 1.988;                 // ps
    localparam real TAU_RC     = R_FILTER * C1 * C2 / (C1 + C2) * 1.0e9;   // ns

    // ---- behavioural blocks
    localparam real DTC_DELAY  = 1.0;                   // ns
    localparam real RESOLVE    = 1.0;                   // ns
    localparam real POS_DELAY  = 0.4;                   // ns, the P lines lag CK 0.3 to 0.56 ns
    localparam int  FIRST_DIV  = 7;                     // CK count of the first DIV edge after release
    localparam real REF_JITTER = 0.5;                   // ps

    // ---- limits
    localparam real LOCK_LIMIT = 20000.0;               // ns
    localparam real CAL_LIMIT  = 80000.0;               // ns
    localparam real KAPPA_TOL  = 0.02;
    localparam real ACQ_TOL    = 0.025;
    localparam int  BIAS_CYCLES  = 100;                 // the ring's filtered lines, 2 us
    localparam real ISC_WAIT     = 3000.0;              // ns, ISC settled before the pump runs
    localparam int  START_CYCLES = 8;
    localparam int  QUIET_CYCLES = 4;

    // ---- registers
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] DTCTL   = 4'h1;
    localparam logic [3:0] ICPCTL  = 4'h2;
    localparam logic [3:0] STATUS  = 4'h3;
    localparam logic [3:0] SIGMA   = 4'h4;
    localparam logic [3:0] KAPPA   = 4'h5;
    localparam logic [3:0] CODES   = 4'h6;
    localparam logic [3:0] ERRORS  = 4'h7;
    localparam logic [3:0] PARKED  = CODES;

    // =========================================================================
    // Device under test
    // =========================================================================
    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        div       = 1'b0;
    logic        bup       = 1'b0;
    logic        refd      = 1'b0;
    logic [11:0] pos       = 12'd0;
    logic [3:0]  reg_addr  = PARKED;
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

    // =========================================================================
    // Case settings
    // =========================================================================
    string  case_name;
    real    sigma_ps;          // total timing noise at the detector
    real    u_ps;              // the DTC's step at the corner
    real    pump_factor;       // I_P * R_P at the corner against tt, following the DTC's R*C
    real    kappa;             // the ring's kappa at VMID, 1/V
    real    bend;              // curvature, as a fraction of kappa per volt
    real    ladder;            // frequency ratio of neighbouring bands
    real    f8_mhz;            // band 8 at VMID
    real    offset_ps;         // detector offset, + favours up decisions
    real    walk_ps;           // ring phase random walk per CK cycle
    real    preset_tau;        // ns, the preset switches' settling
    integer modulus;
    integer dt_start;          // -1 leaves DT_START at its reset value
    bit     extra_latency;
    bit     expect_fail;
    bit     expect_retry;
    real    jump_factor;       // frequency jump after lock, 1 for none
    integer new_modulus;       // N written after lock, 0 for none
    bit     bad_writes;
    integer case_index = 0;

    integer seed_ref, seed_det, seed_walk;

    // ---- sequence events, the first after each release
    real t_release, t_en, t_oscen, t_rstb, t_lock, t_unlock, t_acq, t_handover, t_cal_done, t_fail;

    function real ref_noise();
        ref_noise = $dist_normal(seed_ref, 0, 1000000) / 1.0e6;
    endfunction

    function real det_noise();
        det_noise = $dist_normal(seed_det, 0, 1000000) / 1.0e6;
    endfunction

    function real walk_noise();
        walk_noise = $dist_normal(seed_walk, 0, 1000000) / 1.0e6;
    endfunction

    // =========================================================================
    // Ring
    // =========================================================================
    real vctrl, vint, vprop;
    real freq_scale = 1.0;

    function real band_mhz(input integer code);
        band_mhz = f8_mhz * (ladder ** (code - 8));
    endfunction

    function real bowed(input real dv);
        bowed = 1.0 + kappa * dv + kappa * bend * dv * dv;
    endfunction

    // The parabola is carried on straight where its slope would fall below 5% of kappa, so the
    // tuning stays monotonic far from VMID.
    function real tuning(input real dv);
        real bound;
        tuning = bowed(dv);
        if (bend != 0.0) begin
            bound = -0.95 / (2.0 * bend);
            if ((bend > 0.0 && dv < bound) || (bend < 0.0 && dv > bound))
                tuning = bowed(bound) + 0.05 * kappa * (dv - bound);
        end
    endfunction

    function real ring_mhz();
        real f;
        f = band_mhz(band) * tuning(vctrl - VMID) * (1.0 + kappa * KP_RATIO * (vprop - VMID)) * freq_scale;
        ring_mhz = (f < 20.0) ? 20.0 : f;
    endfunction

    // ---- operating point of a band, found by bisection
    function real reach_dv(input integer code, input real target_mhz);
        real low, high, middle;
        low  = -0.85;
        high = 0.95;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (band_mhz(code) * tuning(middle) < target_mhz) low = middle;
            else high = middle;
        end
        reach_dv = (low + high) / 2.0;
    endfunction

    function real true_kappa(input integer code, input real target_mhz);
        real dv;
        dv = reach_dv(code, target_mhz);
        true_kappa = band_mhz(code) * (tuning(dv + 1.0e-5) - tuning(dv - 1.0e-5)) / 2.0e-5 / target_mhz;
    endfunction

    // =========================================================================
    // Pump and filter
    // =========================================================================
    // Inputs as the filter saw them since its last update
    logic       seen_bup, seen_acq, seen_pfden, seen_preset, seen_psel;
    logic [8:0] seen_icp;
    real        t_filter = 0.0;
    bit         pump_up = 1'b0, pump_down = 1'b0;
    real        t_pump;

    function real code_amps(input logic [8:0] code);
        code_amps = I_UNIT * real'(code[5:0]) * real'(1 << code[8:6]) * pump_factor;
    endfunction

    task automatic filter_update(input real now);
        real span, fade, level, sign, amps, total, mean, apart;
        span = now - t_filter;
        if (span <= 0.0) return;
        t_filter = now;

        // preset levels
        if (seen_preset === 1'b1 || seen_psel === 1'b1) begin
            level = (seen_preset === 1'b1 && seen_psel !== 1'b1) ? VMID :
                    (seen_preset === 1'b1) ? VMID + HALF_SPAN : VMID - HALF_SPAN;
            fade  = $exp(-span / preset_tau);
            vctrl = level + (vctrl - level) * fade;
            vint  = level + (vint - level) * fade;
            vprop = VMID + (vprop - VMID) * $exp(-span / TAU_P);
            return;
        end

        // tracking paths idle in acquisition
        if (seen_acq === 1'b1) begin
            vprop = VMID + (vprop - VMID) * $exp(-span / TAU_P);
        end else begin
            sign  = (seen_bup === 1'b1) ? 1.0 : -1.0;
            amps  = code_amps(seen_icp);
            vint  = vint + sign * amps / I_RATIO * span * 1.0e-9 / C1;
            level = VMID + sign * amps * R_P;
            vprop = level + (vprop - level) * $exp(-span / TAU_P);
        end

        // R between VCTRL and VINT
        total = C1 * vint + C2 * vctrl;
        mean  = total / (C1 + C2);
        apart = (vctrl - vint) * $exp(-span / TAU_RC);
        vctrl = mean + apart * C1 / (C1 + C2);
        vint  = mean - apart * C2 / (C1 + C2);
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > 1.8) vctrl = 1.8;
        if (vint < 0.0) vint = 0.0;
        if (vint > 1.8) vint = 1.8;
    endtask

    always @(bup or acq or pfden or preset or psel or icp) begin
        filter_update($realtime);
        seen_bup    = bup;
        seen_acq    = acq;
        seen_pfden  = pfden;
        seen_preset = preset;
        seen_psel   = psel;
        seen_icp    = icp;
        if (!(acq === 1'b1 && pfden === 1'b1)) begin
            pump_up   = 1'b0;
            pump_down = 1'b0;
        end
    end

    // ---- PFD: the acquisition current for the time between the REFD and DIV edges

    task automatic pump_charge(input real span);
        vctrl = vctrl + code_amps(seen_icp) * span * 1.0e-9 / C2;
    endtask

    task automatic pfd_edge(input bit from_refd, input real now);
        filter_update(now);
        if (!(seen_acq === 1'b1 && seen_pfden === 1'b1)) return;
        if (from_refd) begin
            if (pump_down) begin
                pump_charge(-(now - t_pump));
                pump_down = 1'b0;
            end else if (!pump_up) begin
                pump_up = 1'b1;
                t_pump  = now;
            end
        end else begin
            if (pump_up) begin
                pump_charge(now - t_pump);
                pump_up = 1'b0;
            end else if (!pump_down) begin
                pump_down = 1'b1;
                t_pump    = now;
            end
        end
    endtask

    // A pulse that has not ended yet is charged in pieces, so a stopped DIV still pulls VCTRL.
    task automatic pump_flush(input real now);
        filter_update(now);
        if (pump_up) pump_charge(now - t_pump);
        if (pump_down) pump_charge(-(now - t_pump));
        t_pump = now;
    endtask

    // =========================================================================
    // Reference and DTC
    // =========================================================================
    real    t_ref_next = T_REF;
    real    t_refd_last = -1.0e9;
    real    t_refd_pending = -1.0e9;
    logic   sign_pending, sign_last;
    logic [4:0] code_pending, code_last;
    integer ref_count = 0;
    integer ck_history [0:1023];
    integer ck_count = 0;

    function real dither_ns(input logic sign, input logic [4:0] code);
        dither_ns = (sign ? 1.0 : -1.0) * u_ps * (real'(code) + 1.0) * 1.0e-3;
    endfunction

    initial begin
        forever begin
            #(t_ref_next - $realtime);
            ref_clk = 1'b1;

            // DSIGN and DT as set at the last edge move this edge's REFD
            t_refd_pending = $realtime + DTC_DELAY + dither_ns(dsign, dt);
            sign_pending   = dsign;
            code_pending   = dt;
            refd <= #(t_refd_pending - $realtime) 1'b1;
            refd <= #(t_refd_pending - $realtime + T_REF / 2.0) 1'b0;
            pump_flush($realtime);
            ck_history[ref_count % 1024] = ck_count;
            ref_count  = ref_count + 1;
            t_ref_next = T_REF * (ref_count + 1) + REF_JITTER * 1.0e-3 * ref_noise();

            #(T_REF / 2.0);
            ref_clk = 1'b0;
        end
    end

    always @(posedge refd) begin
        t_refd_last = $realtime;
        sign_last   = sign_pending;
        code_last   = code_pending;
        pfd_edge(1'b1, $realtime);
    end

    // =========================================================================
    // Ring edges, divider and position code
    // =========================================================================
    integer div_next, div_fall, div_modulus;
    real    t_div_toggle = -1.0e9;

    function logic [11:0] johnson(input integer state);
        johnson = (state <= 12) ? 12'((1 << state) - 1) : 12'hFFF & ~12'((1 << (state - 12)) - 1);
    endfunction

    initial begin
        real period;
        forever begin
            if (oscen !== 1'b1) @(posedge oscen);
            filter_update($realtime);
            period = 1000.0 / ring_mhz() + walk_ps * 1.0e-3 * walk_noise();
            #(period);
            if (oscen === 1'b1) ck_edge();
        end
    end

    task automatic ck_edge();
        filter_update($realtime);
        if (rstb !== 1'b1) return;
        ck_count = ck_count + 1;
        pos <= #(POS_DELAY) johnson(ck_count % 24);
        if (ck_count == div_next) begin
            div          = 1'b1;
            t_div_toggle = $realtime;
            div_modulus  = ndiv;
            div_fall     = ck_count + div_modulus / 2;
            div_next     = ck_count + div_modulus;
        end else if (ck_count == div_fall) begin
            div          = 1'b0;
            t_div_toggle = $realtime;
        end
    endtask

    // The divider's cells and the position code clear while RSTB is low.
    always @(rstb) begin
        if (rstb !== 1'b1) begin
            if (div) t_div_toggle = $realtime;
            ck_count = 0;
            div      = 1'b0;
            pos      = 12'd0;
            #(2.0 * POS_DELAY) pos = 12'd0;
        end else begin
            div_modulus = ndiv;
            div_next    = FIRST_DIV;
            div_fall    = -1;
        end
    end

    // =========================================================================
    // Detector
    // =========================================================================
    real    det_sigma;
    bit     trace_decisions = 1'b0;
    real    err_sum, err_square;
    integer err_count;

    integer agree_sum [0:31];
    integer agree_count [0:31];

    task automatic decide(input real t_div);
        real t_next, t_pick, error, t_out;
        logic verdict, picked_last, pair_sign;
        logic [4:0] pair_code;

        // REFD edge nearest the DIV edge, the coming one predicted from DSIGN and DT now
        t_next = (t_refd_pending >= t_div) ? t_refd_pending : t_ref_next + DTC_DELAY + dither_ns(dsign, dt);
        picked_last = (t_div - t_refd_last <= t_next - t_div);
        t_pick = picked_last ? t_refd_last : t_next;
        error  = t_div - t_pick;
        if (acq === 1'b0 && lock === 1'b1) begin
            err_sum    = err_sum + error;
            err_square = err_square + error * error;
            err_count  = err_count + 1;
        end

        verdict = (error + offset_ps * 1.0e-3 + det_sigma * 1.0e-3 * det_noise()) > 0.0;

        // the dither's correlation as an ideal pairing sees it, for each DT
        if (acq === 1'b0 && t_handover > 0.0) begin
            pair_sign = picked_last ? sign_last : (t_refd_pending >= t_div) ? sign_pending : dsign;
            pair_code = picked_last ? code_last : (t_refd_pending >= t_div) ? code_pending : dt;
            agree_sum[pair_code]   = agree_sum[pair_code] + ((pair_sign == verdict) ? -1 : 1);
            agree_count[pair_code] = agree_count[pair_code] + 1;
        end
        if (trace_decisions) $display("decision %0.3f us error %+0.2f ps up %b ACQ %b VCTRL %0.4f VINT %0.4f",
                                      t_div / 1000.0, error * 1000.0, verdict, acq, vctrl, vint);
        t_out   = ((t_div > t_pick) ? t_div : t_pick) + RESOLVE + (extra_latency ? T_REF : 0.0);
        bup <= #(t_out - $realtime) verdict;
    endtask

    always @(posedge div) begin
        decide($realtime);
        pfd_edge(1'b0, $realtime);
    end

    // ---- normal distribution, erf after Abramowitz and Stegun 7.1.26
    function real phi(input real x);
        real z, t, e;
        z = (x < 0.0 ? -x : x) / $sqrt(2.0);
        t = 1.0 / (1.0 + 0.3275911 * z);
        e = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
        phi = 0.5 * (1.0 + (x < 0.0 ? -e : e));
    endfunction

    function real phi_inverse(input real p);
        real low, high, middle;
        low  = -8.0;
        high = 8.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (phi(middle) < p) low = middle;
            else high = middle;
        end
        phi_inverse = (low + high) / 2.0;
    endfunction

    // sigma that an ideal correlator reads at a DT from the bench's own pairing, in ps at the corner
    function real ideal_sigma(input integer code);
        real m;
        ideal_sigma = 0.0;
        if (agree_count[code] > 0) begin
            m = real'(agree_sum[code]) / agree_count[code];
            if (m > 0.0 && m < 1.0) ideal_sigma = u_ps * (code + 1) / phi_inverse((1.0 + m) / 2.0);
        end
    endfunction

    // ---- trace of the loop every microsecond with +trace
    initial begin
        if ($test$plusargs("trace")) begin
            forever begin
                #1000.0;
                $display("trace %0.1f us VCTRL %0.4f VINT %0.4f VPROP %0.4f f %0.3f MHz band %0d ACQ %b LOCK %b ICP %0d.%0d DT %0d",
                         $realtime / 1000.0, vctrl, vint, vprop, ring_mhz(), band, acq, lock, icp[8:6], icp[5:0], dt);
            end
        end
    end

    // ---- calibration moves with +calibration
    logic [15:0] trace_sigma;
    initial begin
        if ($test$plusargs("calibration")) begin
            forever begin
                @(dt or icp or cal_fail or acq or lock);
                #2;
                reg_read(SIGMA, trace_sigma);
                $display("calibration %0.3f us DT %0d ICP %0d.%0d ACQ %b LOCK %b CAL_FAIL %b SIGMA %0.2f ps",
                         $realtime / 1000.0, dt, icp[8:6], icp[5:0], acq, lock, cal_fail, trace_sigma / 100.0);
            end
        end
    end

    // =========================================================================
    // Checks and their count
    // =========================================================================
    integer checks = 0, failures = 0;

    task automatic judge(input string name, input bit passed, input string detail);
        checks = checks + 1;
        if (!passed) failures = failures + 1;
        $display("check %s %s %s %s", case_name, name, passed ? "pass" : "fail", detail);
    endtask

    // An x or z anywhere makes the reduction x.
    function bit unknown(input logic [63:0] value);
        unknown = ((^value) === 1'bx);
    endfunction

    // ---- continuous watches, judged once a case
    bit watching = 1'b0;
    bit seen_unknown, seen_early_release, seen_n_moved, seen_bad_code;
    string unknown_note, release_note, n_note, code_note;

    always @(negedge ref_clk) begin
        if (watching) begin
            if (unknown(outputs) && !seen_unknown) begin
                seen_unknown = 1'b1;
                $sformat(unknown_note, "outputs %b at %0.1f ns", outputs, $realtime);
            end
            if ((icp[5:0] < 6'd32 || unknown({icp, dt})) && !seen_bad_code) begin
                seen_bad_code = 1'b1;
                $sformat(code_note, "icp %b dt %b at %0.1f ns", icp, dt, $realtime);
            end
        end
    end

    always @(posedge rstb) begin
        if (watching && $realtime - t_div_toggle < QUIET_CYCLES * T_REF && !seen_early_release) begin
            seen_early_release = 1'b1;
            $sformat(release_note, "RSTB rose %0.1f ns after a DIV edge at %0.1f ns",
                     $realtime - t_div_toggle, $realtime);
        end
    end

    always @(ndiv) begin
        if (watching && rstb !== 1'b0 && !seen_n_moved) begin
            seen_n_moved = 1'b1;
            $sformat(n_note, "N moved to %0d with RSTB %b at %0.1f ns", ndiv, rstb, $realtime);
        end
    end

    // ---- sequence events, the first after each release
    real t_relock, t_rearm;
    integer lock_drops, level_entries, retries, handovers;
    logic [3:0] last_band;
    bit dither_early, dither_stuck;
    logic [8:0] handover_icp, acq_icp, fail_icp;
    logic [4:0] handover_dt, fail_dt, unlock_dt, second_dt;
    bit         second_seen;
    bit codes_moved_after_fail;

    always @(posedge en)     if (watching && t_en < 0.0) t_en = $realtime;
    always @(posedge oscen)  if (watching && t_oscen < 0.0) t_oscen = $realtime;
    always @(posedge rstb)   if (watching && t_rstb < 0.0) t_rstb = $realtime;
    always @(posedge lock)   if (watching) begin
        if (t_lock < 0.0) t_lock = $realtime;
        else if (t_rearm > 0.0 && t_unlock > t_rearm && t_relock < t_unlock) t_relock = $realtime;
    end
    always @(negedge lock)   if (watching) begin
        lock_drops = lock_drops + 1;
        if (t_unlock < 0.0 || t_unlock < t_rearm) begin
            t_unlock  = $realtime;
            unlock_dt = dt;
        end
    end
    always @(posedge cal_fail) if (watching && t_fail < 0.0) begin
        #1;
        fail_icp = icp;
        fail_dt  = dt;
        t_fail   = $realtime - 1.0;
    end

    // ---- kappa windows: entries into VLO or VHI, and band changes made there (a retry)
    bit at_end = 1'b0;
    logic [1:0] level = 2'b00;
    always @(preset or psel or band) begin
        if (watching && at_end && {preset, psel} === level && band !== last_band) retries = retries + 1;
        if (watching && psel === 1'b1 && {preset, psel} !== level) level_entries = level_entries + 1;
        at_end    = (psel === 1'b1);
        level     = {preset, psel};
        last_band = band;
    end

    // ---- DSIGN held at 0 before the first hand-over and toggling on every REF edge after it
    // The edge of each hand-over itself is not judged.
    logic   last_dsign;
    bit     tracking, last_tracking;
    integer dither_cycles;
    always @(posedge ref_clk) begin
        #1;
        if (watching) begin
            if (t_handover < 0.0 && dsign !== 1'b0) dither_early = 1'b1;
            tracking = (acq === 1'b0 && preset === 1'b0 && psel === 1'b0 && rstb === 1'b1);
            if (t_handover > 0.0 && cal_fail !== 1'b1 && dither_cycles < 1000 && tracking && last_tracking) begin
                if (dsign === last_dsign) dither_stuck = 1'b1;
                dither_cycles = dither_cycles + 1;
            end
            last_tracking = tracking;
            if (t_fail > 0.0 && (icp !== fail_icp || dt !== fail_dt)) codes_moved_after_fail = 1'b1;
            last_dsign = dsign;
        end
    end

    // =========================================================================
    // Register access between REF edges
    // =========================================================================
    task automatic reg_read(input logic [3:0] address, output logic [15:0] value);
        reg_addr = address;
        #1;
        value    = reg_rdata;
        reg_addr = PARKED;
    endtask

    task automatic reg_write(input logic [3:0] address, input logic [15:0] value);
        @(negedge ref_clk);
        #5;
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(posedge ref_clk);
        #1;
        reg_we    = 1'b0;
        reg_addr  = PARKED;
    endtask

    // A read that a REF edge sees, for the registers that a read clears
    task automatic reg_read_edge(input logic [3:0] address, output logic [15:0] value);
        @(negedge ref_clk);
        #5;
        reg_addr = address;
        #1;
        value    = reg_rdata;
        @(posedge ref_clk);
        #1;
        reg_addr = PARKED;
    endtask

    // =========================================================================
    // One case
    // =========================================================================
    logic [15:0] status_word, kappa_word, sigma_word, errors_word, acq_kappa;
    bit          cal_done;

    function string fmt_time(input real time_ns);
        string text;
        if (time_ns < 0.0) text = "never";
        else $sformat(text, "%0.2f us", time_ns / 1000.0);
        fmt_time = text;
    endfunction

    task automatic defaults();
        sigma_ps      = 10.0;
        u_ps          = 2.0;
        kappa         = 0.45;
        bend          = -0.3;
        ladder        = 1.065;
        f8_mhz        = 600.0;
        offset_ps     = 0.0;
        walk_ps       = 0.2;
        preset_tau    = 200.0;
        modulus       = 16;
        dt_start      = -1;
        extra_latency = 1'b0;
        expect_fail   = 1'b0;
        expect_retry  = 1'b0;
        jump_factor   = 1.0;
        new_modulus   = 0;
        bad_writes    = 1'b0;
    endtask

    task automatic settle_model();
        vctrl        = VMID;
        vint         = VMID;
        vprop        = VMID;
        freq_scale   = 1.0;
        t_filter     = $realtime;
        pump_up      = 1'b0;
        pump_down    = 1'b0;
        pump_factor  = u_ps / U_TABLE;
        det_sigma    = $sqrt(sigma_ps * sigma_ps - REF_JITTER * REF_JITTER);
        seed_ref     = 101 + 7 * case_index;
        seed_det     = 211 + 13 * case_index;
        seed_walk    = 307 + 19 * case_index;
        err_sum      = 0.0;
        err_square   = 0.0;
        err_count    = 0;
        for (int code = 0; code < 32; code++) begin
            agree_sum[code]   = 0;
            agree_count[code] = 0;
        end
    endtask

    task automatic clear_watches();
        seen_unknown       = 1'b0;
        seen_early_release = 1'b0;
        seen_n_moved       = 1'b0;
        seen_bad_code      = 1'b0;
        t_en        = -1.0;
        t_oscen     = -1.0;
        t_rstb      = -1.0;
        t_lock      = -1.0;
        t_unlock    = -1.0;
        t_acq       = -1.0;
        t_handover  = -1.0;
        t_cal_done  = -1.0;
        t_fail      = -1.0;
        t_relock    = -1.0;
        t_rearm     = -1.0;
        lock_drops  = 0;
        level_entries = 0;
        retries     = 0;
        handovers   = 0;
        dither_early  = 1'b0;
        dither_stuck  = 1'b0;
        dither_cycles = 0;
        codes_moved_after_fail = 1'b0;
        second_seen = 1'b0;
        second_dt   = 5'bx;
        cal_done    = 1'b0;
    endtask

    // ---- status poll on every falling REF edge
    task automatic poll();
        @(negedge ref_clk);
        #2;
        reg_read(STATUS, status_word);
        if (status_word[6] === 1'b1 && !cal_done && (t_cal_done < 0.0 || t_cal_done < t_rearm)) t_cal_done = $realtime;
        cal_done = (status_word[6] === 1'b1);
        if (acq === 1'b1 && t_acq < 0.0) begin
            t_acq   = $realtime;
            acq_icp = icp;
            reg_read(KAPPA, acq_kappa);
        end
    endtask

    // ---- hand-over watch
    always @(negedge acq) begin
        if (watching) begin
            handovers = handovers + 1;
            if (t_handover < 0.0) begin
                t_handover = $realtime;
                #(T_REF + 1.0);
                handover_icp = icp;
                handover_dt  = dt;
            end else if (t_rearm > 0.0 && t_unlock > t_rearm && !second_seen) begin
                second_seen = 1'b1;
                #(T_REF + 1.0);
                second_dt = dt;
            end
        end
    end

    task automatic run_case();
        real target, t_end, t_action, kappa_model, kappa_read, dv, f_low, f_high, rms;
        integer ck_span, final_band;
        logic [15:0] word;
        bit          acted;
        string       note, what;

        case_index = case_index + 1;
        if (new_modulus != 0) what = "new N";
        else what = "jump";
        settle_model();
        clear_watches();
        target = modulus * F_REF_MHZ;

        // reset and release between REF edges
        rst_n = 1'b0;
        repeat (10) @(posedge ref_clk);
        watching = 1'b1;
        #7;
        rst_n     = 1'b1;
        t_release = $realtime;

        // the register writes wait out the two-flop release of reset
        repeat (4) @(posedge ref_clk);
        if (modulus != 16 || dt_start >= 0) begin
            logic [15:0] control, dtctl;
            @(negedge ref_clk);
            #2;
            reg_read(CONTROL, control);
            reg_read(DTCTL, dtctl);
            if (modulus != 16) reg_write(CONTROL, {control[15:5], 5'(modulus)});
            if (dt_start >= 0) reg_write(DTCTL, {dtctl[15:5], 5'(dt_start)});
            @(negedge ref_clk);
            #2;
            reg_read(CONTROL, control);
            reg_read(DTCTL, dtctl);
            $sformat(note, "CONTROL %h DTCTL %h after writing N %0d and DT_START %0d", control, dtctl, modulus, dt_start);
            judge("setup_writes", control[4:0] === 5'(modulus) && (dt_start < 0 || dtctl[4:0] === 5'(dt_start)), note);
        end

        // run until calibration has settled or failed, or the time is up
        acted = 1'b0;
        t_end = t_release + 110000.0;
        while ($realtime < t_end) begin
            poll();
            if (!acted && t_lock > 0.0 && $realtime > t_lock + 5000.0 &&
                (jump_factor != 1.0 || new_modulus != 0 || bad_writes)) begin
                acted = 1'b1;
                t_action = $realtime;
                if (jump_factor != 1.0 || new_modulus != 0) t_end = t_action + 110000.0;
                if (jump_factor != 1.0) begin
                    filter_update($realtime);
                    freq_scale = jump_factor;
                    t_rearm = $realtime;
                end
                if (new_modulus != 0) begin
                    reg_read(CONTROL, word);
                    reg_write(CONTROL, {word[15:5], 5'(new_modulus)});
                    modulus = new_modulus;
                    target  = modulus * F_REF_MHZ;
                    t_rearm = t_action;
                end
                if (bad_writes) write_cases();
            end
            if (expect_fail && t_fail > 0.0 && $realtime > t_fail + 10000.0) break;
            if (!expect_fail && t_cal_done > 0.0 && $realtime > t_cal_done + 10000.0 &&
                (t_rearm < 0.0 || (t_relock > 0.0 && $realtime > t_relock + 10000.0))) break;
        end
        t_end = $realtime;

        reg_read(KAPPA, kappa_word);
        reg_read(SIGMA, sigma_word);
        reg_read(ERRORS, errors_word);
        reg_read(STATUS, status_word);
        final_band  = band;
        kappa_read  = kappa_word / 4096.0;
        kappa_model = true_kappa(final_band, target);
        dv          = reach_dv(final_band, target);
        f_low       = band_mhz(final_band) * tuning(-HALF_SPAN);
        f_high      = band_mhz(final_band) * tuning(HALF_SPAN);
        ck_span     = ck_history[(ref_count - 1) % 1024] - ck_history[(ref_count - 501) % 1024];
        rms         = (err_count > 0) ? $sqrt(err_square / err_count - (err_sum / err_count) ** 2) * 1000.0 : 0.0;
        watching    = 1'b0;

        $display("note %s band %0d VCTRL %0.3f V (model %+0.3f V from VMID) ICP %0d.%0d DT %0d sigma %0.2f ps kappa %0.4f (model %0.4f) phase error %0.2f ps mean %0.2f ps rms, lock %s cal %s fail %s",
                 case_name, final_band, vctrl, dv, icp[8:6], icp[5:0], dt, sigma_word / 100.0, kappa_read,
                 kappa_model, (err_count > 0) ? err_sum / err_count * 1000.0 : 0.0, rms,
                 fmt_time(t_lock - t_release), fmt_time(t_cal_done - t_release), fmt_time(t_fail - t_release));

        // ---- start-up sequence
        $sformat(note, "EN %s, OSCEN %0.0f cycles later, RSTB %0.0f cycles after OSCEN, ACQ %s after EN", fmt_time(t_en - t_release),
                 (t_oscen - t_en) / T_REF, (t_rstb - t_oscen) / T_REF, fmt_time(t_acq - t_en));
        judge("start_sequence", t_en > 0.0 && t_oscen - t_en >= BIAS_CYCLES * T_REF - 1.0 &&
              t_rstb - t_oscen >= START_CYCLES * T_REF - 1.0 && t_acq - t_en >= ISC_WAIT, note);

        // ---- band and kappa
        $sformat(note, "band %0d spans %0.2f to %0.2f MHz, target %0.2f MHz", final_band, f_low, f_high, target);
        judge("band_reach", f_low <= target && target <= f_high, note);
        $sformat(note, "KAPPA %0.5f /V against %0.5f /V at %+0.3f V (%+0.2f%%)", kappa_read, kappa_model, dv,
                 100.0 * (kappa_read / kappa_model - 1.0));
        judge("kappa", kappa_read >= kappa_model * (1.0 - KAPPA_TOL) && kappa_read <= kappa_model * (1.0 + KAPPA_TOL), note);
        if (expect_retry) begin
            $sformat(note, "%0d band changes at VLO or VHI", retries);
            judge("band_retry", retries >= 1, note);
        end
        $sformat(note, "REACH_FAIL %b", status_word[7]);
        judge("no_reach_fail", status_word[7] === 1'b0, note);

        // ---- lock
        $sformat(note, "LOCK %s after release", fmt_time(t_lock - t_release));
        judge("lock_time", t_lock > 0.0 && t_lock - t_release <= LOCK_LIMIT, note);
        if (t_rearm < 0.0) begin
            $sformat(note, "%0d losses of lock after %s", lock_drops, fmt_time(t_lock - t_release));
            judge("lock_held", lock_drops == 0 && lock === 1'b1, note);
        end
        $sformat(note, "%0d CK edges in the last 500 REF cycles, %0d expected", ck_span, 500 * modulus);
        judge("frequency", ck_span >= 500 * modulus - 2 && ck_span <= 500 * modulus + 2, note);

        // ---- calibration
        if (expect_fail) begin
            $sformat(note, "CAL_FAIL %s after release", fmt_time(t_fail - t_release));
            judge("cal_fail_set", t_fail > 0.0, note);
            $sformat(note, "ICP %0d.%0d DT %0d after CAL_FAIL", icp[8:6], icp[5:0], dt);
            judge("codes_held", t_fail > 0.0 && !codes_moved_after_fail, note);
        end else begin
            $sformat(note, "CAL_FAIL %b at %s", cal_fail, fmt_time(t_fail - t_release));
            judge("no_cal_fail", cal_fail === 1'b0 && t_fail < 0.0, note);
            if (t_rearm > 0.0) begin
                $sformat(note, "CAL_DONE %s after the %s", fmt_time(t_cal_done - t_rearm), what);
                judge("cal_time", t_cal_done > t_rearm && t_cal_done - t_rearm <= CAL_LIMIT, note);
            end else begin
                $sformat(note, "CAL_DONE %s after release", fmt_time(t_cal_done - t_release));
                judge("cal_time", t_cal_done > 0.0 && t_cal_done - t_release <= CAL_LIMIT, note);
            end
            if (unknown({icp, sigma_word, dt})) begin
                judge("icp_settled", 1'b0, "ICP, SIGMA or DT unknown");
                judge("sigma_estimate", 1'b0, "ICP, SIGMA or DT unknown");
            end else
                $display("judge %s settled sigma_ps=%0.4f u_ps=%0.4f kappa=%0.6f icp=%0d sigma_reg=%0d dt=%0d",
                         case_name, sigma_ps, u_ps, kappa_model, icp, sigma_word, dt);
        end

        // codes judged by run.py against gain.py
        // both at the first acquisition's KAPPA
        if (t_acq < 0.0 || unknown({acq_icp, acq_kappa}))
            judge("icp_acquisition", 1'b0, "no acquisition code read");
        else
            $display("judge %s acquisition icp=%0d kappa_reg=%0d", case_name, acq_icp, acq_kappa);
        if (t_handover < 0.0 || unknown({handover_icp, acq_kappa}))
            judge("icp_handover", 1'b0, "no hand-over");
        else
            $display("judge %s handover icp=%0d kappa_reg=%0d", case_name, handover_icp, acq_kappa);
        judge("dither_sign", !dither_early && !dither_stuck && dither_cycles > 0,
              dither_early ? "DSIGN moved before hand-over" : dither_stuck ? "DSIGN missed a toggle in tracking" :
              (dither_cycles > 0) ? "held at 0, then toggling" : "never toggled");
        if (dt_start >= 0) begin
            $sformat(note, "DT %0d at hand-over, DT_START %0d", handover_dt, dt_start);
            judge("dt_start", handover_dt === 5'(dt_start), note);
        end

        // ---- continuous watches
        if (!seen_unknown) unknown_note = "none";
        if (!seen_early_release) release_note = "DIV quiet at every release";
        if (!seen_n_moved) n_note = "N moved only with RSTB low";
        if (!seen_bad_code) code_note = "mantissa 32 to 63";
        judge("no_unknowns", !seen_unknown, unknown_note);
        judge("rstb_release", !seen_early_release, release_note);
        judge("n_under_rstb", !seen_n_moved, n_note);
        judge("code_ranges", !seen_bad_code, code_note);
        $sformat(note, "%0d invalid position reads", errors_word[7:0]);
        judge("position_reads", errors_word[7:0] === 8'd0, note);

        // ---- a new N or a jump in the ring
        if (t_rearm > 0.0) begin
            $sformat(note, "LOCK cleared %s after the %s, %0d losses", fmt_time(t_unlock - t_rearm),
                     what, lock_drops);
            judge("lock_lost", t_unlock > t_rearm && t_unlock - t_rearm <= 5000.0, note);
            $sformat(note, "LOCK again %s after the %s", fmt_time(t_relock - t_rearm), what);
            judge("relock_time", t_relock > t_unlock && t_unlock > t_rearm && t_relock - t_rearm <= LOCK_LIMIT, note);
            if (new_modulus != 0) begin
                $sformat(note, "%0d entries into VLO or VHI, N %0d", level_entries, ndiv);
                judge("band_search_again", level_entries >= 4 && ndiv === 5'(new_modulus), note);
            end else begin
                $sformat(note, "%0d hand-overs, %0d entries into VLO or VHI, DT %0d at the loss of lock and %0d at the next hand-over",
                         handovers, level_entries, unlock_dt, second_dt);
                judge("reacquired", handovers >= 2 && level_entries == 2 && second_dt === unlock_dt, note);
            end
        end
        $display("note %s ideal correlator at DT %0d: %0d pairs, sigma %0.2f ps at the corner, %0.2f ps in table units (detector's own %0.2f ps)",
                 case_name, dt, agree_count[dt], ideal_sigma(dt), ideal_sigma(dt) * U_TABLE / u_ps, sigma_ps);
        $display("note %s done at %s", case_name, fmt_time(t_end - t_release));
    endtask

    // =========================================================================
    // Refused register writes
    // =========================================================================
    task automatic write_cases();
        logic [15:0] control, dtctl, icpctl, kappa_now, status_now, word;
        logic [4:0]  n_now;
        logic [8:0]  icp_now;
        string       note;

        reg_read_edge(STATUS, word);
        reg_read(CONTROL, control);
        reg_read(DTCTL, dtctl);
        reg_read(ICPCTL, icpctl);
        reg_read(KAPPA, kappa_now);
        n_now = ndiv;

        // N = 20
        reg_write(CONTROL, {control[15:5], 5'd20});
        @(negedge ref_clk);
        #2;
        reg_read(CONTROL, word);
        reg_read(STATUS, status_now);
        $sformat(note, "CONTROL %h (was %h), N %0d, BAD_WRITE %b", word, control, ndiv, status_now[8]);
        judge("refuse_n20", word === control && ndiv === n_now && status_now[8] === 1'b1, note);

        reg_read_edge(STATUS, word);
        @(negedge ref_clk);
        #2;
        reg_read(STATUS, status_now);
        $sformat(note, "BAD_WRITE %b after a read of STATUS", status_now[8]);
        judge("bad_write_cleared", status_now[8] === 1'b0, note);

        // an override code with a mantissa of 20
        icp_now = icp;
        reg_write(ICPCTL, 16'h0200 | {7'd0, 3'd2, 6'd20});
        @(negedge ref_clk);
        #2;
        reg_read(ICPCTL, word);
        reg_read(STATUS, status_now);
        $sformat(note, "ICPCTL %h (was %h), ICP %0d.%0d, BAD_WRITE %b", word, icpctl, icp[8:6], icp[5:0], status_now[8]);
        judge("refuse_mantissa", word === icpctl && icp[5:0] >= 6'd32 && status_now[8] === 1'b1, note);
        reg_read_edge(STATUS, word);

        // read-only addresses
        reg_write(KAPPA, 16'h1234);
        @(negedge ref_clk);
        #2;
        reg_read(KAPPA, word);
        reg_read(STATUS, status_now);
        $sformat(note, "KAPPA %h (was %h), BAD_WRITE %b", word, kappa_now, status_now[8]);
        judge("refuse_read_only", word === kappa_now && status_now[8] === 1'b1, note);
        reg_read_edge(STATUS, word);

        reg_write(STATUS, 16'h0000);
        @(negedge ref_clk);
        #2;
        reg_read(STATUS, status_now);
        $sformat(note, "STATUS %h after a write, LOCK %b", status_now, lock);
        judge("refuse_status", status_now[8] === 1'b1 && status_now[4] === lock, note);
        reg_read_edge(STATUS, word);

        // nothing moved, and a good write is taken without BAD_WRITE
        reg_read(CONTROL, word);
        $sformat(note, "CONTROL %h DTCTL %h ICPCTL %h", word, dtctl, icpctl);
        begin
            logic [15:0] dt_word, icp_word;
            reg_read(DTCTL, dt_word);
            reg_read(ICPCTL, icp_word);
            judge("registers_unchanged", word === control && dt_word === dtctl && icp_word === icpctl && ndiv === n_now, note);
        end
        // CONTROL rewritten unchanged, which restarts nothing
        reg_write(CONTROL, control);
        @(negedge ref_clk);
        #2;
        reg_read(STATUS, status_now);
        $sformat(note, "BAD_WRITE %b after a valid write of CONTROL", status_now[8]);
        judge("accept_valid", status_now[8] === 1'b0, note);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    string only;
    bit    run_all;

    function bit chosen(input string name);
        chosen = run_all || name == only;
    endfunction

    task automatic sweep(input string name, input real sigma, input real step);
        defaults();
        case_name = name;
        sigma_ps  = sigma;
        u_ps      = step;
        if (step < 1.5) preset_tau = 330.0;
        if (chosen(name)) run_case();
        else case_index = case_index + 1;
    endtask

    task automatic start(input string name);
        defaults();
        case_name = name;
    endtask

    task automatic finish_case();
        if (chosen(case_name)) run_case();
        else case_index = case_index + 1;
    endtask

    initial begin
        run_all = !$value$plusargs("case=%s", only);
        trace_decisions = $test$plusargs("decisions");
        settle_model();
        #1;

        // ---- sigma over 3 to 30 ps at each corner's DTC step
        sweep("tt_sigma3",    3.0, 2.0);
        sweep("tt_sigma3p5",  3.5, 2.0);
        sweep("tt_sigma7",    7.0, 2.0);
        sweep("tt_sigma15",  15.0, 2.0);
        sweep("tt_sigma30",  30.0, 2.0);
        sweep("ss_sigma3",    3.0, 1.28);
        sweep("ss_sigma7",    7.0, 1.28);
        sweep("ss_sigma15",  15.0, 1.28);
        sweep("ss_sigma30",  30.0, 1.28);
        sweep("ff_sigma3",    3.0, 3.26);
        sweep("ff_sigma7",    7.0, 3.26);
        sweep("ff_sigma15",  15.0, 3.26);
        sweep("ff_sigma25",  25.0, 3.26);
        sweep("ff_sigma30",  30.0, 3.26);

        // ---- out of the codes' reach, and a detector paired one cycle late
        // The ring at 1 ps is quieter, so its wander does not lift the total above the sigma set.
        start("ff_sigma1_fail");
        sigma_ps = 1.0; u_ps = 3.26; walk_ps = 0.02; expect_fail = 1'b1;
        finish_case();
        start("ss_sigma80_fail");
        sigma_ps = 80.0; u_ps = 1.28; preset_tau = 330.0; expect_fail = 1'b1;
        finish_case();
        start("latency_fail");
        extra_latency = 1'b1; expect_fail = 1'b1;
        finish_case();

        // ---- each end of DT
        start("dt_start0");
        dt_start = 0;
        finish_case();
        start("dt_start31");
        dt_start = 31;
        finish_case();

        // ---- kappa with curved tuning
        start("kappa0p30");
        kappa = 0.30; bend = -0.8; f8_mhz = 612.0; modulus = 12;
        finish_case();
        start("kappa0p62");
        kappa = 0.62; bend = -0.8; f8_mhz = 585.0; modulus = 12;
        finish_case();

        // ---- band choice: one step below f(VMID), and the neighbouring band measured again with
        // N*f_ref near VHI of the band that is kept
        start("band_below");
        kappa = 0.30; bend = 1.5; f8_mhz = 600.0 * 1.065 / 0.99; modulus = 12;
        finish_case();
        start("band_retry_vhi");
        kappa = 0.30; bend = 2.4; ladder = 1.13; f8_mhz = 600.0 / 0.960; modulus = 12; expect_retry = 1'b1;
        finish_case();

        // ---- accumulated ring jitter with a detector offset through the hand-over
        start("walk_offset_plus15");
        walk_ps = 1.0; offset_ps = 15.0;
        finish_case();
        start("walk_offset_minus15");
        walk_ps = 1.0; offset_ps = -15.0;
        finish_case();

        // ---- a new N while locked, and a loss of lock
        start("new_n");
        new_modulus = 10;
        finish_case();
        start("lock_loss");
        jump_factor = 1.02;
        finish_case();

        // ---- refused writes
        start("bad_writes");
        bad_writes = 1'b1;
        finish_case();

        $display("tb_checks = %0d", checks);
        $display("tb_failures = %0d", failures);
        $finish;
    end

endmodule
