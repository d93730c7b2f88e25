// Two flags of clock a combined before the synchroniser: the first stage can catch a glitch
module logic_before_sync (
    input  logic clk_a,
    input  logic clk_b,
    input  logic reset_n,
    input  logic a_in,
    input  logic b_in,
    output logic both
);
    logic a, b, both_first, both_synced;

    always_ff @(posedge clk_a or negedge reset_n)
        if (!reset_n) begin
            a <= 1'b0;
            b <= 1'b0;
        end else begin
            a <= a_in;
            b <= b_in;
        end

    always_ff @(posedge clk_b or negedge reset_n)
        if (!reset_n) begin
            both_first <= 1'b0;
            both_synced <= 1'b0;
        end else begin
            both_first <= a && b;
            both_synced <= both_first;
        end

    assign both = both_synced;
endmodule
