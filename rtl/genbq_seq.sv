// Integrator reset sequencer: holds rst for three rising clock edges after the bias reports ok.
module genbq_seq (
    input  logic clk,
    input  logic arstn,  // bias ok, asynchronous
    output logic rst,
    output logic rstb
);

    // Gray count 00 -> 01 -> 11 -> 10, held at 10, so the decode below never glitches
    logic [1:0] state;

    always_ff @(posedge clk or negedge arstn) begin
        if (!arstn) begin
            state <= 2'b00;
        end else begin
            case (state)
                2'b00:   state <= 2'b01;
                2'b01:   state <= 2'b11;
                default: state <= 2'b10;
            endcase
        end
    end

    assign rstb = state[1] & ~state[0];
    assign rst = ~rstb;

endmodule
