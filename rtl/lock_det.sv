// =============================================================================
// lock_det.sv           slip detection, hand-over and the lock flag
// =============================================================================
module lock_det (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        acquiring,
    input  logic        tracking,
    input  logic [4:0]  ndiv,
    input  logic [15:0] ck_total,
    input  logic        ck_valid,
    input  logic        decision,
    output logic        waiting,
    output logic        handover,
    output logic        acq_fail,
    output logic        loss,
    output logic        lock
);

    // ---- phase error against the start of the window being judged
    logic        armed;
    logic [15:0] ck_ref;
    logic [15:0] nk;
    logic [15:0] error_raw;
    logic signed [15:0] error;
    logic        slip;
    logic        rearm;

    assign error_raw = ck_total - ck_ref - nk;
    assign error     = signed'(error_raw);
    assign slip      = armed && ck_valid && (error >= signed'(16'(ndiv)) || -error >= signed'(16'(ndiv)));

    // ---- acquisition and tracking counters
    logic [8:0] timer;
    logic [5:0] clean;
    logic [6:0] wait_count;
    logic [7:0] window;
    logic [6:0] run;
    logic [6:0] lock_count;
    logic       changed;
    logic       previous;
    logic       active, active_d;
    logic signed [15:0] settle_start;
    logic signed [15:0] settle_move;
    logic       settle_ok;

    assign settle_move = error - settle_start;

    assign active = acquiring || tracking;
    assign rearm  = !active_d || slip || (tracking && window == 8'd255);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed      <= 1'b0;
            ck_ref     <= '0;
            nk         <= '0;
            active_d   <= 1'b0;
            timer      <= '0;
            clean      <= '0;
            wait_count <= '0;
            waiting    <= 1'b0;
            settle_start <= '0;
            settle_ok    <= 1'b0;
            window     <= '0;
            run        <= '0;
            lock_count <= '0;
            changed    <= 1'b0;
            previous   <= 1'b0;
            handover   <= 1'b0;
            acq_fail   <= 1'b0;
            loss       <= 1'b0;
            lock       <= 1'b0;
        end else begin
            handover <= 1'b0;
            acq_fail <= 1'b0;
            loss     <= 1'b0;
            active_d <= active && !handover && !acq_fail && !loss;

            // window reference, taken from the first valid read
            if (!active || rearm || !armed) begin
                armed  <= active && ck_valid;
                ck_ref <= ck_total;
                nk     <= 16'(ndiv);
            end else begin
                nk <= nk + 16'(ndiv);
            end

            if (!active || !active_d) begin
                timer      <= '0;
                clean      <= '0;
                wait_count <= '0;
                waiting    <= 1'b0;
                window     <= '0;
                run        <= '0;
                lock_count <= '0;
                changed    <= 1'b0;
                previous   <= decision;
                lock       <= 1'b0;
            end else if (acquiring) begin
                // 32 slip-free cycles, then 64-cycle windows until one in which the phase error
                // moved by one CK cycle at most without a slip
                timer <= timer + 1'b1;
                if (timer == 9'd511) begin
                    acq_fail <= 1'b1;
                end else if (!waiting) begin
                    if (slip) begin
                        clean <= '0;
                    end else if (armed) begin
                        clean <= clean + 1'b1;
                        if (clean == 6'd31) begin
                            waiting      <= 1'b1;
                            wait_count   <= '0;
                            settle_start <= error;
                            settle_ok    <= ck_valid;
                        end
                    end
                end else begin
                    wait_count <= wait_count + 1'b1;
                    if (slip || !ck_valid)
                        settle_ok <= 1'b0;
                    if (wait_count == 7'd63) begin
                        if (settle_ok && !slip && ck_valid && settle_move <= 16'sd1 && settle_move >= -16'sd1) begin
                            handover <= 1'b1;
                        end else begin
                            // the next window starts at once, from the reference a slip re-arms
                            wait_count   <= '0;
                            settle_start <= slip ? 16'sd0 : error;
                            settle_ok    <= ck_valid;
                        end
                    end
                end
            end else begin
                // lock flag; before the first LOCK a slip or 512 cycles fail the hand-over
                window   <= window + 1'b1;
                previous <= decision;
                if (!lock && timer != 9'd511)
                    timer <= timer + 1'b1;
                if (decision == previous) begin
                    if (run != 7'd127)
                        run <= run + 1'b1;
                end else begin
                    run <= 7'd1;
                end
                if (run >= 7'd31 && decision == previous) begin
                    lock_count <= '0;
                    changed    <= 1'b0;
                end else begin
                    if (lock_count != 7'd64)
                        lock_count <= lock_count + 1'b1;
                    if (decision != previous)
                        changed <= 1'b1;
                end
                if (lock) begin
                    if (slip || (run >= 7'd63 && decision == previous)) begin
                        loss <= 1'b1;
                        lock <= 1'b0;
                    end
                end else if (slip || timer == 9'd511) begin
                    acq_fail <= 1'b1;
                end else if (lock_count == 7'd64 && changed) begin
                    lock <= 1'b1;
                end
            end
        end
    end

endmodule
