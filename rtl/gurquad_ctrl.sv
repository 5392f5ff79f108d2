// Gurquad enable sequencer, clocked at 32 MHz.
// The enable request passes a two-flop synchroniser, and every output is a register loaded from
// the synchronised request. bias_en rises on the first edge that sees the request, and lo_en and
// ready follow 64 cycles (2 us) later, once the TIAs have settled. A dropped request clears ready
// and lo_en at once and bias_en one cycle later, so the LO stops before the bias.
module gurquad_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic enable_req,
    output logic bias_en,
    output logic lo_en,
    output logic ready
);

    logic [1:0] sync;
    logic       request;
    logic       requested;
    logic [6:0] count;
    logic       settled;

    assign request = sync[1];

    // the count stops at 64 cycles, whose only set bit is bit 6
    assign settled = count[6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync      <= 2'b00;
            requested <= 1'b0;
            count     <= '0;
            bias_en   <= 1'b0;
            lo_en     <= 1'b0;
            ready     <= 1'b0;
        end else begin
            sync      <= {sync[0], enable_req};
            requested <= request;
            bias_en   <= request | requested;

            if (!request)
                count <= '0;
            else if (!settled)
                count <= count + 7'd1;

            lo_en <= request & settled;
            ready <= request & settled;
        end
    end

endmodule
