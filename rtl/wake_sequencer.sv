// Wake-up sequencer
`timescale 1ns/1ps

module wake_sequencer #(
    parameter int N1 = 20,
    parameter int N2 = 7
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic en_a,
    output logic fc,
    output logic ready
);

    localparam int Total = N1 + N2;
    localparam int CountBits = $clog2(Total + 1);

    // Check the parameters
    if (N1 < 1 || N2 < 1) begin : g_bad_parameters
        $error("wake_sequencer needs N1 and N2 of at least 1");
    end

    logic [1:0] sync;
    logic [CountBits-1:0] count;
    logic clear_n;

    // Clear on reset or enable low
    // EN low clears the state without waiting for an edge, because CLK is
    // stopped while EN is low. An always_comb, unlike an assign, runs once at
    // time zero after the flops wait on clear_n, so a clear that is low from
    // time zero still reaches them in simulation.
    always_comb clear_n = rst_n & en;

    // Synchronise enable and count the wake
    // clear_n is released at any phase of CLK. On the first edge after it,
    // every flop but sync[0] loads its cleared value again, so only sync[0]
    // can go metastable, and sync[1] resolves it.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync  <= '0;
            count <= '0;
            en_a  <= 1'b0;
            fc    <= 1'b0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (!en_a) begin
                en_a <= sync[1];
                fc   <= sync[1];
            end else begin
                if (count != CountBits'(Total))
                    count <= count + 1'b1;
                if (count == CountBits'(N1 - 1))
                    fc <= 1'b0;
                if (count == CountBits'(Total - 1))
                    ready <= 1'b1;
            end
        end
    end

endmodule
