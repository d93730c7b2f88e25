// Gated counter: turns the converter's output frequency into the dose code.
// On start it raises EN, waits a fixed warm-up for the converter, then opens a gate of a fixed number
// of reference cycles that a two-flop synchroniser carries into the FOUT domain, where FOUT's
// rising edges are counted. When the gate has closed there, the FOUT domain toggles a flag; only
// once the reference domain has synchronised the toggle does it sample the frozen count as code,
// raise valid (held until the next start) and drop EN.
module gridos_counter #(
    parameter int WARMUP_CYCLES = 7,    // 213.6 us at 32.768 kHz, past the 200 us start-up limit
    parameter int GATE_CYCLES = 256,    // 7.8125 ms: 128 Hz a count
    parameter int CODE_WIDTH = 16       // 39063 counts at 5 MHz
) (
    input  logic                  ref_clk,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  fout,
    output logic                  en,
    output logic [CODE_WIDTH-1:0] code,
    output logic                  valid
);

    localparam int TIMER_WIDTH = $clog2(GATE_CYCLES);

    typedef enum logic [1:0] {IDLE, WARMUP, GATE, HANDBACK} state_type;

    state_type state;
    logic [TIMER_WIDTH-1:0] timer;
    logic gate;
    logic toggle_first, toggle_synced, toggle_previous;

    logic gate_first, gate_synced, gate_previous;
    logic [CODE_WIDTH-1:0] count;
    logic toggle;

    // Reference domain: sequence
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            gate <= 1'b0;
            en <= 1'b0;
            valid <= 1'b0;
            code <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= WARMUP;
                        timer <= '0;
                        en <= 1'b1;
                        valid <= 1'b0;
                    end
                end

                WARMUP: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(WARMUP_CYCLES - 1)) begin
                        state <= GATE;
                        timer <= '0;
                        gate <= 1'b1;
                    end
                end

                GATE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(GATE_CYCLES - 1)) begin
                        state <= HANDBACK;
                        gate <= 1'b0;
                    end
                end

                HANDBACK: begin
                    if (toggle_synced != toggle_previous) begin
                        state <= IDLE;
                        code <= count;
                        valid <= 1'b1;
                        en <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Reference domain: toggle synchroniser
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            toggle_first <= 1'b0;
            toggle_synced <= 1'b0;
            toggle_previous <= 1'b0;
        end else begin
            toggle_first <= toggle;
            toggle_synced <= toggle_first;
            toggle_previous <= toggle_synced;
        end
    end

    // FOUT domain: gate synchroniser
    always_ff @(posedge fout or negedge reset_n) begin
        if (!reset_n) begin
            gate_first <= 1'b0;
            gate_synced <= 1'b0;
            gate_previous <= 1'b0;
        end else begin
            gate_first <= gate;
            gate_synced <= gate_first;
            gate_previous <= gate_synced;
        end
    end

    // FOUT domain: count and toggle
    always_ff @(posedge fout or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            toggle <= 1'b0;
        end else begin
            if (gate_synced && !gate_previous)
                count <= CODE_WIDTH'(1);
            else if (gate_synced)
                count <= count + 1'b1;

            if (!gate_synced && gate_previous)
                toggle <= !toggle;
        end
    end

endmodule
