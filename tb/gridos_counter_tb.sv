// Self-checking bench of the gated counter, fed by the model's frequencies at every corner.
// A converter model runs FOUT while EN is high: silent for 20 us and a random phase, 30% fast
// until 150 us, then at the model's frequency, drifting against the reference clock. Each line of
// the frequency file gets two whole measurements. The code may differ from f x gate time by one
// count at most: the gate's two edges each move to a FOUT edge, together by under one FOUT period
// (quantisation), and the two-flop synchroniser delays both edges alike. In this zero-delay run it
// must also equal the FOUT rising edges that the bench sees inside the reference gate. Two own
// cases follow the file's: 5 MHz, the fastest, and 40 kHz, where the hand-back is slow.
`timescale 1ns / 1ps
module gridos_counter_tb;

    localparam int WARMUP_CYCLES = 7;
    localparam int GATE_CYCLES = 256;
    localparam int CODE_WIDTH = 16;
    localparam real REFERENCE_HALF_NS = 15258.789;             // 32.768 kHz
    localparam real REFERENCE_NS = 2.0 * REFERENCE_HALF_NS;
    localparam real GATE_NS = GATE_CYCLES * REFERENCE_NS;
    localparam real STARTUP_NS = 200000.0;                     // the specification's start-up
    localparam real SILENT_NS = 20000.0;
    localparam real SETTLE_NS = 150000.0;
    localparam real UNSETTLED_RATIO = 1.3;
    localparam real BOUND_COUNTS = 1.0;
    localparam int LIMIT_CYCLES = WARMUP_CYCLES + GATE_CYCLES + 16;
    localparam int MAXIMUM_LINES = 64;

    logic ref_clk = 1'b0;
    logic reset_n;
    logic start = 1'b0;
    logic fout = 1'b0;
    logic en;
    logic [CODE_WIDTH-1:0] code;
    logic valid;

    gridos_counter dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .start(start), .fout(fout),
        .en(en), .code(code), .valid(valid)
    );

    int failures = 0;
    int checks = 0;
    int measurements = 0;
    integer seed = 20261224;

    // Reference clock
    always #(REFERENCE_HALF_NS) ref_clk = !ref_clk;

    // Converter model
    real half_ns = 500.0;
    real phase_ns = 0.0;
    realtime enabled_at;

    always begin : converter
        fout = 1'b0;
        wait (en === 1'b1);
        enabled_at = $realtime;
        #(SILENT_NS + phase_ns);

        while (en === 1'b1) begin
            if ($realtime - enabled_at < SETTLE_NS) begin
                fout = 1'b1; #(half_ns / UNSETTLED_RATIO);
                fout = 1'b0; #(half_ns / UNSETTLED_RATIO);
            end else begin
                fout = 1'b1; #(half_ns);
                fout = 1'b0; #(half_ns);
            end
        end
    end

    // Event times
    realtime en_rise, en_fall, gate_rise, gate_fall, toggle_change, valid_rise;

    always @(posedge en) en_rise = $realtime;
    always @(negedge en) en_fall = $realtime;
    always @(posedge dut.gate) gate_rise = $realtime;
    always @(negedge dut.gate) gate_fall = $realtime;
    always @(dut.toggle) toggle_change = $realtime;
    always @(posedge valid) valid_rise = $realtime;

    // Counts while the gate is shut: allowed on the two FOUT edges that the synchroniser takes
    int shut_edges = 0;
    int counted_shut = 0;
    bit judged_edge = 1'b0;
    logic [CODE_WIDTH-1:0] count_before;

    always @(posedge fout) begin
        shut_edges = (dut.gate === 1'b1) ? 0 : shut_edges + 1;
        judged_edge = shut_edges >= 3 && reset_n === 1'b1;
        count_before = dut.count;
    end

    always @(negedge fout)
        if (judged_edge && dut.count !== count_before)
            counted_shut++;

    // FOUT rising edges inside the reference gate
    int edges_in_gate = 0;

    always @(posedge dut.gate) edges_in_gate = 0;
    always @(posedge fout) if (dut.gate === 1'b1) edges_in_gate++;

    // Checks
    function automatic void check(input bit passed, input string label, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("failed check, %s: %s", label, what);
        end
    endfunction

    task automatic reset_counter();
        reset_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge ref_clk);
        reset_n = 1'b1;
        repeat (2) @(negedge ref_clk);
    endtask

    task automatic measure(input string label, input real f_khz, output logic [CODE_WIDTH-1:0] result);
        realtime started;
        real expected;
        int cycles;
        int shut_before;
        logic toggle_before;

        half_ns = $itor($rtoi(5.0e8 / f_khz + 0.5)) / 1000.0;
        phase_ns = $itor({$random(seed)} % $rtoi(2000.0 * half_ns)) / 1000.0;
        expected = GATE_NS / (2.0 * half_ns);
        shut_before = counted_shut;
        toggle_before = dut.toggle;
        result = 'x;
        measurements++;

        // start
        @(negedge ref_clk);
        check(en === 1'b0, label, "EN low before start");
        start = 1'b1;
        started = $realtime;
        @(negedge ref_clk);
        start = 1'b0;
        check(en === 1'b1 && en_rise > started, label, "EN rises on the first reference edge after start");

        // hand-back
        cycles = 0;
        while (valid !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(valid === 1'b1, label, $sformatf("no hand-back within %0d reference cycles", LIMIT_CYCLES));
        if (valid !== 1'b1) begin
            reset_counter();
            return;
        end
        result = code;

        check(gate_rise - en_rise >= STARTUP_NS, label,
              $sformatf("gate opened %0.1f us after EN", (gate_rise - en_rise) / 1000.0));
        check(gate_fall - gate_rise > GATE_NS - 0.5 && gate_fall - gate_rise < GATE_NS + 0.5, label,
              $sformatf("gate open %0.3f us", (gate_fall - gate_rise) / 1000.0));
        check(dut.toggle !== toggle_before && toggle_change > gate_fall, label, "FOUT domain toggled after the gate");
        check(en === 1'b0 && en_fall == valid_rise && en_fall > toggle_change, label, "EN falls with the hand-back, after the toggle");
        check(counted_shut == shut_before, label,
              $sformatf("%0d FOUT edges counted with the gate shut", counted_shut - shut_before));
        check(!$isunknown(code) && $itor(code) >= expected - BOUND_COUNTS && $itor(code) <= expected + BOUND_COUNTS, label,
              $sformatf("code %0d, f x gate %0.2f", code, expected));
        check(code === CODE_WIDTH'(edges_in_gate), label,
              $sformatf("code %0d, FOUT rising edges inside the reference gate %0d", code, edges_in_gate));
        $display("%-8s %-22s code %6d, f x gate %9.2f, %0.3f us after start", "measured", label, code, expected,
                 (valid_rise - started) / 1000.0);

        // held
        repeat (3) @(negedge ref_clk);
        check(valid === 1'b1 && en === 1'b0 && code === result, label, "code, valid and EN held after the hand-back");
    endtask

    // Frequencies from the model
    string corners [MAXIMUM_LINES];
    real inputs [MAXIMUM_LINES];
    real frequencies [MAXIMUM_LINES];
    int lines = 0;

    task automatic read_frequencies(input string path);
        integer file;
        integer found;
        string line, corner;
        real vin, f_khz;
        int number = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the frequency file %s", path);
        while ($fgets(line, file)) begin
            number++;
            found = $sscanf(line, "%s", corner);
            if (found != 1 || corner.substr(0, 0) == "#")
                continue;
            found = $sscanf(line, "%s %f %f", corner, vin, f_khz);
            if (found != 3 || f_khz <= 0.0 || f_khz > 5000.0)
                $fatal(1, "%s line %0d is not 'corner vin_volts f_khz' with 0 < f_khz <= 5000: %s", path, number, line);
            if (lines == MAXIMUM_LINES)
                $fatal(1, "%s has more than %0d lines", path, MAXIMUM_LINES);
            corners[lines] = corner;
            inputs[lines] = vin;
            frequencies[lines] = f_khz;
            lines++;
        end
        $fclose(file);
        if (lines == 0)
            $fatal(1, "%s holds no frequency", path);
    endtask

    // Watchdog
    initial begin
        #(1.0e9);
        $fatal(1, "watchdog: the bench ran past 1 s");
    end

    // Run
    initial begin
        string path, label;
        logic [CODE_WIDTH-1:0] first, second;

        if (!$value$plusargs("frequencies=%s", path))
            path = "tb/model_frequencies.txt";
        read_frequencies(path);

        #1 reset_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        check(en === 1'b0 && valid === 1'b0 && code === '0, "reset", "outputs at rest in reset");
        reset_n = 1'b1;
        repeat (2) @(negedge ref_clk);

        for (int i = 0; i < lines; i++) begin
            label = $sformatf("%s %0.2f V %0.1f kHz", corners[i], inputs[i], frequencies[i]);
            measure(label, frequencies[i], first);
            repeat (5) @(negedge ref_clk);
            measure(label, frequencies[i], second);
            check(!$isunknown(first) && !$isunknown(second) && (first > second ? first - second : second - first) <= 1,
                  label, $sformatf("second measurement %0d against the first %0d", second, first));
            repeat (5) @(negedge ref_clk);
        end

        // Own cases: the fastest FOUT, and one so slow that the hand-back takes more than a reference cycle
        measure("fastest 5000.0 kHz", 5000.0, first);
        repeat (5) @(negedge ref_clk);
        measure("slow 40.0 kHz", 40.0, first);

        if (measurements == 0 || checks == 0)
            $fatal(1, "the bench measured nothing");
        $display("measurements = %0d", measurements);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
