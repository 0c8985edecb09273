// Self-checking bench of halic_tmc against a behavioural model of the key rules.
module halic_tmc_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime HALF_PERIOD = 10ns;     // 50 MHz tclk
    localparam logic [7:0] KEY = 8'hB2;
    localparam int RANDOM_STEPS = 4000;

    logic tclk = 1'b0;
    logic tdi = 1'b0;
    logic rst_n = 1'b1;
    wire  tm;

    halic_tmc dut (.tclk(tclk), .tdi(tdi), .rst_n(rst_n), .tm(tm));

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int unlocks = 0;
    int seed = 20251;

    // REFERENCE MODEL
    // Bits matched so far and the unlocked state, kept apart from the RTL's pointer.
    int  model_matched = 0;
    bit  model_tm = 1'b0;

    function automatic bit key_bit(int position);
        return (KEY >> (7 - position)) & 8'd1;
    endfunction

    task automatic model_clock(bit data);
        if (data == key_bit(model_matched)) begin
            model_matched++;
            if (model_matched == 8) begin
                model_matched = 0;
                if (!model_tm)
                    unlocks++;
                model_tm = 1'b1;
            end
        end else begin
            model_matched = 0;
            model_tm = 1'b0;
        end
    endtask

    task automatic model_reset();
        model_matched = 0;
        model_tm = 1'b0;
    endtask

    // CHECKS
    task automatic check_output(string where);
        checks++;
        if ($isunknown(tm)) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %0t %s: tm is %b", $time, where, tm);
        end else if (tm !== model_tm) begin
            failures++;
            $display("FAIL %0t %s: tm %b, model %b", $time, where, tm, model_tm);
        end
    endtask

    task automatic check_pointer(int expected, string where);
        checks++;
        if (model_matched != expected) begin
            failures++;
            $display("FAIL %0t %s: model pointer %0d, expected %0d", $time, where,
                     model_matched, expected);
        end
        checks++;
        if (dut.pointer !== expected[2:0]) begin
            failures++;
            $display("FAIL %0t %s: pointer %0d, expected %0d", $time, where, dut.pointer,
                     expected);
        end
    endtask

    task automatic check_tm(bit expected, string where);
        checks++;
        if (model_tm != expected) begin
            failures++;
            $display("FAIL %0t %s: model tm %b, expected %b", $time, where, model_tm, expected);
        end
        check_output(where);
    endtask

    // STIMULUS
    // tdi changes on the falling edge, half a period from the sampling edge.
    task automatic shift_bit(bit data, string where = "shift");
        tdi = data;
        #(HALF_PERIOD) tclk = 1'b1;
        model_clock(data);
        #1 check_output(where);
        #(HALF_PERIOD - 1ns) tclk = 1'b0;
    endtask

    task automatic shift_byte(logic [7:0] value, string where = "shift");
        for (int position = 7; position >= 0; position--)
            shift_bit(value[position], where);
    endtask

    // rst_n is pulsed, so that Icarus sees the falling edge.
    task automatic pulse_reset(realtime width = 3ns);
        #1 rst_n = 1'b0;
        model_reset();
        #1 check_output("during reset");
        #(width) rst_n = 1'b1;
        #1 check_output("after reset");
    endtask

    // A lone tclk edge outside any planned key.
    task automatic stray_edge(bit data);
        shift_bit(data, "stray edge");
    endtask

    // GLITCH MONITOR
    // In RTL tm may only move at a tclk rise or a reset fall.
    realtime last_edge = 0;
    always @(posedge tclk or negedge rst_n)
        last_edge = $realtime;
    always @(tm) begin
        if ($realtime > 0 && !$isunknown(tm)) begin
            checks++;
            if ($realtime != last_edge) begin
                failures++;
                $display("FAIL %0t: tm moved away from a tclk or rst_n edge", $time);
            end
        end
    end

    // DIRECTED SEQUENCES
    task automatic reset_test();
        #5 pulse_reset();
        checks++;
        if ($isunknown(tm) || $isunknown(dut.pointer)) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %0t: unknown state after reset (tm %b, pointer %b)", $time, tm,
                     dut.pointer);
        end
        check_pointer(0, "reset");
    endtask

    // Case S4: a mistaken key, a reset, the correct key, and tm high.
    task automatic mistaken_key_then_reset();
        shift_byte(8'b1011_0001, "mistaken key");
        check_pointer(1, "mistaken key");
        check_tm(1'b0, "mistaken key");
        repeat (3) begin
            shift_byte(KEY, "key after a mistaken key");
            check_pointer(2, "key after a mistaken key");
            check_tm(1'b0, "key after a mistaken key");
        end
        pulse_reset();
        shift_byte(KEY, "key after reset");
        check_tm(1'b1, "key after reset");
        check_pointer(0, "key after reset");
    endtask

    task automatic stray_edge_test();
        pulse_reset();
        stray_edge(1'b1);
        check_pointer(1, "stray edge");
        shift_byte(KEY, "key after a stray edge");
        check_tm(1'b0, "key after a stray edge");
        pulse_reset();
        shift_byte(KEY, "key after a stray edge and reset");
        check_tm(1'b1, "key after a stray edge and reset");

        // in test mode a stray edge with tdi high passes as the first bit of a key
        stray_edge(1'b1);
        check_tm(1'b1, "stray edge with tdi high in test mode");
        check_pointer(1, "stray edge with tdi high in test mode");
        stray_edge(1'b1);
        check_tm(1'b0, "second stray edge in test mode");
        check_pointer(0, "second stray edge in test mode");
    endtask

    task automatic test_mode_test();
        pulse_reset();
        shift_byte(KEY, "unlock");
        check_tm(1'b1, "unlock");
        repeat (2) begin
            shift_byte(KEY, "key again in test mode");
            check_tm(1'b1, "key again in test mode");
            check_pointer(0, "key again in test mode");
        end

        // wrong fourth bit: tm falls on that edge and the bit is not a first bit
        for (int position = 7; position > 4; position--)
            shift_bit(KEY[position], "test mode");
        check_tm(1'b1, "part of the key in test mode");
        shift_bit(~KEY[4], "wrong bit in test mode");
        check_tm(1'b0, "wrong bit in test mode");
        check_pointer(0, "wrong bit in test mode");

        // a wrong bit that equals the key's first bit is still not taken as one
        pulse_reset();
        shift_byte(KEY, "unlock");
        shift_bit(KEY[7], "test mode");
        shift_bit(~KEY[6], "wrong bit equal to the first bit");
        check_tm(1'b0, "wrong bit equal to the first bit");
        check_pointer(0, "wrong bit equal to the first bit");
        shift_byte(KEY, "key after a wrong bit");
        check_tm(1'b1, "key after a wrong bit");
    endtask

    task automatic reset_during_key_test();
        pulse_reset();
        for (int position = 7; position > 2; position--)
            shift_bit(KEY[position], "part of a key");
        check_pointer(5, "part of a key");
        pulse_reset();
        check_pointer(0, "reset during a key");
        shift_byte(KEY, "key after a reset during a key");
        check_tm(1'b1, "key after a reset during a key");

        // reset while tclk is high, away from any edge
        #(HALF_PERIOD) tclk = 1'b1;
        model_clock(tdi);
        #3 pulse_reset();
        check_tm(1'b0, "reset with tclk high");
        #(HALF_PERIOD - 9ns) tclk = 1'b0;
    endtask

    // RANDOM SEQUENCES
    // Keys, parts of keys, random bits and resets at random points in the cycle.
    function automatic int random_below(int limit);
        int unsigned draw;
        draw = $urandom(seed);
        return draw % limit;
    endfunction

    task automatic random_test();
        int choice;
        int length;

        pulse_reset();
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = random_below(100);
            if (choice < 45) begin
                shift_byte(KEY, "random key");
            end else if (choice < 65) begin
                length = 1 + random_below(7);
                for (int position = 7; position > 7 - length; position--)
                    shift_bit(KEY[position], "random part of a key");
                shift_bit(~KEY[7 - length], "random wrong bit");
            end else if (choice < 90) begin
                shift_bit(random_below(2), "random bit");
            end else if (choice < 97) begin
                pulse_reset(1ns + random_below(8) * 1ns);
            end else begin
                #(HALF_PERIOD) tclk = 1'b1;
                model_clock(tdi);
                #2 pulse_reset();
                #(HALF_PERIOD - 9ns) tclk = 1'b0;
            end
        end
    endtask

    // RUN
    initial begin
        reset_test();
        mistaken_key_then_reset();
        stray_edge_test();
        test_mode_test();
        reset_during_key_test();
        random_test();

        checks++;
        if (unlocks < 100) begin
            failures++;
            $display("FAIL: random sequences unlocked test mode only %0d times", unlocks);
        end

        $display("unlocks = %0d", unlocks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
