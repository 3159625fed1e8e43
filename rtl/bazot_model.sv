`timescale 1ns/1ps

// Real-number model of the BAZOT macro for chip simulation, built around the trim controller's own RTL.
module bazot_model #(
    parameter real T_SAE_NS       = 0.75,   // CLK to sense enable
    parameter real DV_SAE_MV      = 200.0,  // latch split at sense enable
    parameter real T0_NS          = 0.15,   // fitted decision delay
    parameter real TAU_NS         = 0.10,   // regeneration time constant
    parameter real V_SWING_MV     = 900.0,
    parameter real T_OUT_NS       = 0.50,   // output latch into its load
    parameter real STEP_MV        = 7.0,    // trim step
    parameter real T_WAKE_NS      = 5.6,    // SLEEP low to READY high
    parameter real READY_SETUP_NS = 0.0     // READY high before an edge that starts a cycle
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    input  logic        SLEEP,
    output logic        READY,
    input  logic        RESET_N,
    input  logic        CAL,
    output wire         CAL_BUSY,
    output wire         CAL_FAIL,
    input  logic        CODE_SHIFT,
    input  logic        CODE_LOAD,
    input  logic        CODE_SI,
    output wire         CODE_SO
);

    // Clock to output of the go latch and of the sequencer's READY.
    localparam real T_LATCH_NS = 0.1;

    real offset_mv [0:15];      // threshold of each column at code 1000

    // ACCESS TIME
    function automatic real t_decide(input real dv_mv);
        return T0_NS + TAU_NS * $ln(V_SWING_MV / dv_mv);
    endfunction

    localparam real T_ACCESS_NS = T_SAE_NS + t_decide(DV_SAE_MV) + T_OUT_NS;

    // TRIM CONTROLLER
    // DOUT reaches the controller through the gates beside the output latches, closed outside a search.
    logic        accepted;
    wire         cal_fire;
    wire         half;
    wire  [63:0] code;
    wire  [15:0] cal_dout;

    assign cal_dout = DOUT & {16{CAL_BUSY}};

    bazot_trim trim (
        .clk        (CLK),
        .reset_n    (RESET_N),
        .cal        (CAL),
        .code_shift (CODE_SHIFT),
        .code_load  (CODE_LOAD),
        .code_si    (CODE_SI),
        .ready      (READY),
        .accepted   (accepted),
        .dout       (cal_dout),
        .cal_busy   (CAL_BUSY),
        .cal_fire   (cal_fire),
        .cal_fail   (CAL_FAIL),
        .half       (half),
        .code_so    (CODE_SO),
        .code       (code)
    );

    // SLICE THRESHOLD
    // The split at which the decision flips rises with the code, and HALF lowers it by half a step.
    function automatic real threshold_mv(input int column);
        int setting;
        setting = code[4*column +: 4];
        return offset_mv[column] + (setting - 8) * STEP_MV - half * STEP_MV / 2.0;
    endfunction

    // ARRAY AND SENSING
    logic [15:0] memory [0:15];

    // The decision is taken at sense enable, from the cell for a read and from the threshold alone
    // for a firing, since the wordlines stay off and the bitlines equalized.
    task automatic sense(input logic firing, input logic [3:0] address);
        logic [15:0] decision;
        #(T_SAE_NS);
        for (int column = 0; column < 16; column++)
            decision[column] = firing ? threshold_mv(column) < 0.0 : memory[address][column];
        #(T_ACCESS_NS - T_SAE_NS);
        DOUT = decision;
    endtask

    // POWER STATE
    logic    asleep;
    realtime ready_since;

    initial begin
        READY       = 1'b1;
        asleep      = 1'b0;
        ready_since = 0.0;
    end

    always @(posedge READY)
        ready_since = $realtime;

    task automatic wake;
        asleep = 1'b0;
        READY <= #(T_WAKE_NS) 1'b1;
    endtask

    always @(negedge SLEEP)
        if (asleep) wake();

    always @(negedge RESET_N)
        if (asleep) wake();

    // UNKNOWN INPUTS
    // A chip simulation that drives X into the macro must see it, so an unknown control input at an
    // edge that the macro would sample is reported, and whatever the cycle could have done is unknown.
    int warnings = 0;

    task automatic warn(input string message);
        warnings++;
        $display("WARNING: %m: %s at %0t ns", message, $realtime);
    endtask

    task automatic unknown_cycle(input logic could_write, input logic could_read);
        if (could_write) begin
            if ($isunknown(ADDR))
                for (int word = 0; word < 16; word++) memory[word] = 'x;
            else
                memory[ADDR] = 'x;
        end
        if (could_read)
            fork begin #(T_ACCESS_NS); DOUT = 'x; end join_none
    endtask

    // GO LATCH
    // An edge starts a cycle only if READY has been high for its setup time and the request is
    // high. The request is CAL_FIRE while CAL_BUSY is high, so reads and writes are ignored then.
    logic go;
    logic request;
    logic allowed;

    assign request = CAL_BUSY ? cal_fire : CE;

    always @(posedge CLK) begin
        allowed = RESET_N && READY && $realtime - ready_since >= READY_SETUP_NS;
        go = allowed && request;
        accepted <= #(T_LATCH_NS) go;

        if (allowed === 1'b1 && CAL_BUSY === 1'b0 &&
                ($isunknown(CE) || CE === 1'b1 && $isunknown({WE, ADDR}))) begin
            warn($sformatf("unknown input in a cycle (CE %b, WE %b, ADDR %b)", CE, WE, ADDR));
            unknown_cycle(CE !== 1'b0 && WE !== 1'b0, CE !== 1'b0 && WE !== 1'b1);
        end else if (go) begin
            if (CAL_BUSY)
                fork sense(1'b1, ADDR); join_none
            else if (WE)
                memory[ADDR] = DIN;
            else
                fork sense(1'b0, ADDR); join_none
        end

        // An unknown SLEEP leaves the power state unknown until SLEEP is driven low.
        if (RESET_N === 1'b1 && READY === 1'b1) begin
            if ($isunknown(CAL)) warn("unknown CAL");
            if ($isunknown(SLEEP)) begin
                warn("unknown SLEEP");
                asleep = 1'b1;
                READY <= #(T_LATCH_NS) 1'bx;
            end
        end

        // SLEEP is taken on an edge that READY allows, and the cycle started on it finishes.
        if (RESET_N && READY && SLEEP) begin
            asleep = 1'b1;
            READY <= #(T_LATCH_NS) 1'b0;
        end
    end

endmodule
