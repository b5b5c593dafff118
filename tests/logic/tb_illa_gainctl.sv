// ILLA gain control self-check

`timescale 1ns / 1ps

module tb_illa_gainctl;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain = 2'b00;
    logic [2:0] sel;
    int         failures = 0;
    int         overlap_cycles = 0;
    bit         running = 1'b0;

    illa_gainctl dut (.clk(clk), .rst_n(rst_n), .gain(gain), .sel(sel));

    always #10 clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    // Check every cycle once out of reset
    always @(posedge clk) begin
        #1;
        if (running && rst_n) begin
            if ($isunknown(sel))
                fail($sformatf("sel unknown (%b)", sel));
            else if (sel == 3'b000)
                fail("sel all zero");
            else if ($countones(sel) == 3)
                fail("all three taps on");
            if ($countones(sel) == 2) begin
                overlap_cycles++;
                if (overlap_cycles > 1)
                    fail("two taps on for more than one cycle");
            end else begin
                overlap_cycles = 0;
            end
        end
    end

    // Change gain just after an edge
    task automatic set_gain(input logic [1:0] code);
        @(posedge clk);
        #2 gain = code;
    endtask

    // Hold a code for one edge only
    task automatic pulse_gain(input logic [1:0] code, input logic [1:0] final_code);
        set_gain(code);
        set_gain(final_code);
    endtask

    // Compare the run of distinct sel values with the expected one
    task automatic expect_sequence(input string name, input string expected, input int cycles);
        logic [2:0] last;
        string seen;
        last = sel;
        seen = $sformatf("%b", sel);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (sel !== last)
                seen = {seen, " ", $sformatf("%b", sel)};
            last = sel;
        end
        if (seen != expected)
            fail($sformatf("%s: sel went through %s, expected %s", name, seen, expected));
        else
            $display("ok   %s", name);
    endtask

    task automatic check_reset(input string name);
        #3 rst_n = 1'b0;
        #1;
        if (sel !== 3'b001)
            fail($sformatf("%s: sel = %b 1 ns after rst_n fell", name, sel));
        else
            $display("ok   %s", name);
    endtask

    initial begin
        // Assert reset before the first edge
        $timeformat(-9, 1, " ns", 0);
        #1 rst_n = 1'b0;
        #1;
        if (sel !== 3'b001)
            fail($sformatf("sel = %b during reset", sel));
        else
            $display("ok   reset before the first clock edge");
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        running = 1'b1;
        expect_sequence("reset release holds 0 dB", "001", 10);

        // Step through the codes
        set_gain(2'b01);
        expect_sequence("00 to 01", "001 011 010", 10);
        set_gain(2'b10);
        expect_sequence("01 to 10", "010 110 100", 10);
        set_gain(2'b11);
        expect_sequence("10 to 11 keeps 12 dB", "100", 10);
        set_gain(2'b00);
        expect_sequence("11 to 00", "100 101 001", 10);

        // Reject one-cycle codes
        pulse_gain(2'b10, 2'b00);
        expect_sequence("one-cycle 10 rejected", "001", 10);
        set_gain(2'b01);
        expect_sequence("00 to 01 again", "001 011 010", 10);
        pulse_gain(2'b11, 2'b10);
        expect_sequence("01 to 10 through 11", "010 110 100", 10);
        pulse_gain(2'b00, 2'b01);
        expect_sequence("10 to 01 through 00", "100 110 010", 10);

        // Assert reset between edges
        set_gain(2'b10);
        repeat (10) @(posedge clk);
        #1;
        if (sel !== 3'b100)
            fail($sformatf("sel = %b before reset, expected 100", sel));
        check_reset("reset at 12 dB");
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        expect_sequence("12 dB reapplied after reset", "001 101 100", 10);

        $display("logic_failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "illa_gainctl self-check failed");
        $finish;
    end

endmodule
