// Offset trim search of the sixteen BAZOT sense amplifiers, with the 64 code bits and their serial port.
module bazot_trim (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        cal,
    input  logic        code_shift,
    input  logic        code_load,
    input  logic        code_si,
    input  logic        ready,        // pauses the firings, never decides one
    input  logic        accepted,     // the control started a cycle on the last edge
    input  logic [15:0] dout,         // low outside a search, gated beside the output latches
    output logic        cal_busy,
    output logic        cal_fire,
    output logic        cal_fail,
    output logic        half,
    output logic        code_so,
    output logic [63:0] code
);

    localparam logic [3:0] MID = 4'b1000;
    localparam logic [3:0] FULL = 4'b1111;

    typedef enum logic [2:0] {IDLE, LOAD, SET, WAIT, DECIDE} state_t;

    state_t     state;
    logic       ready_seen;
    logic       fired;          // the control accepted the last firing
    logic       keep;           // that firing's decision in the column under search
    logic [3:0] column;
    logic [1:0] bit_index;
    logic       end_check;

    // RESET RELEASE
    // The clock runs while the release is pending, so the synchroniser can count it out.
    logic       gclk;
    logic [1:0] release_sync;
    logic       rst_n;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    assign rst_n = release_sync[1];

    // CLOCK GATE
    // The code bits are live on the slices, so they stay unclocked through normal reads and writes.
    logic enable;

    assign enable = cal | cal_busy | code_shift | !rst_n;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));

    // DECISION OF THE COLUMN UNDER SEARCH
    // DOUT settles up to 3 ns after the firing edge, and the column select alone takes 2 ns at the
    // slow corner, so the firing is sampled on the next edge and decided one edge later.
    logic [3:0] current;
    logic [3:0] trial_bit;
    logic [3:0] kept;
    logic       ends;
    logic       outward;

    assign current   = code[4*column +: 4];
    assign trial_bit = 4'b0001 << bit_index;
    assign kept      = keep ? current : current & ~trial_bit;
    assign ends      = kept == 4'b0000 || kept == FULL;
    assign outward   = (current == 4'b0000 && !keep) || (current == FULL && keep);

    // CODE WRITE
    // One column's code is written on an edge at most, so a single decoder and one multiplexer
    // per bit serve the whole store.
    logic       write;
    logic [3:0] written;
    logic       shift;

    assign write   = state == LOAD || (state == DECIDE && fired && !end_check);
    assign written = state == LOAD ? MID : (bit_index != 2'd0 ? kept | (trial_bit >> 1) : kept);
    assign shift   = state == IDLE && !cal && code_shift;
    assign code_so = code[0];

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            for (int c = 0; c < 16; c++) code[4*c +: 4] <= MID;
        end else if (shift) begin
            code <= {code_load ? code_si : code[0], code[63:1]};
        end else if (write) begin
            code[4*column +: 4] <= written;
        end
    end

    // READY SAMPLE
    // READY rises at wake without reference to CLK. It is sampled once, so every flop of the
    // search sees the same value, and a firing that the control refused is simply repeated.
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) ready_seen <= 1'b0;
        else        ready_seen <= ready;

    // SEARCH
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            column    <= '0;
            bit_index <= 2'd3;
            end_check <= 1'b0;
            cal_busy  <= 1'b0;
            cal_fire  <= 1'b0;
            cal_fail  <= 1'b0;
            half      <= 1'b0;
            fired     <= 1'b0;
            keep      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (cal) begin
                        state    <= LOAD;
                        column   <= '0;
                        cal_busy <= 1'b1;
                        cal_fail <= 1'b0;
                    end

                // The column's code goes to 1000 with HALF high, a whole precharge cycle ahead
                // of its first firing.
                LOAD: begin
                    state     <= SET;
                    cal_fire  <= ready_seen;
                    bit_index <= 2'd3;
                    end_check <= 1'b0;
                    half      <= 1'b1;
                end

                SET:
                    if (cal_fire && ready_seen) begin
                        state    <= WAIT;
                        cal_fire <= 1'b0;
                    end else begin
                        cal_fire <= ready_seen;
                    end

                WAIT: begin
                    state <= DECIDE;
                    fired <= accepted;
                    keep  <= dout[column];
                end

                // Only a firing that the control accepted is decided; any other is repeated.
                DECIDE:
                    if (!fired) begin
                        state    <= SET;
                        cal_fire <= ready_seen;
                    end else if (!end_check && bit_index != 2'd0) begin
                        state     <= SET;
                        cal_fire  <= ready_seen;
                        bit_index <= bit_index - 2'd1;
                    end else if (!end_check && ends) begin
                        state     <= SET;
                        cal_fire  <= ready_seen;
                        end_check <= 1'b1;
                        half      <= 1'b0;
                    end else begin
                        if (end_check && outward) cal_fail <= 1'b1;

                        if (column == 4'd15) begin
                            state    <= IDLE;
                            cal_busy <= 1'b0;
                            half     <= 1'b0;
                        end else begin
                            state  <= LOAD;
                            column <= column + 4'd1;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
