// As bus_enabled, but clock b samples the count on every edge, frozen or not
module bus_free (
    input  logic       clk_a,
    input  logic       clk_b,
    input  logic       reset_n,
    input  logic       run,
    output logic [7:0] sample
);
    logic [7:0] count;
    logic running, toggle;
    logic toggle_first, toggle_synced, toggle_previous;

    always_ff @(posedge clk_a or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            running <= 1'b0;
            toggle <= 1'b0;
        end else begin
            running <= run;
            if (run) count <= count + 1'b1;
            if (running && !run) toggle <= !toggle;
        end

    always_ff @(posedge clk_b or negedge reset_n)
        if (!reset_n) begin
            toggle_first <= 1'b0;
            toggle_synced <= 1'b0;
            toggle_previous <= 1'b0;
            sample <= '0;
        end else begin
            toggle_first <= toggle;
            toggle_synced <= toggle_first;
            toggle_previous <= toggle_synced;
            sample <= count;
        end
endmodule
