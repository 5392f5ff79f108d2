// Self-checking testbench of gurquad_ctrl against the mixer's enable response
`timescale 1ns / 1ps

module gurquad_ctrl_tb;

    localparam realtime Period = 31.25;
    localparam int SettleCycles = 64;

    // request to bias_en: two synchroniser edges, then the output register
    localparam int Latency = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable_req = 1'b0;
    logic bias_en, lo_en, ready;
    logic settled;
    int   lo_early;
    int   failures = 0;
    int   cycle = 0;
    int   bias_rise_cycle = 0;

    gurquad_ctrl dut (
        .clk(clk), .rst_n(rst_n), .enable_req(enable_req),
        .bias_en(bias_en), .lo_en(lo_en), .ready(ready)
    );

    // The enable bench has the outputs within 20 mV about 0.15 us after en at its slowest corner
    // (ss_cold), and the model takes 0.5 us, about three times that.
    mixer_enable_model #(.SettleTime(500.0)) mixer (
        .bias_en(bias_en), .lo_en(lo_en), .settled(settled), .lo_early(lo_early)
    );

    always #(Period / 2) clk = ~clk;
    always @(posedge clk) cycle <= cycle + 1;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.2f ns, cycle %0d: %s", $realtime, cycle, what);
    endtask

    task automatic expect_outputs(input logic bias, input logic lo, input logic rdy, input string when);
        if (bias_en !== bias || lo_en !== lo || ready !== rdy)
            fail($sformatf("%s: bias_en lo_en ready = %b%b%b, expected %b%b%b",
                           when, bias_en, lo_en, ready, bias, lo, rdy));
    endtask

    // n rising edges, then a moment for the registers
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    // requests change half a cycle away from the sampling edge
    task automatic set_request(input logic value);
        @(negedge clk);
        enable_req = value;
    endtask

    task automatic expect_quiet(input int n, input string when);
        repeat (n) begin
            edges(1);
            if (ready !== 1'b0 || lo_en !== 1'b0)
                fail($sformatf("%s: ready or lo_en raised", when));
        end
    endtask

    // request rise to ready, exactly Latency + SettleCycles edges
    task automatic expect_power_up(input string when);
        edges(Latency - 1);
        expect_outputs(1'b0, 1'b0, 1'b0, {when, ", before bias_en"});
        edges(1);
        expect_outputs(1'b1, 1'b0, 1'b0, {when, ", bias_en"});
        edges(SettleCycles - 1);
        expect_outputs(1'b1, 1'b0, 1'b0, {when, ", one cycle before ready"});
        edges(1);
        expect_outputs(1'b1, 1'b1, 1'b1, {when, ", ready"});
    endtask

    // ready and lo_en clear on the first edge that sees the drop, bias_en one edge later
    task automatic expect_power_down(input string when);
        edges(Latency - 1);
        expect_outputs(1'b1, 1'b1, 1'b1, {when, ", before the drop arrives"});
        edges(1);
        expect_outputs(1'b1, 1'b0, 1'b0, {when, ", ready and lo_en cleared"});
        edges(1);
        expect_outputs(1'b0, 1'b0, 1'b0, {when, ", bias_en cleared"});
    endtask

    // checks that hold under every stimulus
    always @(posedge bias_en) bias_rise_cycle = cycle;

    always @(posedge ready) begin
        if (cycle - bias_rise_cycle < SettleCycles)
            fail("ready rose less than 64 cycles after bias_en");
        if (!settled)
            fail("ready rose before the outputs settled");
    end

    always @(lo_en or ready or bias_en) begin
        #0;
        if (lo_en !== ready)
            fail("lo_en and ready differ");
        if (ready === 1'b1 && bias_en !== 1'b1)
            fail("ready without bias_en");
    end

    initial begin
        // reset with the request already low
        edges(3);
        expect_outputs(1'b0, 1'b0, 1'b0, "in reset");
        set_request(1'b0);
        rst_n = 1'b1;
        expect_quiet(10, "idle after reset");

        // power up, hold, power down
        set_request(1'b1);
        expect_power_up("first enable");
        edges(20);
        expect_outputs(1'b1, 1'b1, 1'b1, "held");
        set_request(1'b0);
        expect_power_down("first drop");
        edges(10);

        // drop for three cycles halfway through the count, so bias_en drops and the count starts over
        set_request(1'b1);
        edges(Latency + 30);
        expect_outputs(1'b1, 1'b0, 1'b0, "halfway");
        set_request(1'b0);
        edges(Latency + 1);
        expect_outputs(1'b0, 1'b0, 1'b0, "dropped halfway");
        set_request(1'b1);
        expect_power_up("re-raised after a drop halfway");
        set_request(1'b0);
        expect_power_down("second drop");
        edges(10);

        // a one-cycle drop leaves bias_en up but restarts the count
        set_request(1'b1);
        edges(Latency + 40);
        set_request(1'b0);
        set_request(1'b1);
        edges(Latency - 1);
        expect_outputs(1'b1, 1'b0, 1'b0, "one-cycle drop");
        edges(SettleCycles);
        expect_outputs(1'b1, 1'b0, 1'b0, "one-cycle drop, one cycle before ready");
        edges(1);
        expect_outputs(1'b1, 1'b1, 1'b1, "one-cycle drop, ready");
        set_request(1'b0);
        expect_power_down("third drop");
        edges(10);

        // a short glitch between edges is never sampled
        @(negedge clk);
        #5 enable_req = 1'b1;
        #4 enable_req = 1'b0;
        expect_quiet(100, "glitch between edges");
        expect_outputs(1'b0, 1'b0, 1'b0, "after a glitch between edges");

        // a short glitch across an edge may pulse bias_en but must not raise ready
        @(posedge clk);
        #(Period - 2) enable_req = 1'b1;
        #4 enable_req = 1'b0;
        expect_quiet(100, "glitch across an edge");
        expect_outputs(1'b0, 1'b0, 1'b0, "after a glitch across an edge");

        // reset halfway through the count clears everything at once, and the count starts over
        set_request(1'b1);
        edges(Latency + 20);
        #7 rst_n = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b0, "reset halfway");
        edges(3);
        expect_outputs(1'b0, 1'b0, 1'b0, "held in reset");
        @(negedge clk);
        rst_n = 1'b1;
        expect_power_up("released with the request high");

        // reset while ready
        edges(5);
        #7 rst_n = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b0, "reset while ready");
        set_request(1'b0);
        @(negedge clk);
        rst_n = 1'b1;
        expect_quiet(80, "after reset with the request low");

        if (lo_early != 0)
            fail("LO ran before the outputs settled");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2000 * Period);
        $display("timeout");
        $finish;
    end

endmodule
