// Behavioural enable response of the Gurquad mixer: when its TIA outputs are within 20 mV of 0.3 V
`timescale 1ns / 1ps

module mixer_enable_model #(
    parameter realtime SettleTime = 500.0
) (
    input  logic bias_en,
    input  logic lo_en,
    output logic settled,
    output int   lo_early
);

    realtime biased_since;

    initial begin
        settled  = 1'b0;
        lo_early = 0;
    end

    // the outputs leave their parked level as soon as the bias moves
    always @(bias_en) begin
        settled      = 1'b0;
        biased_since = $realtime;
    end

    always #1 begin
        settled = (bias_en === 1'b1) && ($realtime - biased_since >= SettleTime);
        if (lo_en === 1'b1 && !settled)
            lo_early = lo_early + 1;
    end

endmodule
