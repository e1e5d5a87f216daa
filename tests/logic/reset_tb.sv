// Apurel logic reset testbench

`timescale 1ns / 1ps

module reset_tb;

    localparam int CASES = 4;
    localparam int WIDTH = 15;
    localparam int MAX_MESSAGES = 40;

    // Expect these outputs in reset (ACC WCLK WEL PA PB RDY ISO CLAMP_EN HDR_OFF)
    // Every predecoded line is low, so that no row can open during reset.
    localparam logic [WIDTH-1:0] RESET_VALUE = {1'b0, 1'b0, 1'b0, 4'b0000, 4'b0000,
                                                1'b0, 1'b1, 1'b0, 1'b0};

    // Instantiate one DUT per case, each starting with every register unknown
    logic [CASES-1:0] clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] cs;
    logic [CASES-1:0] we;
    logic [CASES-1:0] ret;
    logic [3:0]       a [CASES];
    wire  [WIDTH-1:0] outputs [CASES];

    string case_name [CASES];

    initial begin
        case_name[0] = "power-up with CLK low";
        case_name[1] = "power-up with CLK and inputs unknown";
        case_name[2] = "power-up with CLK high";
        case_name[3] = "reset during operation";
    end

    for (genvar i = 0; i < CASES; i++) begin : cases
        wire        ACC, WCLK, WEL, RDY, ISO, CLAMP_EN, HDR_OFF;
        wire [3:0]  PA, PB;

        apurel_logic dut (
            .CLK(clk[i]), .RST_N(rst_n[i]), .CS(cs[i]), .WE(we[i]), .A(a[i]),
            .RET(ret[i]), .ACC(ACC), .WCLK(WCLK), .WEL(WEL), .PA(PA), .PB(PB),
            .RDY(RDY), .ISO(ISO), .CLAMP_EN(CLAMP_EN), .HDR_OFF(HDR_OFF)
        );

        assign outputs[i] = {ACC, WCLK, WEL, PA, PB, RDY, ISO, CLAMP_EN, HDR_OFF};
    end

    integer seed = 7;
    integer failures = 0;
    integer messages = 0;
    integer reset_x_outputs = 0;
    logic [WIDTH-1:0] unknown_seen [CASES];
    logic [CASES-1:0] armed = '0;
    logic [CASES-1:0] done = '0;

    task automatic report(input string text);
        if (messages < MAX_MESSAGES)
            $display("FAIL t=%0.1f ns: %s", $realtime, text);
        messages = messages + 1;
    endtask

    // Check every case half a nanosecond after each grid point
    // Every output bit that is ever unknown after the first assertion of
    // reset is counted once per case.
    initial begin
        for (int i = 0; i < CASES; i++) unknown_seen[i] = '0;
        #0.5;
        forever begin
            for (int i = 0; i < CASES; i++) begin
                if (rst_n[i] === 1'b0) armed[i] = 1'b1;
                if (!armed[i]) continue;
                for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
                    if (outputs[i][bit_index] !== 1'b0 && outputs[i][bit_index] !== 1'b1
                            && !unknown_seen[i][bit_index]) begin
                        unknown_seen[i][bit_index] = 1'b1;
                        reset_x_outputs = reset_x_outputs + 1;
                        report($sformatf("%s: output bit %0d is %b", case_name[i], bit_index,
                                         outputs[i][bit_index]));
                    end
                end
                if (rst_n[i] === 1'b0 && outputs[i] !== RESET_VALUE) begin
                    failures = failures + 1;
                    report($sformatf("%s: outputs %b in reset, expected %b", case_name[i],
                                     outputs[i], RESET_VALUE));
                end
            end
            #1;
        end
    end

    // Toggle one clock on the 25 ns grid
    task automatic toggle_clock(input int i);
        #(25.0 - ($realtime - 25.0 * $floor($realtime / 25.0)));
        clk[i] = ~clk[i];
    endtask

    task automatic run_clock(input int i, input int cycles);
        repeat (2 * cycles) toggle_clock(i);
    endtask

    task automatic random_inputs(input int i);
        cs[i] = $random(seed);
        we[i] = $random(seed);
        a[i] = $random(seed);
    endtask

    // Power up with CLK held low
    initial begin
        clk[0] = 1'b0;
        cs[0] = 1'b1;
        we[0] = 1'b1;
        ret[0] = 1'b0;
        a[0] = 4'd6;
        #1 rst_n[0] = 1'b0;
        #80 rst_n[0] = 1'b1;
        repeat (20) begin
            run_clock(0, 1);
            #3 random_inputs(0);
        end
        done[0] = 1'b1;
    end

    // Power up with CLK and every input unknown
    initial begin
        #1 rst_n[1] = 1'b0;
        #39 clk[1] = 1'b0;
        run_clock(1, 5);
        #2 random_inputs(1);
        ret[1] = 1'b0;
        #20 rst_n[1] = 1'b1;
        repeat (20) begin
            run_clock(1, 1);
            #3 random_inputs(1);
        end
        done[1] = 1'b1;
    end

    // Power up with CLK high, reset asserted late
    initial begin
        clk[2] = 1'b1;
        cs[2] = 1'b1;
        we[2] = 1'b0;
        ret[2] = 1'b0;
        a[2] = 4'd9;
        #7 rst_n[2] = 1'b0;
        #53;
        run_clock(2, 2);
        #10 rst_n[2] = 1'b1;
        repeat (20) begin
            run_clock(2, 1);
            #3 random_inputs(2);
        end
        done[2] = 1'b1;
    end

    // Reset during a write, in retention, and with CLK stopped high
    initial begin
        clk[3] = 1'b0;
        cs[3] = 1'b0;
        we[3] = 1'b0;
        ret[3] = 1'b0;
        a[3] = 4'd0;
        #1 rst_n[3] = 1'b0;
        #30 rst_n[3] = 1'b1;
        run_clock(3, 4);

        cs[3] = 1'b1;
        we[3] = 1'b1;
        a[3] = 4'd13;
        run_clock(3, 1);
        toggle_clock(3);
        #5;
        $display("reset_tb: reset with ACC %b, WCLK %b", cases[3].ACC, cases[3].WCLK);
        rst_n[3] = 1'b0;
        run_clock(3, 2);
        toggle_clock(3);
        #10 rst_n[3] = 1'b1;

        cs[3] = 1'b0;
        run_clock(3, 3);
        ret[3] = 1'b1;
        run_clock(3, 6);
        $display("reset_tb: reset in retention with HDR_OFF %b", cases[3].HDR_OFF);
        #10 rst_n[3] = 1'b0;
        run_clock(3, 1);
        #10 ret[3] = 1'b0;
        rst_n[3] = 1'b1;
        run_clock(3, 4);

        cs[3] = 1'b1;
        toggle_clock(3);
        #5 rst_n[3] = 1'b0;
        $display("reset_tb: reset with CLK stopped high, ACC %b", cases[3].ACC);
        #100 rst_n[3] = 1'b1;
        toggle_clock(3);
        repeat (20) begin
            run_clock(3, 1);
            #3 random_inputs(3);
        end
        done[3] = 1'b1;
    end

    // Finish once every case has run
    initial begin
        wait (&done);
        #10;
        $display("reset_tb: %0d cases checked", CASES);
        $display("failures = %0d", failures);
        $display("reset_x_outputs = %0d", reset_x_outputs);
        $finish;
    end

    initial begin
        #100_000;
        $display("reset_tb: timeout");
        $fatal(1);
    end

endmodule
