// Apurel logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 25.0;
    localparam int GROUPS = 9;
    localparam int ACC_GROUP = 0;
    localparam int WCLK_GROUP = 1;
    localparam int MAX_MESSAGES = 40;

    localparam int START = 0;
    localparam int ACTIVE = 1;
    localparam int ENTRY = 2;
    localparam int RETAIN = 3;
    localparam int WAKE = 4;

    // Connect the DUT
    logic        CLK = 1'b0;
    logic        RST_N;
    logic        CS = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic        RET = 1'b0;
    logic        clock_run = 1'b1;

    wire         ACC, WCLK, WEL, RDY, ISO, CLAMP_EN, HDR_OFF;
    wire  [3:0]  PA, PB;

    apurel_logic dut (
        .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .RET(RET),
        .ACC(ACC), .WCLK(WCLK), .WEL(WEL), .PA(PA), .PB(PB),
        .RDY(RDY), .ISO(ISO), .CLAMP_EN(CLAMP_EN), .HDR_OFF(HDR_OFF)
    );

    integer seed = 1;
    integer failures = 0;
    integer messages = 0;
    integer cycle = 0;

    // Generate the clock
    // The clock is stopped only while it is low, so every edge stays on the
    // 25 ns grid and the 1 ns sampler never lands on an edge.
    always #(HALF_PERIOD) begin
        if (clock_run)
            CLK = ~CLK;
        else
            CLK = 1'b0;
    end

    // Model the expected outputs
    integer      mode;
    integer      step;
    logic        model_rdy, model_iso, model_clamp, model_hdr;
    logic        model_wel;
    logic [3:0]  model_address;
    logic        model_rows_enabled;
    logic        model_accepted;
    logic        model_written;
    logic        rdy_before_edge;
    integer      accepted_count = 0;
    integer      written_count = 0;
    integer      read_count = 0;
    integer      entry_count = 0;
    integer      wake_count = 0;
    realtime     posedge_time = -1.0;
    realtime     negedge_time = -1.0;
    realtime     reset_time = -1.0;

    task automatic model_reset;
        mode = START;
        step = 0;
        model_rdy = 1'b0;
        model_iso = 1'b1;
        model_clamp = 1'b0;
        model_hdr = 1'b0;
        model_wel = 1'b0;
        model_address = 4'd0;
        model_rows_enabled = 1'b0;
        model_accepted = 1'b0;
        model_written = 1'b0;
        rdy_before_edge = 1'b0;
    endtask

    initial model_reset();

    always @(negedge RST_N) begin
        reset_time = $realtime;
        model_reset();
    end

    always @(negedge CLK) negedge_time = $realtime;

    always @(posedge CLK) begin
        posedge_time = $realtime;
        if (RST_N === 1'b1) begin
            cycle = cycle + 1;

            // Accept the access against RDY before this edge
            rdy_before_edge = model_rdy;
            model_accepted = CS && model_rdy;
            model_written = model_accepted && WE;
            if (model_accepted) begin
                accepted_count = accepted_count + 1;
                model_address = A;
                model_rows_enabled = 1'b1;
                model_wel = WE;
                if (WE)
                    written_count = written_count + 1;
                else
                    read_count = read_count + 1;
            end

            // Step the power-mode table
            case (mode)
                START: begin
                    step = step + 1;
                    if (step == 2) begin
                        model_rdy = 1'b1;
                        model_iso = 1'b0;
                        mode = ACTIVE;
                    end
                end
                ACTIVE: if (RET) begin
                    model_rdy = 1'b0;
                    mode = ENTRY;
                    step = 0;
                    entry_count = entry_count + 1;
                end
                ENTRY: begin
                    step = step + 1;
                    if (step == 1) model_iso = 1'b1;
                    if (step == 2) model_clamp = 1'b1;
                    if (step == 3) begin
                        model_hdr = 1'b1;
                        mode = RETAIN;
                    end
                end
                RETAIN: if (!RET) begin
                    model_hdr = 1'b0;
                    mode = WAKE;
                    step = 0;
                    wake_count = wake_count + 1;
                end
                WAKE: begin
                    step = step + 1;
                    if (step == 3) begin
                        model_clamp = 1'b0;
                        model_iso = 1'b0;
                        model_rdy = 1'b1;
                        mode = ACTIVE;
                    end
                end
            endcase
        end
    end

    // Pack outputs into comparable groups
    function automatic logic [15:0] dut_group(int group);
        case (group)
            0: return {15'd0, ACC};
            1: return {15'd0, WCLK};
            2: return {15'd0, WEL};
            3: return {12'd0, PA};
            4: return {12'd0, PB};
            5: return {15'd0, RDY};
            6: return {15'd0, ISO};
            7: return {15'd0, CLAMP_EN};
            default: return {15'd0, HDR_OFF};
        endcase
    endfunction

    function automatic logic [15:0] model_group(int group);
        case (group)
            0: return {15'd0, CLK & model_accepted};
            1: return {15'd0, CLK & model_written};
            2: return {15'd0, model_wel};
            3: return {12'd0, model_rows_enabled ? 4'd1 << model_address[1:0] : 4'd0};
            4: return {12'd0, model_rows_enabled ? 4'd1 << model_address[3:2] : 4'd0};
            5: return {15'd0, model_rdy};
            6: return {15'd0, model_iso};
            7: return {15'd0, model_clamp};
            default: return {15'd0, model_hdr};
        endcase
    endfunction

    function automatic string group_name(int group);
        case (group)
            0: return "ACC";
            1: return "WCLK";
            2: return "WEL";
            3: return "PA";
            4: return "PB";
            5: return "RDY";
            6: return "ISO";
            7: return "CLAMP_EN";
            default: return "HDR_OFF";
        endcase
    endfunction

    task automatic fail(input string text);
        failures = failures + 1;
        if (messages < MAX_MESSAGES)
            $display("FAIL t=%0.1f ns cycle %0d: %s", $realtime, cycle, text);
        else if (messages == MAX_MESSAGES)
            $display("FAIL further messages suppressed");
        messages = messages + 1;
    endtask

    // Record the time of every output change
    logic    changed [GROUPS];
    realtime change_time [GROUPS];
    integer  acc_rises = 0;
    integer  wclk_rises = 0;

    initial for (int g = 0; g < GROUPS; g++) changed[g] = 1'b0;

    always @(ACC) begin changed[0] = 1'b1; change_time[0] = $realtime; end
    always @(WCLK) begin changed[1] = 1'b1; change_time[1] = $realtime; end
    always @(WEL) begin changed[2] = 1'b1; change_time[2] = $realtime; end
    always @(PA) begin changed[3] = 1'b1; change_time[3] = $realtime; end
    always @(PB) begin changed[4] = 1'b1; change_time[4] = $realtime; end
    always @(RDY) begin changed[5] = 1'b1; change_time[5] = $realtime; end
    always @(ISO) begin changed[6] = 1'b1; change_time[6] = $realtime; end
    always @(CLAMP_EN) begin changed[7] = 1'b1; change_time[7] = $realtime; end
    always @(HDR_OFF) begin changed[8] = 1'b1; change_time[8] = $realtime; end
    always @(posedge ACC) acc_rises = acc_rises + 1;
    always @(posedge WCLK) wclk_rises = wclk_rises + 1;

    // Check every output half a nanosecond after each grid point
    logic [15:0] model_previous [GROUPS];
    integer      failed_cycle [GROUPS];
    logic        checking = 1'b0;

    initial for (int g = 0; g < GROUPS; g++) failed_cycle[g] = -1;

    task automatic check_outputs;
        logic [15:0] expected, actual;
        bit at_edge, at_fall, at_reset;

        for (int g = 0; g < GROUPS; g++) begin
            expected = model_group(g);
            actual = dut_group(g);

            // Compare against the model once a cycle at most
            if (actual !== expected && failed_cycle[g] != cycle) begin
                failed_cycle[g] = cycle;
                fail($sformatf("%s is %h, model %h", group_name(g), actual, expected));
            end

            // Check when and why the output moved
            if (changed[g]) begin
                at_edge = change_time[g] == posedge_time;
                at_fall = change_time[g] == negedge_time;
                at_reset = change_time[g] == reset_time;
                if (!at_reset) begin
                    if (expected === model_previous[g])
                        fail($sformatf("%s toggled at %0.3f ns with no change in the model",
                                       group_name(g), change_time[g]));
                    else if ((g == ACC_GROUP || g == WCLK_GROUP) && !(expected ? at_edge : at_fall))
                        fail($sformatf("%s moved at %0.3f ns, off the CLK edge", group_name(g),
                                       change_time[g]));
                    else if (g != ACC_GROUP && g != WCLK_GROUP && !at_edge)
                        fail($sformatf("%s moved at %0.3f ns, off the rising CLK edge",
                                       group_name(g), change_time[g]));
                    if (g <= 4 && at_edge && !rdy_before_edge)
                        fail($sformatf("%s toggled toward the array while RDY was low",
                                       group_name(g)));
                end
                changed[g] = 1'b0;
            end
            model_previous[g] = expected;
        end

        // Check the predecode and the access and write pulse counts
        // From reset to the first access every predecoded line must be low, so
        // that a reset in the middle of an access opens no row.
        if (model_rows_enabled && (!$onehot(PA) || !$onehot(PB)))
            fail($sformatf("PA %b or PB %b is not one-hot", PA, PB));
        if (!model_rows_enabled && (PA !== 4'd0 || PB !== 4'd0))
            fail($sformatf("PA %b or PB %b is not low before the first access", PA, PB));
        if (acc_rises != accepted_count && failed_cycle[ACC_GROUP] != cycle) begin
            failed_cycle[ACC_GROUP] = cycle;
            fail($sformatf("%0d ACC pulses for %0d accepted accesses", acc_rises, accepted_count));
        end
        if (wclk_rises != written_count && failed_cycle[WCLK_GROUP] != cycle) begin
            failed_cycle[WCLK_GROUP] = cycle;
            fail($sformatf("%0d WCLK pulses for %0d accepted writes", wclk_rises, written_count));
        end
    endtask

    initial begin
        #0.5;
        forever begin
            if (checking) check_outputs();
            else for (int g = 0; g < GROUPS; g++) begin
                changed[g] = 1'b0;
                model_previous[g] = model_group(g);
            end
            #1;
        end
    end

    // Drive one cycle of inputs
    // Called at a rising edge. The final values are applied at a random time
    // inside the cycle, at least 2 ns from either edge, and may be preceded by
    // junk on every input, so CS and RET also move in both clock phases.
    task automatic drive(input logic cs_value, input logic we_value, input logic [3:0] a_value,
                         input logic ret_value, input bit junk);
        integer offset, width;
        offset = 2 + {$random(seed)} % 40;
        #(offset);
        if (junk) begin
            CS = ~cs_value;
            RET = ~ret_value;
            WE = $random(seed);
            A = $random(seed);
            width = 1 + {$random(seed)} % (46 - offset);
            #(width);
        end
        CS = cs_value;
        WE = we_value;
        A = a_value;
        RET = ret_value;
        @(posedge CLK);
    endtask

    task automatic idle(input integer cycles, input logic ret_value);
        repeat (cycles) drive(1'b0, $random(seed), $random(seed), ret_value, 1'b1);
    endtask

    task automatic write_word(input logic [3:0] address);
        drive(1'b1, 1'b1, address, 1'b0, {$random(seed)} % 2);
    endtask

    task automatic read_word(input logic [3:0] address);
        drive(1'b1, 1'b0, address, 1'b0, {$random(seed)} % 2);
    endtask

    task automatic random_cycle(input integer ret_odds);
        drive({$random(seed)} % 3 != 0, $random(seed), $random(seed),
              {$random(seed)} % ret_odds == 0, {$random(seed)} % 2);
    endtask

    // Assert reset a given time after the current edge
    task automatic pulse_reset(input integer delay, input integer hold_cycles);
        #(delay);
        RST_N = 1'b0;
        $display("reset asserted at %0.1f ns (CLK %b, ACC %b)", $realtime, CLK, ACC);
        repeat (hold_cycles) @(posedge CLK);
        #(10 + {$random(seed)} % 30);
        RST_N = 1'b1;
        @(posedge CLK);
    endtask

    // Run the scenarios
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("logic_tb: seed %0d", seed);

        // Power up in reset with CS requested during the start-up cycles
        #1 RST_N = 1'b0;
        @(posedge CLK);
        @(posedge CLK);
        checking = 1'b1;
        #(12);
        RST_N = 1'b1;
        @(posedge CLK);
        repeat (3) drive(1'b1, 1'b1, 4'd5, 1'b0, 1'b1);
        $display("start-up done at cycle %0d, RDY %b", cycle, RDY);

        // Write and read back every row
        for (int row = 0; row < 16; row++) write_word(row);
        for (int row = 15; row >= 0; row--) read_word(row);
        idle(3, 1'b0);
        $display("rows written and read at cycle %0d", cycle);

        // Enter retention with an access at the entry edge
        drive(1'b1, 1'b1, 4'd9, 1'b1, 1'b1);
        repeat (6) drive(1'b1, $random(seed), $random(seed), 1'b1, 1'b1);

        // Stop the clock in retention
        #(10);
        clock_run = 1'b0;
        CS = 1'b1;
        #(300);
        A = 4'd3;
        WE = 1'b1;
        #(200);
        clock_run = 1'b1;
        @(posedge CLK);
        $display("retention with the clock stopped at cycle %0d, HDR_OFF %b", cycle, HDR_OFF);

        // Wake with accesses requested during the wait
        repeat (5) drive(1'b1, 1'b1, $random(seed), 1'b0, 1'b1);
        read_word(4'd9);
        $display("woken at cycle %0d, RDY %b", cycle, RDY);

        // Drop RET during entry and raise it during wake
        drive(1'b0, 1'b0, 4'd0, 1'b1, 1'b0);
        drive(1'b1, 1'b0, 4'd1, 1'b0, 1'b1);
        repeat (4) drive(1'b1, 1'b1, $random(seed), 1'b0, 1'b1);
        drive(1'b1, 1'b0, 4'd2, 1'b1, 1'b1);
        repeat (2) drive(1'b1, 1'b0, 4'd3, 1'b0, 1'b1);
        repeat (6) drive(1'b1, 1'b1, $random(seed), 1'b0, 1'b1);
        $display("interrupted sequences done at cycle %0d", cycle);

        // Pulse RET for single cycles
        repeat (40) random_cycle(4);

        // Reset during an access
        drive(1'b1, 1'b1, 4'd7, 1'b0, 1'b0);
        pulse_reset(10, 2);
        repeat (40) random_cycle(6);

        // Run random traffic with rare retention requests
        repeat (3000) random_cycle(40);
        pulse_reset(3 + {$random(seed)} % 44, 1);
        repeat (1000) random_cycle(25);

        $display("cycles = %0d", cycle);
        $display("accepted accesses = %0d (writes %0d, reads %0d)", accepted_count, written_count,
                 read_count);
        $display("entries = %0d, wakes = %0d", entry_count, wake_count);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(50_000_000);
        $display("logic_tb: timeout");
        $fatal(1);
    end

endmodule
