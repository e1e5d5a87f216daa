// Apurel power-mode sequencer

module apurel_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic RET,
    output logic RDY,
    output logic ISO,
    output logic CLAMP_EN,
    output logic HDR_OFF
);

    // Encode the modes
    localparam logic [2:0] START  = 3'd0;
    localparam logic [2:0] ACTIVE = 3'd1;
    localparam logic [2:0] ENTRY  = 3'd2;
    localparam logic [2:0] RETAIN = 3'd3;
    localparam logic [2:0] WAKE   = 3'd4;

    logic [2:0] state;
    logic [1:0] step;

    // Step one edge at a time
    // RET is looked at only in ACTIVE and RETAIN, so a sequence that has
    // started always runs to its end before the request is sampled again.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= START;
            step     <= 2'd0;
            RDY      <= 1'b0;
            ISO      <= 1'b1;
            CLAMP_EN <= 1'b0;
            HDR_OFF  <= 1'b0;
        end else begin
            case (state)
                START: begin
                    step <= step + 2'd1;
                    if (step == 2'd1) begin
                        state <= ACTIVE;
                        step  <= 2'd0;
                        RDY   <= 1'b1;
                        ISO   <= 1'b0;
                    end
                end

                ACTIVE: begin
                    if (RET) begin
                        state <= ENTRY;
                        step  <= 2'd0;
                        RDY   <= 1'b0;
                    end
                end

                ENTRY: begin
                    step <= step + 2'd1;
                    case (step)
                        2'd0: ISO <= 1'b1;
                        2'd1: CLAMP_EN <= 1'b1;
                        default: begin
                            state   <= RETAIN;
                            step    <= 2'd0;
                            HDR_OFF <= 1'b1;
                        end
                    endcase
                end

                RETAIN: begin
                    if (!RET) begin
                        state   <= WAKE;
                        step    <= 2'd0;
                        HDR_OFF <= 1'b0;
                    end
                end

                WAKE: begin
                    step <= step + 2'd1;
                    if (step == 2'd2) begin
                        state    <= ACTIVE;
                        step     <= 2'd0;
                        CLAMP_EN <= 1'b0;
                        ISO      <= 1'b0;
                        RDY      <= 1'b1;
                    end
                end

                default: begin
                    state    <= START;
                    step     <= 2'd0;
                    RDY      <= 1'b0;
                    ISO      <= 1'b1;
                    CLAMP_EN <= 1'b0;
                    HDR_OFF  <= 1'b0;
                end
            endcase
        end
    end

endmodule
