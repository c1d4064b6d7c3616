// =============================================================================
// seq_divide.sv         restoring divider, one quotient bit a cycle
// =============================================================================
module seq_divide #(
    parameter int NW = 32,
    parameter int DW = 16,
    parameter int QW = 16
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [NW-1:0] numerator,
    input  logic [DW-1:0] denominator,
    output logic          done,
    output logic [QW-1:0] quotient,
    output logic          overflow
);

    localparam int RW = NW > DW + QW ? NW : DW + QW;
    localparam int CW = $clog2(QW + 1);

    logic [RW-1:0] remainder;
    logic [RW-1:0] divisor;
    logic [CW-1:0] left;
    logic          busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            left      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
            overflow  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                // A quotient wider than QW bits is flagged, and its bits mean nothing.
                overflow  <= denominator == '0 || RW'(numerator) >= (RW'(denominator) << QW);
                remainder <= RW'(numerator);
                divisor   <= RW'(denominator) << (QW - 1);
                quotient  <= '0;
                left      <= CW'(QW);
                busy      <= 1'b1;
            end else if (busy) begin
                if (remainder >= divisor) begin
                    remainder <= remainder - divisor;
                    quotient  <= {quotient[QW-2:0], 1'b1};
                end else begin
                    quotient  <= {quotient[QW-2:0], 1'b0};
                end
                divisor <= divisor >> 1;
                left    <= left - 1'b1;
                if (left == CW'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
