// Spradel control logic

module spradel_ctrl (
    input  logic       regclk,
    input  logic       p1e,
    input  logic       rst_n,
    input  logic       pos,
    input  logic       zero,
    output logic [1:0] dout,
    output logic       int_rst
);

    localparam int HoldCycles = 2;

    logic [HoldCycles-1:0] hold;
    logic [1:0]            code;

    // Release reset on the second rising p1e after rst_n rises
    // The chain runs on p1e because p2 and p2e are low at its rising edge, so the integrators and the
    // DAC are released at the start of p1 and never during a charge transfer. It doubles as the
    // de-assertion synchroniser and shifts in !rst_n, which is 0 whenever the clock acts, because a
    // constant 0 would need a tie cell.
    always_ff @(posedge p1e or negedge rst_n) begin
        if (!rst_n) hold <= '1;
        else        hold <= {hold[HoldCycles-2:0], !rst_n};
    end

    assign int_rst = hold[HoldCycles-1];

    // Encode the quantizer decision
    always_comb begin
        if (pos)       code = 2'b01;
        else if (zero) code = 2'b00;
        else           code = 2'b11;
    end

    // Register the output code
    // int_rst changes at the start of p1, half a phase away from the mid-p2 register edge. The code
    // registered in the p2 in which the loop first runs is valid, so none is dropped.
    always_ff @(posedge regclk or negedge rst_n) begin
        if (!rst_n)       dout <= 2'b00;
        else if (int_rst) dout <= 2'b00;
        else              dout <= code;
    end

endmodule
