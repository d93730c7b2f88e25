// Reset test of the gated counter: output bits unknown at any sample once reset has been applied.
// Reset is held and released first with FOUT idle, where a started measurement waits for FOUT,
// then again with FOUT running throughout, where a measurement runs to its end. Every output bit
// is sampled each microsecond from the first reset on; one that is X or Z at any sample counts.
`timescale 1ns / 1ps
module gridos_counter_reset_tb;

    localparam int CODE_WIDTH = 16;
    localparam int OUTPUT_BITS = CODE_WIDTH + 2;
    localparam real REFERENCE_HALF_NS = 15258.789;
    localparam real FOUT_HALF_NS = 417.0;

    logic ref_clk = 1'b0;
    logic reset_n;
    logic start = 1'b0;
    logic fout = 1'b0;
    logic fout_running = 1'b0;
    logic en;
    logic [CODE_WIDTH-1:0] code;
    logic valid;

    gridos_counter dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .start(start), .fout(fout),
        .en(en), .code(code), .valid(valid)
    );

    always #(REFERENCE_HALF_NS) ref_clk = !ref_clk;

    always begin
        wait (fout_running === 1'b1);
        fout = 1'b1; #(FOUT_HALF_NS);
        fout = 1'b0; #(FOUT_HALF_NS);
    end

    // Samples
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic sampling = 1'b0;
    int samples = 0;

    always #1000.0 if (sampling) begin
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {en, valid, code};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
        samples++;
    end

    task automatic pulse_start();
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
    endtask

    // Watchdog
    initial begin
        #(5.0e7);
        $fatal(1, "watchdog: the reset test ran past 50 ms");
    end

    initial begin
        int cycles;

        // FOUT idle
        #3.0 reset_n = 1'b0;
        #1.0 sampling = 1'b1;
        #(100000.0) reset_n = 1'b1;
        repeat (10) @(negedge ref_clk);
        pulse_start();
        repeat (300) @(negedge ref_clk);
        if (en !== 1'b1 || valid !== 1'b0)
            $display("note: with FOUT idle the counter left its wait (en %b, valid %b)", en, valid);

        // FOUT running
        #(7777.0) fout_running = 1'b1;
        #(20000.0) reset_n = 1'b0;
        #(100000.0) reset_n = 1'b1;
        repeat (10) @(negedge ref_clk);
        pulse_start();
        cycles = 0;
        while (valid !== 1'b1 && cycles < 300) begin
            @(negedge ref_clk);
            cycles++;
        end
        if (valid !== 1'b1)
            $fatal(1, "with FOUT running the measurement never ended");
        repeat (10) @(negedge ref_clk);

        sampling = 1'b0;
        if (samples == 0)
            $fatal(1, "the reset test took no sample");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
