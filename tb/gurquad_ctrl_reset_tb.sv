// Reset test of gurquad_ctrl: no output may be unknown once reset is applied
`timescale 1ns / 1ps

module gurquad_ctrl_reset_tb;

    localparam realtime Period = 31.25;

    logic clk = 1'b0;
    logic rst_n;
    logic enable_req;
    logic bias_en, lo_en, ready;
    int   unknown = 0;

    gurquad_ctrl dut (
        .clk(clk), .rst_n(rst_n), .enable_req(enable_req),
        .bias_en(bias_en), .lo_en(lo_en), .ready(ready)
    );

    always #(Period / 2) clk = ~clk;

    task automatic check(input string when);
        if ((^{bias_en, lo_en, ready}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %0.2f ns, %s: bias_en lo_en ready = %b%b%b",
                     $realtime, when, bias_en, lo_en, ready);
        end
    endtask

    initial begin
        // power-up: registers and the request start unknown, reset arrives between edges
        rst_n = 1'bx;
        enable_req = 1'bx;
        #(3.3 * Period) rst_n = 1'b0;
        #1 check("reset asserted");
        repeat (4) begin
            @(posedge clk) #1 check("in reset, request unknown");
        end

        // release with the request low, then a full enable sequence
        @(negedge clk);
        enable_req = 1'b0;
        rst_n = 1'b1;
        repeat (10) @(posedge clk) #1 check("idle");
        enable_req = 1'b1;
        repeat (80) @(posedge clk) #1 check("enabling");
        enable_req = 1'b0;
        repeat (10) @(posedge clk) #1 check("disabling");

        // an unknown request in reset must not leak out either
        enable_req = 1'bx;
        #3 rst_n = 1'b0;
        #1 check("second reset");
        repeat (4) @(posedge clk) #1 check("second reset, request unknown");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
