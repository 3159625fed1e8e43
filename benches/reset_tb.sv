`timescale 1ns/1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        cal = 1'b0;
    logic        code_shift = 1'b0;
    logic        code_load = 1'b0;
    logic        code_si = 1'b0;
    logic        ready = 1'b1;
    logic        accepted = 1'bx;       // the control powers up unknown as well
    logic [15:0] dout = 'x;
    wire         cal_busy;
    wire         cal_fire;
    wire         cal_fail;
    wire         half;
    wire         code_so;
    wire  [63:0] code;

    bazot_trim dut (.*);

    task automatic count_unknown(input string name);
        logic [68:0] outputs;
        int unknown = 0;
        outputs = {cal_busy, cal_fire, cal_fail, half, code_so, code};
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
        $display("unknown %s %0d", name, unknown);
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
    endtask

    // Every flop starts unknown. RESET_N is asserted with the clock stopped, so only the
    // asynchronous path can clear them.
    initial begin
        $display("plan asserted");
        $display("plan clocked");
        $display("plan released");
        #10 reset_n = 1'b0;
        #1 count_unknown("asserted");
        clocks(3);
        count_unknown("clocked");
        #2 reset_n = 1'b1;
        clocks(4);
        count_unknown("released");
        $display("done");
        $finish(0);
    end

endmodule
