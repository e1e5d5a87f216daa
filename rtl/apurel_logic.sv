// Apurel logic top

module apurel_clock_gate (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic GCLK
);

    logic enable_latched;

`ifdef SYNTHESIS
    // Instantiate the latch and the AND as kit cells
    // The latch needs a reset so that GCLK is known when reset is asserted
    // with CLK high, which rules out dlclkp. Fixed cells also keep abc from
    // restructuring the gate.
    sky130_fd_sc_hd__dlrtn_1 u_latch (
        .D(EN),
        .GATE_N(CLK),
        .RESET_B(RST_N),
        .Q(enable_latched)
    );

    // Size the AND for its load
    // A gate drives at most nine flop clocks and a port, so a 4x AND spent
    // most of its charge on itself.
    sky130_fd_sc_hd__and2_1 u_and (
        .A(CLK),
        .B(enable_latched),
        .X(GCLK)
    );
`else
    // Hold the enable while CLK is high
    always_latch begin
        if (!RST_N)
            enable_latched = 1'b0;
        else if (!CLK)
            enable_latched = EN;
    end

    assign GCLK = CLK & enable_latched;
`endif

endmodule

module apurel_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic        RET,
    output logic        ACC,
    output logic        WCLK,
    output logic        WEL,
    output logic [3:0]  PA,
    output logic [3:0]  PB,
    output logic        RDY,
    output logic        ISO,
    output logic        CLAMP_EN,
    output logic        HDR_OFF
);

    logic       sequence_clock;
    logic       sequence_step;
    logic [3:0] address;
    logic       rows_enabled;

    // Clock the sequencer only where an edge can move it
    // RDY is high only in the active state and HDR_OFF only in retention, and
    // in those two states only a change of RET is looked at. Every other state
    // steps at each edge. The sequencer's nine flops drew about a third of the
    // logic's charge in a read cycle on the free clock.
    assign sequence_step = RDY ? RET : (HDR_OFF ? !RET : 1'b1);

    apurel_clock_gate u_sequence_gate (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(sequence_step),
        .GCLK(sequence_clock)
    );

    // Sequence the power modes
    apurel_seq u_seq (
        .CLK(sequence_clock),
        .RST_N(RST_N),
        .RET(RET),
        .RDY(RDY),
        .ISO(ISO),
        .CLAMP_EN(CLAMP_EN),
        .HDR_OFF(HDR_OFF)
    );

    // Gate the clock for accesses and for writes
    // WCLK closes the write data latches in the columns. It rises with CLK at
    // every accepted write, and the control block keeps them closed from
    // there until WDE falls.
    apurel_clock_gate u_access_gate (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(CS & RDY),
        .GCLK(ACC)
    );

    apurel_clock_gate u_write_gate (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(CS & WE & RDY),
        .GCLK(WCLK)
    );

    // Register address and write enable
    always_ff @(posedge ACC or negedge RST_N) begin
        if (!RST_N) begin
            address <= 4'd0;
            WEL     <= 1'b0;
        end else begin
            address <= A;
            WEL     <= WE;
        end
    end

    // Hold every predecoded line low from reset to the next access
    // RST_N can fall while the control block still holds ACT high, and the
    // cleared address would then open row 0. With PA and PB low the open row
    // closes, and none opens again until ACC registers a new address.
    // D takes RST_N, which is high at every rise of ACC, instead of a
    // constant. A constant maps to a conb_1 tie cell, and the SPICE writer
    // rejects the cell's open LO output.
    always_ff @(posedge ACC or negedge RST_N) begin
        if (!RST_N)
            rows_enabled <= 1'b0;
        else
            rows_enabled <= RST_N;
    end

    // Predecode the row address
    assign PA = rows_enabled ? 4'd1 << address[1:0] : 4'd0;
    assign PB = rows_enabled ? 4'd1 << address[3:2] : 4'd0;

endmodule
