// Self-checking bench of halic_tmc against a behavioural model of the key and trim rules.
module halic_tmc_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime HALF_PERIOD = 10ns;     // 50 MHz tclk
    localparam logic [7:0] KEY = 8'hB2;
    localparam logic [7:0] TRIM_KEY = 8'hB5;
    localparam int RANDOM_STEPS = 6000;

    logic       tclk = 1'b0;
    logic       tdi = 1'b0;
    logic       rst_n = 1'b1;
    logic [5:0] fuse = 6'd0;
    wire        tm;
    wire  [5:0] trim;

    halic_tmc dut (.tclk(tclk), .tdi(tdi), .rst_n(rst_n), .trim_fuse(fuse), .tm(tm), .trim(trim));

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int unlocks = 0;
    int loads = 0;
    int seed = 20251;

    // REFERENCE MODEL
    // Key bits matched so far, which key they still fit, the code bits of a load and the
    // applied trial code, kept apart from the RTL's registers.
    int       model_matched = 0;
    bit       model_fits_key = 1'b1;        // the matched bits are the start of KEY
    bit       model_fits_trim_key = 1'b0;   // and of TRIM_KEY, which counts in test mode only
    bit       model_loading = 1'b0;     // TRIM_KEY matched, code bits follow
    int       model_code_bits = 0;
    bit [5:0] model_pending = 6'd0;
    bit [5:0] model_trial = 6'd0;
    bit       model_trial_valid = 1'b0;
    bit       model_tm = 1'b0;

    function automatic bit key_bit(logic [7:0] value, int position);
        return (value >> (7 - position)) & 8'd1;
    endfunction

    // Offset binary: fuse code 0 is trim code 32.
    function automatic bit [5:0] fused_code(bit [5:0] value);
        return (int'(value) + 32) % 64;
    endfunction

    function automatic bit [5:0] model_trim();
        return model_trial_valid ? model_trial : fused_code(fuse);
    endfunction

    function automatic int model_pointer();
        return model_loading ? 8 + model_code_bits : model_matched;
    endfunction

    task automatic model_clear();
        model_matched = 0;
        model_fits_key = 1'b1;
        model_fits_trim_key = 1'b0;
        model_loading = 1'b0;
        model_code_bits = 0;
        model_trial_valid = 1'b0;
        model_tm = 1'b0;
    endtask

    task automatic model_clock(bit data);
        if (model_loading) begin
            model_pending = {model_pending[4:0], data};
            model_code_bits++;
            if (model_code_bits == 6) begin
                model_loading = 1'b0;
                model_code_bits = 0;
                model_trial = model_pending;
                model_trial_valid = 1'b1;
                loads++;
            end
            return;
        end

        if (model_matched == 0) begin
            model_fits_key = 1'b1;
            model_fits_trim_key = model_tm;
        end
        model_fits_key &= data == key_bit(KEY, model_matched);
        model_fits_trim_key &= data == key_bit(TRIM_KEY, model_matched);
        if (!model_fits_key && !model_fits_trim_key) begin
            model_clear();
            return;
        end

        model_matched++;
        if (model_matched == 8) begin
            model_matched = 0;
            if (model_fits_key) begin
                if (!model_tm)
                    unlocks++;
                model_tm = 1'b1;
            end else begin
                model_loading = 1'b1;
            end
        end
    endtask

    task automatic model_reset();
        model_clear();
    endtask

    // CHECKS
    task automatic check_output(string where);
        checks++;
        if ($isunknown(tm) || $isunknown(trim)) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %0t %s: tm is %b, trim is %b", $time, where, tm, trim);
            return;
        end
        if (tm !== model_tm) begin
            failures++;
            $display("FAIL %0t %s: tm %b, model %b", $time, where, tm, model_tm);
        end
        checks++;
        if (trim !== model_trim()) begin
            failures++;
            $display("FAIL %0t %s: trim %0d, model %0d", $time, where, trim, model_trim());
        end
    endtask

    task automatic check_pointer(int expected, string where);
        checks++;
        if (model_pointer() != expected) begin
            failures++;
            $display("FAIL %0t %s: model pointer %0d, expected %0d", $time, where,
                     model_pointer(), expected);
        end
        checks++;
        if (dut.pointer !== expected[3:0]) begin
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

    task automatic check_trim(bit [5:0] expected, string where);
        checks++;
        if (model_trim() != expected) begin
            failures++;
            $display("FAIL %0t %s: model trim %0d, expected %0d", $time, where, model_trim(),
                     expected);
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

    // The first five code bits leave trim alone, and the sixth applies the code.
    task automatic shift_code(bit [5:0] value, bit [5:0] previous, string where = "code");
        for (int position = 5; position > 0; position--) begin
            shift_bit(value[position], where);
            check_trim(previous, {where, ", part of the code"});
        end
        shift_bit(value[0], where);
        check_trim(value, {where, ", sixth bit"});
    endtask

    // rst_n is pulsed, so that Icarus sees the falling edge.
    task automatic pulse_reset(realtime width = 3ns);
        #1 rst_n = 1'b0;
        model_reset();
        #1 check_output("during reset");
        #(width) rst_n = 1'b1;
        #1 check_output("after reset");
    endtask

    // The fuses are static in the part, so the bench changes them only between sequences.
    realtime last_fuse_change = 0;
    task automatic set_fuse(bit [5:0] value);
        #1 last_fuse_change = $realtime;
        fuse = value;
        #1 check_output("fuse change");
    endtask

    // A lone tclk edge outside any planned key.
    task automatic stray_edge(bit data);
        shift_bit(data, "stray edge");
    endtask

    // GLITCH MONITORS
    // In RTL tm may only move at a tclk rise or a reset fall, and trim also at a fuse change.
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
    always @(trim) begin
        if ($realtime > 0 && !$isunknown(trim)) begin
            checks++;
            if ($realtime != last_edge && $realtime != last_fuse_change) begin
                failures++;
                $display("FAIL %0t: trim moved away from a tclk, rst_n or fuse edge", $time);
            end
        end
    end

    // DIRECTED SEQUENCES
    task automatic reset_test();
        #5 pulse_reset();
        checks++;
        if ($isunknown(tm) || $isunknown(trim) || $isunknown(dut.pointer)) begin
            unknown_outputs++;
            failures++;
            $display("FAIL %0t: unknown state after reset (tm %b, trim %b, pointer %b)", $time,
                     tm, trim, dut.pointer);
        end
        check_pointer(0, "reset");
        check_trim(6'd32, "blank fuses after reset");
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

    // TRIM SEQUENCES
    task automatic trim_key_outside_test_mode();
        pulse_reset();
        shift_byte(TRIM_KEY, "trim key outside test mode");
        check_tm(1'b0, "trim key outside test mode");
        check_trim(fused_code(fuse), "trim key outside test mode");
        check_pointer(1, "trim key outside test mode");
        for (int position = 5; position >= 0; position--)
            shift_bit(position[0], "code outside test mode");
        check_tm(1'b0, "code outside test mode");
        check_trim(fused_code(fuse), "code outside test mode");
    endtask

    // A load, a first key that keeps it, a second load that holds the first code until its own
    // sixth bit, and the single 0 bit that ends test mode.
    task automatic load_test(bit [5:0] fuse_value, bit [5:0] first, bit [5:0] second);
        set_fuse(fuse_value);
        pulse_reset();
        check_trim(fused_code(fuse_value), "fuses after reset");
        shift_byte(KEY, "unlock before a load");
        check_trim(fused_code(fuse_value), "unlock before a load");

        shift_byte(TRIM_KEY, "trim key");
        check_tm(1'b1, "trim key");
        check_pointer(8, "trim key");
        check_trim(fused_code(fuse_value), "trim key");
        shift_code(first, fused_code(fuse_value), "first load");
        check_pointer(0, "first load");
        check_tm(1'b1, "first load");

        shift_byte(KEY, "key after a load");
        check_tm(1'b1, "key after a load");
        check_trim(first, "key after a load");

        shift_byte(TRIM_KEY, "second trim key");
        check_trim(first, "second trim key");
        shift_code(second, first, "second load");
        check_pointer(0, "second load");

        shift_bit(1'b0, "single 0 bit after a load");
        check_tm(1'b0, "single 0 bit after a load");
        check_trim(fused_code(fuse_value), "single 0 bit after a load");
        check_pointer(0, "single 0 bit after a load");

        shift_byte(TRIM_KEY, "trim key after the exit");
        check_tm(1'b0, "trim key after the exit");
        check_trim(fused_code(fuse_value), "trim key after the exit");
    endtask

    task automatic reset_during_load_test();
        pulse_reset();
        shift_byte(KEY, "unlock");
        shift_byte(TRIM_KEY, "trim key");
        shift_code(6'd5, fused_code(fuse), "load before a reset");
        shift_byte(TRIM_KEY, "trim key before a reset");
        for (int position = 5; position > 2; position--)
            shift_bit(position[0], "part of a code");
        check_pointer(11, "part of a code");
        check_trim(6'd5, "part of a code");
        pulse_reset();
        check_tm(1'b0, "reset during a load");
        check_trim(fused_code(fuse), "reset during a load");
        check_pointer(0, "reset during a load");

        // reset part-way through the trim key
        shift_byte(KEY, "unlock");
        for (int position = 7; position > 0; position--)
            shift_bit(TRIM_KEY[position], "part of the trim key");
        check_pointer(7, "part of the trim key");
        pulse_reset();
        check_tm(1'b0, "reset during the trim key");
        check_pointer(0, "reset during the trim key");
        shift_byte(KEY, "unlock after a reset during the trim key");
        check_tm(1'b1, "unlock after a reset during the trim key");
        check_trim(fused_code(fuse), "unlock after a reset during the trim key");
    endtask

    // Each key bit after the keys part from each other, wrong, with a code applied.
    task automatic wrong_bit_in_trim_key_test();
        for (int wrong = 1; wrong >= 0; wrong--) begin
            pulse_reset();
            shift_byte(KEY, "unlock");
            shift_byte(TRIM_KEY, "trim key");
            shift_code(6'd58, fused_code(fuse), "load before a wrong bit");
            for (int position = 7; position > wrong; position--)
                shift_bit(TRIM_KEY[position], "part of the trim key");
            check_trim(6'd58, "part of the trim key");
            shift_bit(~TRIM_KEY[wrong], "wrong bit in the trim key");
            check_tm(1'b0, "wrong bit in the trim key");
            check_trim(fused_code(fuse), "wrong bit in the trim key");
            check_pointer(0, "wrong bit in the trim key");
        end
    endtask

    task automatic wrong_bit_after_load_test();
        pulse_reset();
        shift_byte(KEY, "unlock");
        shift_byte(TRIM_KEY, "trim key");
        shift_code(6'd9, fused_code(fuse), "load before a wrong bit");
        shift_bit(KEY[7], "first bit after a load");
        check_trim(6'd9, "first bit after a load");
        shift_bit(~KEY[6], "wrong bit after a load");
        check_tm(1'b0, "wrong bit after a load");
        check_trim(fused_code(fuse), "wrong bit after a load");
        check_pointer(0, "wrong bit after a load");

        // the code is gone for good: a new unlock shows the fuses again
        shift_byte(KEY, "unlock after a wrong bit");
        check_tm(1'b1, "unlock after a wrong bit");
        check_trim(fused_code(fuse), "unlock after a wrong bit");
    endtask

    task automatic trim_test();
        bit [5:0] fuse_values[6] = '{6'd0, 6'd31, 6'd32, 6'd63, 6'd12, 6'd52};
        bit [5:0] trial_values[6] = '{6'd44, 6'd0, 6'd63, 6'd20, 6'd32, 6'd21};

        trim_key_outside_test_mode();
        foreach (fuse_values[index])
            load_test(fuse_values[index], trial_values[index],
                      trial_values[(index + 1) % 6]);

        set_fuse(6'd44);
        reset_during_load_test();
        wrong_bit_in_trim_key_test();
        wrong_bit_after_load_test();
        set_fuse(6'd0);
    endtask

    // RANDOM SEQUENCES
    // Keys, loads, parts of either key, random bits, fuse codes and resets at random points in
    // the cycle.
    function automatic int random_below(int limit);
        int unsigned draw;
        draw = $urandom(seed);
        return draw % limit;
    endfunction

    task automatic random_test();
        int choice;
        int length;
        logic [7:0] value;

        pulse_reset();
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = random_below(100);
            if (choice < 35) begin
                shift_byte(KEY, "random key");
            end else if (choice < 50) begin
                shift_byte(TRIM_KEY, "random trim key");
                for (int position = 0; position < 6; position++)
                    shift_bit(random_below(2), "random code bit");
            end else if (choice < 65) begin
                value = random_below(2) ? TRIM_KEY : KEY;
                length = 1 + random_below(7);
                for (int position = 7; position > 7 - length; position--)
                    shift_bit(value[position], "random part of a key");
                shift_bit(~value[7 - length], "random bit after part of a key");
            end else if (choice < 89) begin
                shift_bit(random_below(2), "random bit");
            end else if (choice < 91) begin
                set_fuse(random_below(64));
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
        trim_test();
        random_test();

        checks++;
        if (unlocks < 100 || loads < 100) begin
            failures++;
            $display("FAIL: random sequences unlocked test mode %0d times and loaded %0d codes",
                     unlocks, loads);
        end

        $display("unlocks = %0d", unlocks);
        $display("loads = %0d", loads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
