// Band code register that drives the ring filter's code pins.
module band_control (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low, to the 155 GHz rest state
    input  logic [1:0] band,     // requested code, {code1, code0}
    output logic       code0,
    output logic       code1
);

    // Both bits move on the same edge, so the macro never sees a code between two states.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code0 <= 1'b0;
            code1 <= 1'b0;
        end else begin
            code0 <= band[0];
            code1 <= band[1];
        end
    end

endmodule
