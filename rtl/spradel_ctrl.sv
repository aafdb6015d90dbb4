// Spradel control logic

module spradel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pos,
    input  logic       zero,
    output logic [1:0] dout,
    output logic       int_rst
);

    localparam int HoldCycles = 4;

    logic [HoldCycles-1:0] hold;
    logic [1:0]            code;

    // Release reset four edges after rst_n rises
    // The chain doubles as the de-assertion synchroniser. It shifts in !rst_n, which is 0 whenever the
    // clock acts, because a constant 0 would need a tie cell.
    always_ff @(posedge clk or negedge rst_n) begin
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
    // The code of the edge on which int_rst falls is dropped, because the DAC was held at 0 for part of that p2.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       dout <= 2'b00;
        else if (int_rst) dout <= 2'b00;
        else              dout <= code;
    end

endmodule
