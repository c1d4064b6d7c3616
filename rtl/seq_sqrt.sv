// =============================================================================
// seq_sqrt.sv           integer square root, one result bit a cycle
// =============================================================================
module seq_sqrt #(
    parameter int W = 40
) (
    input  logic           clk,
    input  logic           rst_n,
    input  logic           start,
    input  logic [W-1:0]   radicand,
    output logic           done,
    output logic [W/2-1:0] root
);

    logic [W-1:0] rest;
    logic [W-1:0] result;
    logic [W-1:0] place;
    logic [W-1:0] trial;
    logic         busy;

    assign trial = result + place;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rest   <= '0;
            result <= '0;
            place  <= '0;
            busy   <= 1'b0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                rest   <= radicand;
                result <= '0;
                place  <= W'(1) << (W - 2);
                busy   <= 1'b1;
            end else if (busy) begin
                if (rest >= trial) begin
                    rest   <= rest - trial;
                    result <= (result >> 1) + place;
                end else begin
                    result <= result >> 1;
                end
                place <= place >> 2;
                if (place == W'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    assign root = result[W/2-1:0];

endmodule
