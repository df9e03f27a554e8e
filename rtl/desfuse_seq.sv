// desfuse start-up sequencer

module desfuse_seq #(
    parameter int WAKE_CYCLES = 8,
    parameter bit MINUS_FIRST = 0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [2:0]  TMAG,
    input  logic        BIAS_OK,
    input  logic [7:0]  COLP,
    input  logic [7:0]  COLN,
    output logic        PWR_ON,
    output logic [7:0]  ROW_ON,
    output logic        TP,
    output logic        TN,
    output logic [2:0]  TMAG_A,
    output logic [7:0]  ROW_DATA,
    output logic [7:0]  ROW_MASK,
    output logic [2:0]  ROW_ADDR,
    output logic        ROW_VALID,
    output logic [63:0] KEY,
    output logic [63:0] KEY_MASK,
    output logic        KEY_VALID,
    output logic        KEY_ERR
);

    localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [1:0] PLUS_PHASE = MINUS_FIRST ? 2'd2 : 2'd1;
    localparam logic [1:0] MINUS_PHASE = MINUS_FIRST ? 2'd1 : 2'd2;

    typedef enum logic [2:0] {IDLE, WAKE, READ, DONE, FAULT} state_t;

    state_t               state;
    logic [1:0]           en_sync;
    logic [WAKE_BITS-1:0] wake_count;
    logic [1:0]           pair;
    logic [2:0]           step;
    logic [1:0][7:0]      held_value;
    logic [1:0][7:0]      held_agree;

    // Clear on RST_N or EN low
    // EN low must unpower the macro with CLK stopped, so it clears every flop asynchronously.
    logic clear_n;
    assign clear_n = RST_N & EN;

    // Decode the read in progress
    logic       slot;
    logic [1:0] phase;
    logic [2:0] read_row;
    logic [7:0] decided;
    logic [7:0] value;
    logic [7:0] agree;

    assign slot     = step[0];
    assign phase    = step[2:1];
    assign read_row = {pair, slot};
    assign decided  = COLP ^ COLN;
    assign value    = COLP & ~COLN;
    assign agree    = held_agree[slot] & decided & ~(value ^ held_value[slot]);

    // Step to the next read
    logic       last_read;
    logic [2:0] next_step;
    logic [1:0] next_pair;
    logic [1:0] next_phase;

    assign last_read  = (pair == 2'd3) && (step == 3'd5);
    assign next_step  = (step == 3'd5) ? 3'd0 : step + 3'd1;
    assign next_pair  = (step == 3'd5) ? pair + 2'd1 : pair;
    assign next_phase = next_step[2:1];

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            state      <= IDLE;
            en_sync    <= '0;
            wake_count <= '0;
            pair       <= '0;
            step       <= '0;
            held_value <= '0;
            held_agree <= '0;
            PWR_ON     <= 1'b0;
            ROW_ON     <= '0;
            TP         <= 1'b0;
            TN         <= 1'b0;
            TMAG_A     <= '0;
            ROW_DATA   <= '0;
            ROW_MASK   <= '0;
            ROW_ADDR   <= '0;
            ROW_VALID  <= 1'b0;
            KEY        <= '0;
            KEY_MASK   <= '0;
            KEY_VALID  <= 1'b0;
            KEY_ERR    <= 1'b0;
        end else begin
            en_sync   <= {en_sync[0], 1'b1};
            ROW_VALID <= 1'b0;

            case (state)
                // Power up after the synchroniser
                // TMAG = 0 would give three identical reads and keep unstable bits, so it runs as 1.
                IDLE: begin
                    if (en_sync[1]) begin
                        state      <= WAKE;
                        PWR_ON     <= 1'b1;
                        TMAG_A     <= (TMAG == 3'd0) ? 3'd1 : TMAG;
                        wake_count <= WAKE_BITS'(WAKE_CYCLES - 1);
                    end
                end

                // Wait for VDDA and bias
                // BIAS_OK is sampled once here, after its budget has settled it.
                WAKE: begin
                    if (wake_count != '0) begin
                        wake_count <= wake_count - 1'b1;
                    end else if (!BIAS_OK) begin
                        state   <= FAULT;
                        PWR_ON  <= 1'b0;
                        TMAG_A  <= '0;
                        KEY_ERR <= 1'b1;
                    end else begin
                        state  <= READ;
                        pair   <= '0;
                        step   <= '0;
                        ROW_ON <= 8'd1;
                    end
                end

                // Sample the columns at the end of each read
                READ: begin
                    case (phase)
                        2'd0: begin
                            held_value[slot] <= value;
                            held_agree[slot] <= decided;
                        end
                        2'd1: begin
                            held_agree[slot] <= agree;
                        end
                        default: begin
                            ROW_DATA              <= held_value[slot] & agree;
                            ROW_MASK              <= ~agree;
                            ROW_ADDR              <= read_row;
                            ROW_VALID             <= 1'b1;
                            KEY[8*read_row +: 8]      <= held_value[slot] & agree;
                            KEY_MASK[8*read_row +: 8] <= ~agree;
                        end
                    endcase

                    if (last_read) begin
                        state     <= DONE;
                        PWR_ON    <= 1'b0;
                        ROW_ON    <= '0;
                        TP        <= 1'b0;
                        TN        <= 1'b0;
                        TMAG_A    <= '0;
                        KEY_VALID <= 1'b1;
                    end else begin
                        pair   <= next_pair;
                        step   <= next_step;
                        ROW_ON <= 8'd1 << {next_pair, next_step[0]};
                        TP     <= (next_phase == PLUS_PHASE);
                        TN     <= (next_phase == MINUS_PHASE);
                    end
                end

                // Hold the result until EN falls
                DONE, FAULT: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
