`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 10.0;
    localparam real STEP = 7.0;
    localparam real T_WAKE = 5.0;
    localparam real SETUP = 0.2;           // ns; longer than the macro's, so the model refuses edges that the trim's sample counts
    localparam int SEARCH_LIMIT = 400;     // cycles; a search takes at most 16 x 5 x 2 and a few

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  ADDR = '0;
    logic [15:0] DIN = '0;
    logic        SLEEP = 1'b0;
    logic        RESET_N = 1'b1;
    logic        CAL = 1'b0;
    logic        CODE_SHIFT = 1'b0;
    logic        CODE_LOAD = 1'b0;
    logic        CODE_SI = 1'b0;
    wire  [15:0] DOUT;
    wire         READY;
    wire         CAL_BUSY;
    wire         CAL_FAIL;
    wire         CODE_SO;

    bazot_model #(
        .STEP_MV        (STEP),
        .T_WAKE_NS      (T_WAKE),
        .READY_SETUP_NS (SETUP)
    ) dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    // REPORTING
    int  seed = 1207;
    int  case_failures;
    real offsets [0:15];

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("plan %s", name);
    endtask

    task automatic fail(input string name, input string reason);
        case_failures++;
        $display("fail %s %s", name, reason);
    endtask

    task automatic end_case(input string name);
        if (case_failures == 0) $display("pass %s", name);
    endtask

    // OFFSETS
    function automatic real draw(input real low, input real high);
        int unsigned sample;
        sample = $random(seed);
        return low + (high - low) * (sample % 1000003) / 1000003.0;
    endfunction

    // The search can end on a zero crossing anywhere from 7 steps below to 8 steps above code 1000.
    task automatic spread_offsets;
        for (int column = 0; column < 16; column++)
            offsets[column] = draw(-6.95 * STEP, 7.95 * STEP);
    endtask

    task automatic load_offsets;
        for (int column = 0; column < 16; column++)
            dut.offset_mv[column] = offsets[column];
    endtask

    // The highest code whose firing with HALF high still gives DOUT = 1, or 0000 if none does.
    function automatic int expected_code(input real offset);
        int result = 0;
        for (int setting = 1; setting < 16; setting++)
            if (offset + (setting - 8) * STEP - STEP / 2.0 < 0.0) result = setting;
        return result;
    endfunction

    function automatic int code_of(input int column);
        return dut.code[4*column +: 4];
    endfunction

    // CYCLES
    // Inputs change on the falling edge, half a cycle from the edges that sample them.
    task automatic cycles(input int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic start_search;
        @(negedge CLK) CAL = 1'b1;
        @(negedge CLK) CAL = 1'b0;
    endtask

    task automatic finish_search(input string name, output bit finished);
        int count = 0;
        while (CAL_BUSY === 1'b1 && count < SEARCH_LIMIT) begin
            @(negedge CLK);
            count++;
        end
        finished = CAL_BUSY === 1'b0;
        if (!finished) fail(name, $sformatf("search still busy after %0d cycles", SEARCH_LIMIT));
    endtask

    task automatic search(input string name, output bit finished);
        load_offsets();
        start_search();
        if (CAL_BUSY !== 1'b1) fail(name, "CAL_BUSY did not rise after CAL");
        finish_search(name, finished);
    endtask

    // Every column at the code the search must reach, and its residual within half a step.
    task automatic check_codes(input string name, input string label);
        for (int column = 0; column < 16; column++) begin
            int  setting = code_of(column);
            real residual = offsets[column] + (setting - 8) * STEP;
            if (setting != expected_code(offsets[column]))
                fail(name, $sformatf("%s: column %0d at %04b instead of %04b, offset %.3f mV", label,
                    column, setting, expected_code(offsets[column]), offsets[column]));
            if (residual < -STEP / 2.0 || residual > STEP / 2.0)
                fail(name, $sformatf("%s: column %0d left %.3f mV at %04b", label, column, residual, setting));
        end
    endtask

    task automatic check_fail(input string name, input string label, input logic expected);
        if (CAL_FAIL !== expected)
            fail(name, $sformatf("%s: CAL_FAIL is %b instead of %b", label, CAL_FAIL, expected));
    endtask

    task automatic reset_macro;
        @(negedge CLK) RESET_N = 1'b0;
        cycles(2);
        RESET_N = 1'b1;
        cycles(4);
    endtask

    // CODES AROUND A FIRING
    // Codes and HALF must hold from the falling edge ahead of an accepted firing edge until the
    // falling edge after it, so the slices precharge at the new code and no latch sees it move.
    int   firings_watched = 0;
    int   firings_moved = 0;
    logic [64:0] settled;
    logic [64:0] before_firing;

    always @(negedge CLK) settled = {dut.half, dut.code};

    always @(posedge CLK) begin
        #0.05;
        if (dut.go === 1'b1 && CAL_BUSY === 1'b1) begin
            before_firing = settled;
            firings_watched++;
            @(negedge CLK);
            if ({dut.half, dut.code} !== before_firing) firings_moved++;
        end
    end

    task automatic case_firing_codes;
        string name = "firing_codes";
        begin_case(name);
        if (firings_watched == 0) fail(name, "no accepted firing was watched");
        if (firings_moved != 0)
            fail(name, $sformatf("codes or HALF moved around %0d of %0d firings", firings_moved, firings_watched));
        $display("note %s %0d accepted firings watched", name, firings_watched);
        end_case(name);
    endtask

    // SAMPLING WINDOW MONITOR
    // Counts the firing edges on which the control and the trim's own READY sample disagree.
    bit watch_window = 0;
    int refused_counted = 0;
    int accepted_uncounted = 0;

    always @(posedge CLK) begin
        logic firing_edge;
        logic counted;
        firing_edge = dut.cal_fire;
        counted = dut.cal_fire && dut.trim.ready_seen;
        #(PERIOD / 4);
        if (watch_window && firing_edge) begin
            if (counted && !dut.accepted) refused_counted++;
            if (!counted && dut.accepted) accepted_uncounted++;
        end
    end

    // CASES
    task automatic case_spread;
        string name = "spread";
        bit finished;
        logic [15:0] reached = '0;
        begin_case(name);
        for (int round = 0; round < 8; round++) begin
            spread_offsets();
            search(name, finished);
            if (finished) begin
                check_codes(name, $sformatf("round %0d", round));
                check_fail(name, $sformatf("round %0d", round), 1'b0);
                for (int column = 0; column < 16; column++) reached[code_of(column)] = 1'b1;
            end
        end
        $display("note %s %0d of the 16 codes reached in 128 columns", name, $countones(reached));
        end_case(name);
    endtask

    // Column 5 ends at 0000 with its threshold a quarter step below zero, column 9 at 1111 a quarter
    // step above, so the end check finds both in range.
    task automatic case_range_ends;
        string name = "range_ends";
        bit finished;
        begin_case(name);
        spread_offsets();
        offsets[5] = 7.75 * STEP;
        offsets[9] = -6.75 * STEP;
        search(name, finished);
        if (finished) begin
            check_codes(name, "in range");
            check_fail(name, "in range", 1'b0);
            if (code_of(5) != 0) fail(name, $sformatf("column 5 ended at %04b, not 0000", code_of(5)));
            if (code_of(9) != 15) fail(name, $sformatf("column 9 ended at %04b, not 1111", code_of(9)));
        end
        end_case(name);
    endtask

    // One column beyond an end of the range on its own search, far beyond and a quarter step beyond
    // each end, and CAL_FAIL cleared by the next CAL and by RESET_N.
    task automatic case_beyond;
        string name = "beyond_range";
        int  columns [0:3] = '{3, 12, 6, 14};
        real beyond [0:3] = '{10.0 * STEP, -9.0 * STEP, 8.25 * STEP, -7.25 * STEP};
        bit finished;
        begin_case(name);

        foreach (columns[index]) begin
            int column = columns[index];
            int end_code = beyond[index] < 0.0 ? 15 : 0;
            string label = $sformatf("column %0d at %.2f mV", column, beyond[index]);
            spread_offsets();
            offsets[column] = beyond[index];
            search(name, finished);
            if (finished) begin
                check_fail(name, label, 1'b1);
                if (code_of(column) != end_code)
                    fail(name, $sformatf("%s ended at %04b", label, code_of(column)));
                for (int other = 0; other < 16; other++)
                    if (other != column && code_of(other) != expected_code(offsets[other]))
                        fail(name, $sformatf("%s: column %0d ended at %04b", label, other, code_of(other)));
            end

            spread_offsets();
            load_offsets();
            start_search();
            check_fail(name, "after the next CAL", 1'b0);
            finish_search(name, finished);
            if (finished) check_fail(name, "search in range after a failed one", 1'b0);
        end

        offsets[7] = 12.0 * STEP;
        search(name, finished);
        if (finished) check_fail(name, "column 7 beyond the range", 1'b1);
        @(negedge CLK) RESET_N = 1'b0;
        #1 check_fail(name, "with RESET_N low", 1'b0);
        cycles(2);
        RESET_N = 1'b1;
        cycles(4);
        check_fail(name, "after RESET_N", 1'b0);
        end_case(name);
    endtask

    // SLEEP during a search at several phases of the search, each woken so that READY rises close
    // to a firing edge, on either side of the control's setup time and the trim's own sample.
    task automatic case_ready_window;
        string name = "ready_window";
        real leads [0:7] = '{SETUP + 0.05, SETUP + 0.005, SETUP - 0.005, 0.1, 0.02, 0.005, -0.005, -0.02};
        bit finished;
        begin_case(name);
        refused_counted = 0;
        accepted_uncounted = 0;

        foreach (leads[index]) for (int phase = 20; phase < 24; phase++) for (int later = 1; later < 3; later++) begin
            realtime sampled;
            spread_offsets();
            load_offsets();
            start_search();
            watch_window = 1;
            cycles(phase);
            SLEEP = 1'b1;
            @(posedge CLK) sampled = $realtime;
            #(later * PERIOD - leads[index] - T_WAKE) SLEEP = 1'b0;
            finish_search(name, finished);
            watch_window = 0;
            if (finished) begin
                check_codes(name, $sformatf("READY %.3f ns before edge %0d after %0d", leads[index], later, phase));
                check_fail(name, $sformatf("READY %.3f ns before edge %0d after %0d", leads[index], later, phase), 1'b0);
            end
        end

        $display("note %s %0d edges refused by the control and counted by the trim, %0d the other way",
            name, refused_counted, accepted_uncounted);
        if (refused_counted == 0) fail(name, "no firing edge was refused by the control and counted by the trim");
        if (accepted_uncounted == 0) fail(name, "no firing edge was accepted by the control and missed by the trim");
        end_case(name);
    endtask

    // Power-down held for 25 cycles at five points of a search: nothing moves while READY is low,
    // and the search ends where an uninterrupted one does.
    task automatic case_sleep;
        string name = "sleep_search";
        bit finished;
        begin_case(name);
        for (int point = 0; point < 5; point++) begin
            logic [63:0] held_code;
            logic [15:0] held_dout;
            spread_offsets();
            load_offsets();
            start_search();
            cycles(13 + 17 * point);
            SLEEP = 1'b1;
            cycles(1);
            if (READY !== 1'b0) fail(name, $sformatf("point %0d: READY still high after SLEEP", point));
            cycles(2);
            held_code = dut.code;
            held_dout = DOUT;
            repeat (25) begin
                @(negedge CLK);
                if (dut.code !== held_code) fail(name, $sformatf("point %0d: codes moved in power-down", point));
                if (DOUT !== held_dout) fail(name, $sformatf("point %0d: DOUT moved in power-down", point));
                if (CAL_BUSY !== 1'b1) fail(name, $sformatf("point %0d: CAL_BUSY fell in power-down", point));
            end
            SLEEP = 1'b0;
            finish_search(name, finished);
            if (finished) begin
                check_codes(name, $sformatf("point %0d", point));
                check_fail(name, $sformatf("point %0d", point), 1'b0);
            end
        end
        end_case(name);
    endtask

    task automatic case_reset;
        string name = "reset_search";
        bit finished;
        begin_case(name);
        for (int point = 0; point < 3; point++) begin
            spread_offsets();
            load_offsets();
            start_search();
            cycles(11 + 29 * point);
            #(1.3 + point) RESET_N = 1'b0;
            #0.5;
            if (CAL_BUSY !== 1'b0) fail(name, $sformatf("point %0d: CAL_BUSY is %b with RESET_N low", point, CAL_BUSY));
            if (dut.half !== 1'b0) fail(name, $sformatf("point %0d: HALF is %b with RESET_N low", point, dut.half));
            if (dut.code !== {16{4'b1000}}) fail(name, $sformatf("point %0d: codes %h with RESET_N low", point, dut.code));
            cycles(3);
            RESET_N = 1'b1;
            cycles(6);
            if (CAL_BUSY !== 1'b0 || dut.code !== {16{4'b1000}})
                fail(name, $sformatf("point %0d: not idle at 1000 after the release", point));
            spread_offsets();
            search(name, finished);
            if (finished) check_codes(name, $sformatf("search after reset %0d", point));
        end
        end_case(name);
    endtask

    task automatic read_chain(output logic [63:0] bits, input logic load, input logic [63:0] stored);
        for (int index = 0; index < 64; index++) begin
            @(negedge CLK);
            bits[index] = CODE_SO;
            CODE_SHIFT = 1'b1;
            CODE_LOAD = load;
            CODE_SI = stored[index];
        end
        @(negedge CLK);
        CODE_SHIFT = 1'b0;
        CODE_LOAD = 1'b0;
        CODE_SI = 1'b0;
    endtask

    task automatic case_readback;
        string name = "readback";
        bit finished;
        logic [63:0] searched, first, second, stored, loaded;
        begin_case(name);
        spread_offsets();
        search(name, finished);
        searched = dut.code;

        read_chain(first, 1'b0, '0);
        if (first !== searched) fail(name, $sformatf("read %h, codes were %h", first, searched));
        if (dut.code !== searched) fail(name, $sformatf("codes %h after the readback, were %h", dut.code, searched));
        read_chain(second, 1'b0, '0);
        if (second !== searched) fail(name, $sformatf("second read %h, codes were %h", second, searched));

        stored = {$random(seed), $random(seed)};
        read_chain(first, 1'b1, stored);
        if (first !== searched) fail(name, $sformatf("read %h during the load, codes were %h", first, searched));
        if (dut.code !== stored) fail(name, $sformatf("loaded %h instead of %h", dut.code, stored));
        read_chain(loaded, 1'b0, '0);
        if (loaded !== stored) fail(name, $sformatf("read %h after the load of %h", loaded, stored));
        end_case(name);
    endtask

    // Writes, reads and shifts on every cycle of a search change neither the array nor the search.
    task automatic case_busy;
        string name = "busy_ignores";
        logic [15:0] pattern [0:15];
        bit finished;
        begin_case(name);
        for (int word = 0; word < 16; word++) begin
            pattern[word] = $random(seed);
            @(negedge CLK) {CE, WE, ADDR, DIN} = {2'b11, 4'(word), pattern[word]};
        end
        @(negedge CLK) {CE, WE} = 2'b00;

        spread_offsets();
        load_offsets();
        start_search();
        while (CAL_BUSY === 1'b1) begin
            @(negedge CLK);
            CE = 1'b1;
            WE = $random(seed);
            ADDR = $random(seed);
            DIN = $random(seed);
            CODE_SHIFT = 1'b1;
            CODE_LOAD = 1'b1;
            CODE_SI = $random(seed);
        end
        {CE, WE, CODE_SHIFT, CODE_LOAD, CODE_SI} = '0;
        check_codes(name, "search with traffic");

        for (int word = 0; word < 16; word++) begin
            @(negedge CLK) {CE, WE, ADDR} = {2'b10, 4'(word)};
            @(negedge CLK) CE = 1'b0;
            if (DOUT !== pattern[word])
                fail(name, $sformatf("word %0d reads %h, written %h", word, DOUT, pattern[word]));
        end
        end_case(name);
    endtask

    // DOUT after the access time, held through a write and through power-down, where a read is ignored.
    task automatic case_read_hold;
        string name = "read_hold";
        begin_case(name);
        @(negedge CLK) {CE, WE, ADDR, DIN} = {2'b11, 4'd3, 16'h5a3c};
        @(negedge CLK) {CE, WE, ADDR, DIN} = {2'b11, 4'd4, 16'ha5c3};
        @(negedge CLK) {CE, WE, ADDR} = {2'b10, 4'd3};
        @(posedge CLK);
        #(dut.T_ACCESS_NS - 0.02);
        if (DOUT === 16'h5a3c) fail(name, "DOUT changed before the access time");
        #0.04;
        if (DOUT !== 16'h5a3c) fail(name, $sformatf("DOUT %h after the access time", DOUT));
        @(negedge CLK) {CE, WE, ADDR, DIN} = {2'b11, 4'd3, 16'h0000};
        @(negedge CLK) {CE, WE} = 2'b00;
        if (DOUT !== 16'h5a3c) fail(name, "DOUT moved in a write");

        SLEEP = 1'b1;
        @(negedge CLK) {CE, WE, ADDR} = {2'b10, 4'd4};
        cycles(3);
        if (READY !== 1'b0) fail(name, "READY high in power-down");
        if (DOUT !== 16'h5a3c) fail(name, "DOUT moved in power-down");
        CE = 1'b0;
        SLEEP = 1'b0;
        cycles(2);
        if (READY !== 1'b1) fail(name, "READY low after wake");
        @(negedge CLK) {CE, WE, ADDR} = {2'b10, 4'd4};
        @(negedge CLK) CE = 1'b0;
        if (DOUT !== 16'ha5c3) fail(name, $sformatf("word 4 reads %h after power-down", DOUT));
        end_case(name);
    endtask

    // UNKNOWN INPUTS
    // An X at a sampled input must reach the chip simulation as a warning and as unknown data.
    logic [15:0] stored [0:15];

    task automatic write_word(input logic [3:0] word, input logic [15:0] data);
        @(negedge CLK) {CE, WE, ADDR, DIN} = {2'b11, word, data};
        @(negedge CLK) {CE, WE} = 2'b00;
    endtask

    task automatic read_word(input logic [3:0] word, output logic [15:0] data);
        @(negedge CLK) {CE, WE, ADDR} = {2'b10, word};
        @(negedge CLK) CE = 1'b0;
        data = DOUT;
    endtask

    task automatic fill_words;
        for (int word = 0; word < 16; word++) begin
            stored[word] = $random(seed);
            write_word(4'(word), stored[word]);
        end
    endtask

    // One cycle with the given inputs, then idle inputs at the next falling edge.
    task automatic cycle_with(input logic ce, input logic we, input logic [3:0] address, input logic [15:0] data);
        @(negedge CLK) {CE, WE, ADDR, DIN} = {ce, we, address, data};
        @(negedge CLK) {CE, WE, ADDR} = '0;
    endtask

    task automatic check_warnings(input string name, input int earlier, input int expected);
        if (dut.warnings - earlier != expected)
            fail(name, $sformatf("%0d warnings instead of %0d", dut.warnings - earlier, expected));
    endtask

    // Words read back: those listed must be wholly unknown, the others as stored.
    task automatic check_words(input string name, input logic [15:0] unknown_words);
        logic [15:0] data;
        for (int word = 0; word < 16; word++) begin
            read_word(4'(word), data);
            if (unknown_words[word] && data !== 16'hxxxx)
                fail(name, $sformatf("word %0d reads %h instead of unknown", word, data));
            if (!unknown_words[word] && data !== stored[word])
                fail(name, $sformatf("word %0d reads %h, written %h", word, data, stored[word]));
        end
    endtask

    // One cycle with an unknown input: one warning, the words that it could have written unknown, and DOUT
    // unknown if it could have been a read.
    task automatic case_unknown_cycle(input string name, input logic ce, input logic we, input logic [3:0] address,
            input logic [15:0] unknown_words, input bit could_read);
        int earlier;
        begin_case(name);
        fill_words();
        earlier = dut.warnings;
        cycle_with(ce, we, address, 16'h1234);
        if (could_read && DOUT !== 16'hxxxx)
            fail(name, $sformatf("DOUT %h after a cycle that could have been a read", DOUT));
        check_warnings(name, earlier, 1);
        check_words(name, unknown_words);
        end_case(name);
    endtask

    task automatic case_unknown_cycle_enable;
        string name = "unknown_cycle_enable";
        int earlier;
        logic [15:0] data;
        begin_case(name);
        fill_words();
        read_word(4'd2, data);
        earlier = dut.warnings;
        cycle_with(1'bx, 1'b1, 4'd7, ~stored[7]);
        if (DOUT !== stored[2]) fail(name, $sformatf("DOUT %h moved in a cycle that could only write", DOUT));
        cycle_with(1'bx, 1'b0, 4'd8, 16'h0000);
        if (DOUT !== 16'hxxxx) fail(name, $sformatf("DOUT %h after a cycle that could have been a read", DOUT));
        check_warnings(name, earlier, 2);
        check_words(name, 16'h0080);
        end_case(name);
    endtask

    // Unknown data bits are stored as unknown, the others as written, and a write with data alone unknown is no warning.
    task automatic case_unknown_data_bits;
        string name = "unknown_data_bits";
        int earlier;
        logic [15:0] data;
        begin_case(name);
        fill_words();
        earlier = dut.warnings;
        write_word(4'd9, 16'hab0x);
        write_word(4'd10, 16'hx5c3);
        read_word(4'd9, data);
        if (data !== 16'hab0x) fail(name, $sformatf("word 9 reads %h, written ab0x", data));
        read_word(4'd10, data);
        if (data !== 16'hx5c3) fail(name, $sformatf("word 10 reads %h, written x5c3", data));
        check_warnings(name, earlier, 0);
        end_case(name);
    endtask

    // An unknown SLEEP leaves READY unknown until SLEEP falls, and the array keeps its data.
    task automatic case_unknown_sleep;
        string name = "unknown_sleep";
        int earlier;
        begin_case(name);
        fill_words();
        earlier = dut.warnings;
        @(negedge CLK) SLEEP = 1'bx;
        @(negedge CLK);
        if (READY !== 1'bx) fail(name, $sformatf("READY %b after an unknown SLEEP", READY));
        SLEEP = 1'b0;
        cycles(2);
        if (READY !== 1'b1) fail(name, $sformatf("READY %b after SLEEP fell", READY));
        check_warnings(name, earlier, 1);
        check_words(name, 16'h0000);
        end_case(name);
    endtask

    task automatic case_unknown_cal;
        string name = "unknown_cal";
        int earlier;
        begin_case(name);
        earlier = dut.warnings;
        @(negedge CLK) CAL = 1'bx;
        @(negedge CLK) CAL = 1'b0;
        check_warnings(name, earlier, 1);
        end_case(name);
    endtask

    // MAIN
    // A case that hangs never prints its result, and the missing "done" fails the bench.
    initial begin
        reset_macro();
        case_read_hold();
        case_spread();
        case_range_ends();
        case_beyond();
        case_ready_window();
        case_sleep();
        case_reset();
        case_readback();
        case_busy();
        case_firing_codes();
        case_unknown_data_bits();
        case_unknown_cycle("unknown_write_address", 1'b1, 1'b1, 4'b01x0, 16'hffff, 0);
        case_unknown_cycle("unknown_write_enable", 1'b1, 1'bx, 4'd5, 16'h0020, 1);
        case_unknown_cycle_enable();
        case_unknown_cycle("unknown_read_address", 1'b1, 1'b0, 4'bx011, 16'h0000, 1);
        case_unknown_sleep();
        case_unknown_cal();
        $display("done");
        $finish(0);
    end

    initial begin
        #2ms;
        $display("fail watchdog simulation passed 2 ms");
        $finish(0);
    end

endmodule
