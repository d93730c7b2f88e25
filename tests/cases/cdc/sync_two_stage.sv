// Flag from clock a into clock b through a two-flop synchroniser, then an edge detector
module sync_two_stage (
    input  logic clk_a,
    input  logic clk_b,
    input  logic reset_n,
    input  logic flag_in,
    output logic rise
);
    logic flag, flag_first, flag_synced, flag_previous;

    always_ff @(posedge clk_a or negedge reset_n)
        if (!reset_n) flag <= 1'b0;
        else flag <= flag_in;

    always_ff @(posedge clk_b or negedge reset_n)
        if (!reset_n) begin
            flag_first <= 1'b0;
            flag_synced <= 1'b0;
            flag_previous <= 1'b0;
        end else begin
            flag_first <= flag;
            flag_synced <= flag_first;
            flag_previous <= flag_synced;
        end

    assign rise = flag_synced && !flag_previous;
endmodule
