// Control logic reset test
`timescale 1ns / 1ps

module spradel_ctrl_reset_tb;

    logic regclk = 0, p1e = 0, rst_n = 1'bx, pos = 1'bx, zero = 1'bx;
    logic [1:0] dout;
    logic int_rst;
    int unknowns = 0, checks = 0;

    spradel_ctrl dut (.*);

    always begin
        #0.5 p1e = 1;
        #12.0 p1e = 0;
        #5.0 regclk = 1;
        #7.5 regclk = 0;
    end

    // Count unknown outputs after each edge
    // The decisions stay unknown while RST_N is low, so the reset alone must set the outputs.
    always @(p1e or regclk) if ($realtime > 1.0) begin
        #1.0 checks++;
        if ((^{dout, int_rst}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 10) $display("unknown at %0.1f ns: dout %b int_rst %b", $realtime, dout, int_rst);
        end
    end

    initial begin
        #0.1 rst_n = 0;
        #100 rst_n = 1;
        {pos, zero} = 2'b01;
        repeat (10) @(posedge p1e);
        #7.3 rst_n = 0;
        {pos, zero} = 2'bxx;
        repeat (3) @(posedge p1e);
        rst_n = 1;
        {pos, zero} = 2'b10;
        repeat (10) @(posedge p1e);
        $display("progress: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
