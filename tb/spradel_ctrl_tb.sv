// Control logic testbench
`timescale 1ns / 1ps

module spradel_ctrl_tb;

    localparam real Period = 25.0;

    logic regclk = 0, p1e = 0, rst_n = 1, pos = 0, zero = 1;
    logic [1:0] dout;
    logic int_rst;
    int failures = 0, checks = 0, seed = 20261224;

    spradel_ctrl dut (.*);

    // Drive the clock generator phases
    // p1e rises at the start of each cycle, and REGCLK rises 5 ns after p1e falls, in mid-p2.
    always begin
        #0.5 p1e = 1;
        #12.0 p1e = 0;
        #5.0 regclk = 1;
        #7.5;
    end
    always @(posedge regclk) #(Period / 2) regclk = 0;

    // Drive the quantizer decisions
    // The comparators give the zero code while p1e is high and decide 1.5 ns after it falls.
    always @(posedge p1e) #0.8 {pos, zero} = 2'b01;
    always @(negedge p1e) #1.5 {pos, zero} = 2'($urandom(seed) % 4);

    // Reference model
    int rises_since_release = 0;
    logic model_int_rst, model_code_valid;
    logic [1:0] model_dout = 0;
    always @(negedge rst_n) rises_since_release = 0;
    always @(posedge p1e) if (rst_n && rises_since_release < 2) rises_since_release++;
    assign model_int_rst = !rst_n || rises_since_release < 2;
    always @(negedge rst_n) model_dout = 0;
    always @(posedge regclk) begin
        if (!rst_n || model_int_rst) model_dout = 0;
        else if (pos) model_dout = 2'b01;
        else if (zero) model_dout = 2'b00;
        else model_dout = 2'b11;
    end

    // Compare on every edge
    task automatic compare(string where);
        checks++;
        if (dout !== model_dout || int_rst !== model_int_rst) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.3f ns after %s: dout %b int_rst %b, model %b %b",
                         $realtime, where, dout, int_rst, model_dout, model_int_rst);
        end
    endtask
    always @(p1e) #0.001 compare("p1e");
    always @(regclk) #0.001 compare("regclk");
    always @(rst_n) #0.001 compare("rst_n");

    // Release reset at one point of the cycle
    task automatic reset_case(real offset);
        @(posedge p1e);
        #(Period / 3) rst_n = 0;
        repeat (2) @(posedge p1e);
        #(offset - 0.5) rst_n = 1;
        repeat (8) @(posedge p1e);
    endtask

    // Sweep the release over the cycle
    // Releases come no closer than 2 ps to a clock edge, where the order is a recovery question.
    real near[] = '{0.498, 0.502, 0.55, 12.498, 12.502, 17.498, 17.502, 17.6, 5.498, 5.502};
    initial begin
        #0.1 rst_n = 0;
        #3 rst_n = 1;
        for (int step = 1; step < 50; step++) begin
            reset_case(0.5 + step * 0.5 + 0.013);
            if (step % 10 == 0) $display("progress: %0d release points, %0d checks, %0d failures", step, checks, failures);
        end
        foreach (near[i]) reset_case(near[i] < 0.5 ? near[i] + Period : near[i]);
        $display("progress: %0d release points near clock edges, %0d checks", near.size(), checks);
        repeat (400) @(posedge p1e);
        $display("progress: %0d checks", checks);
        if (checks == 0) failures++;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
