// As sync_two_stage, with the second stage dropped: the edge detector reads the first stage
module sync_one_stage (
    input  logic clk_a,
    input  logic clk_b,
    input  logic reset_n,
    input  logic flag_in,
    output logic rise
);
    logic flag, flag_synced, flag_previous;

    always_ff @(posedge clk_a or negedge reset_n)
        if (!reset_n) flag <= 1'b0;
        else flag <= flag_in;

    always_ff @(posedge clk_b or negedge reset_n)
        if (!reset_n) begin
            flag_synced <= 1'b0;
            flag_previous <= 1'b0;
        end else begin
            flag_synced <= flag;
            flag_previous <= flag_synced;
        end

    assign rise = flag_synced && !flag_previous;
endmodule
