// ------------------------------------------------------------------
// jialna_cal.sv  Input-match calibration, successive approximation
// ------------------------------------------------------------------
`timescale 1ns/1ps

module jialna_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       rep_en,
    output logic       track,
    output logic       sample,
    output logic       test,
    output logic       strobe,
    output logic       done
);

    localparam logic [4:0] MID_CODE     = 5'b10000;
    localparam logic [2:0] START_CYCLES = 3'd4;
    localparam logic [2:0] FINAL_CYCLES = 3'd4;

    typedef enum logic [3:0] {
        IDLE,
        START,
        TRIAL,
        HOLD,
        SAMPLE,
        TEST,
        STROBE,
        FINAL,
        DONE
    } state_t;

    state_t     state;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic [1:0] en_sync;
    logic       en_last;
    logic       en_rise;

    // ------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            en_last <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], en};
            en_last <= en_sync[1];
        end
    end

    assign en_rise = en_sync[1] & ~en_last;

    // ------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 3'd0;
            bit_index <= 3'd0;
            code      <= MID_CODE;
            rep_en    <= 1'b0;
            track     <= 1'b0;
            test      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else if (en_rise) begin
            state     <= START;
            count     <= 3'd1;
            bit_index <= 3'd4;
            code      <= MID_CODE;
            rep_en    <= 1'b1;
            track     <= 1'b1;
            test      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else if (!en_sync[1] && state != IDLE && state != DONE) begin
            // Abort a search in progress and park at mid code.
            state     <= IDLE;
            count     <= 3'd0;
            code      <= MID_CODE;
            rep_en    <= 1'b0;
            track     <= 1'b0;
            test      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    if (count == START_CYCLES) begin
                        state <= TRIAL;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                TRIAL: begin
                    state <= HOLD;
                    track <= 1'b0;
                end

                HOLD: begin
                    state <= SAMPLE;
                end

                SAMPLE: begin
                    state <= TEST;
                    test  <= 1'b1;
                end

                TEST: begin
                    state  <= STROBE;
                    strobe <= 1'b1;
                end

                STROBE: begin
                    strobe          <= 1'b0;
                    test            <= 1'b0;
                    code[bit_index] <= cmp;
                    if (bit_index == 3'd0) begin
                        state  <= FINAL;
                        count  <= 3'd1;
                        rep_en <= 1'b0;
                    end else begin
                        state                  <= TRIAL;
                        track                  <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        code[bit_index - 3'd1] <= 1'b1;
                    end
                end

                FINAL: begin
                    if (count == FINAL_CYCLES) begin
                        state <= DONE;
                        done  <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Sampling phase
    // ------------------------------------------------------------------
    // sample is retimed to the falling edge, high from the middle of the
    // hold cycle to the middle of the sample cycle. It rises half a cycle
    // after track falls, and the storage switches are open half a cycle
    // before the test current starts.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b0;
        end else begin
            sample <= (state == HOLD) && en_sync[1];
        end
    end

endmodule
