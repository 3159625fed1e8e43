// Access time and trim decisions of bazot_model, for the model bench.
`timescale 1ns/1ps
module model_tb;

    parameter real T_SAE_NS = 0.0;
    parameter real DV_SAE_MV = 0.0;
    parameter real T0_NS = 0.0;
    parameter real TAU_NS = 0.0;
    parameter real V_SWING_MV = 0.0;
    parameter real T_OUT_NS = 0.0;
    parameter real STEP_MV = 0.0;
    parameter real T_WAKE_NS = 0.0;
    parameter real READY_SETUP_NS = 0.0;
    parameter real THRESHOLD_MV = 0.0;      // slice threshold at code 1000, HALF low

    localparam real PERIOD = 10.0;
    localparam logic [15:0] PATTERN = 16'hA5A5;
    localparam real FAR_MV = 1000.0;        // beyond the trim range, steers a column to an end code

    logic        clk = 1'b0;
    logic        ce = 1'b0, we = 1'b0, sleep = 1'b0, reset_n = 1'b0, cal = 1'b0;
    logic        code_shift = 1'b0, code_load = 1'b0, code_si = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;
    logic        ready, cal_busy, cal_fail, code_so;

    bazot_model #(.T_SAE_NS(T_SAE_NS), .DV_SAE_MV(DV_SAE_MV), .T0_NS(T0_NS), .TAU_NS(TAU_NS),
                  .V_SWING_MV(V_SWING_MV), .T_OUT_NS(T_OUT_NS), .STEP_MV(STEP_MV),
                  .T_WAKE_NS(T_WAKE_NS), .READY_SETUP_NS(READY_SETUP_NS)) dut (
        .CLK(clk), .CE(ce), .WE(we), .ADDR(addr), .DIN(din), .DOUT(dout), .SLEEP(sleep),
        .READY(ready), .RESET_N(reset_n), .CAL(cal), .CAL_BUSY(cal_busy), .CAL_FAIL(cal_fail),
        .CODE_SHIFT(code_shift), .CODE_LOAD(code_load), .CODE_SI(code_si), .CODE_SO(code_so));

    always #(PERIOD / 2) clk = !clk;

    // DOUT CHANGE TIMES
    real         changed [0:15];
    int          changes [0:15];
    logic [15:0] last_dout;

    initial last_dout = 'x;

    always @(dout) begin
        for (int b = 0; b < 16; b++)
            if (dout[b] !== last_dout[b]) begin
                changed[b] = $realtime;
                changes[b]++;
            end
        last_dout = dout;
    end

    // STIMULUS
    // Inputs move on the falling edge, half a period ahead of the edge that takes them.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] word,
                         input logic [15:0] data);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = word;
        din = data;
        @(posedge clk);
    endtask

    real edge_time;
    real access_ns = 0.0;
    int  failures = 0;

    task automatic timed_read(input logic [3:0] word, input logic [15:0] expected);
        for (int b = 0; b < 16; b++) changes[b] = 0;
        cycle(1'b1, 1'b0, word, '0);
        edge_time = $realtime;
        @(negedge clk);
        ce = 1'b0;
        @(posedge clk);
        #(PERIOD / 2 - 0.1);
        if (dout !== expected) begin
            $display("model_tb: read of word %0d gave %h, expected %h", word, dout, expected);
            failures++;
        end
        for (int b = 0; b < 16; b++) begin
            if (changes[b] != 1) begin
                $display("model_tb: DOUT[%0d] changed %0d times in the read of word %0d", b, changes[b], word);
                failures++;
            end else if (changed[b] - edge_time > access_ns) begin
                access_ns = changed[b] - edge_time;
            end
        end
    endtask

    // TRIM FIRINGS
    // A second bazot_trim on the same inputs, with every firing accepted, tells the bench which firing
    // the model's own controller is at. Columns 0 and 1 are steered to 0000 and 1111 with offsets
    // beyond the range, then get the slice threshold for their end checks, which fire with HALF low.
    // Column 2 is decided once at 1000 with HALF high, so its offset is raised by the half step to
    // stand for HALF low.
    logic        shadow_busy, shadow_fire, shadow_fail, shadow_half, shadow_so;
    logic [63:0] shadow_code;

    bazot_trim shadow (.clk(clk), .reset_n(reset_n), .cal(cal), .code_shift(code_shift),
        .code_load(code_load), .code_si(code_si), .ready(ready), .accepted(1'b1),
        .dout(dout & {16{shadow_busy}}), .cal_busy(shadow_busy), .cal_fire(shadow_fire),
        .cal_fail(shadow_fail), .half(shadow_half), .code_so(shadow_so), .code(shadow_code));

    // The controller's end-check flag stays set through the LOAD cycle of the next column.
    localparam logic [2:0] LOAD = 3'd1;

    logic        decision [0:2];
    logic [63:0] readback;
    logic [63:0] expected_code;

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        for (int c = 0; c < 16; c++) dut.offset_mv[c] = THRESHOLD_MV;
        #(2.25 * PERIOD);
        reset_n = 1'b1;
        edges(4);
        if (ready !== 1'b1) begin
            $display("model_tb: READY is %b after reset", ready);
            failures++;
        end

        cycle(1'b1, 1'b1, 4'd5, PATTERN);
        cycle(1'b1, 1'b1, 4'd10, ~PATTERN);
        cycle(1'b1, 1'b0, 4'd5, '0);
        @(negedge clk);
        ce = 1'b0;
        edges(1);
        timed_read(4'd10, ~PATTERN);
        timed_read(4'd5, PATTERN);

        dut.offset_mv[0] = FAR_MV;
        dut.offset_mv[1] = -FAR_MV;
        dut.offset_mv[2] = THRESHOLD_MV + STEP_MV / 2.0;
        @(negedge clk);
        cal = 1'b1;
        @(posedge clk);
        @(negedge clk);
        cal = 1'b0;
        wait (shadow.column == 4'd0 && shadow.end_check && shadow.state != LOAD);
        dut.offset_mv[0] = THRESHOLD_MV;
        wait (shadow.column == 4'd1);
        decision[0] = dout[0];
        wait (shadow.column == 4'd1 && shadow.end_check && shadow.state != LOAD);
        dut.offset_mv[1] = THRESHOLD_MV;
        wait (shadow.column == 4'd2);
        decision[1] = dout[1];
        wait (shadow.column == 4'd2 && shadow.bit_index == 2'd2);
        decision[2] = dout[2];

        wait (cal_busy === 1'b0 && shadow_busy === 1'b0);
        expected_code = shadow_code;
        @(negedge clk);
        code_shift = 1'b1;
        for (int b = 0; b < 64; b++) begin
            @(posedge clk);
            readback[b] = code_so;
        end
        @(negedge clk);
        code_shift = 1'b0;
        if (readback !== expected_code) begin
            $display("model_tb: codes %h after the search, the controller alone gives %h", readback, expected_code);
            failures++;
        end
        if (readback[3:0] !== 4'b0000 || readback[7:4] !== 4'b1111) begin
            $display("model_tb: columns 0 and 1 end at %b and %b, steered to 0000 and 1111", readback[3:0], readback[7:4]);
            failures++;
        end

        $display("access_ns = %.4f", access_ns);
        $display("decision_code0 = %0d", decision[0]);
        $display("decision_code8 = %0d", decision[2]);
        $display("decision_code15 = %0d", decision[1]);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $display("model_tb: time-out, CAL_BUSY still high");
        $finish;
    end

endmodule
