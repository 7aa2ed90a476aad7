//==========================================================================
// cavrix_macro_model.sv   behavioural macro for the controller bench
//==========================================================================
`timescale 1ns / 1ps

module cavrix_macro_model #(
    parameter longint PD_MIN_NS = 5000    // shorter power-downs leave written data
) (
    input  logic        CLK,
    input  logic        SLEEP,
    input  logic        BLEED,
    input  logic        RE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    //----------------------------------------------------------------------
    // Cells
    //----------------------------------------------------------------------
    // A cell written w falls to its start-up value when a skew bleed lasts
    // longer than its floor for w. The bench sets every field.
    logic   value   [256];
    logic   startup [256];
    longint floor0  [256];
    longint floor1  [256];

    //----------------------------------------------------------------------
    // Records for the bench
    //----------------------------------------------------------------------
    int     violations = 0;
    int     reads      = 0;
    int     writes     = 0;
    int     bleeds     = 0;
    int     powerdowns = 0;
    longint bleed_ns [128];
    longint pd_ns    [64];

    task automatic violation(input string what);
        violations++;
        $display("model: %0.1f ns: %s", $realtime, what);
    endtask

    //----------------------------------------------------------------------
    // Timing checks
    //----------------------------------------------------------------------
    localparam realtime SETUP_NS     = 2.0;
    localparam realtime HOLD_NS      = 1.0;
    localparam realtime WAKE_NS      = 1000.0;   // 50 cycles before the first access
    localparam realtime QUIET_NS     = 930.0;    // CLK low for the first 47 of them

    realtime last_change = -1.0e9;
    realtime last_fall   = -1.0e9;
    realtime sleep_fall  = -1.0e9;
    logic    unended     = 1'b0;

    always @(RE or WE or A or D or SLEEP or BLEED) begin
        if ($realtime - last_fall < HOLD_NS) violation("input changed within the hold time of a CLK fall");
        last_change = $realtime;
    end

    always @(posedge CLK or negedge CLK)
        if (SLEEP) violation("CLK edge while SLEEP is high");

    always @(posedge CLK)
        if ($realtime - sleep_fall < QUIET_NS) violation("CLK rise in the quiet part of the wake wait");

    //----------------------------------------------------------------------
    // Accesses
    //----------------------------------------------------------------------
    logic       rd_pending = 1'b0;
    logic [3:0] rd_row;

    always @(negedge CLK) begin
        last_fall = $realtime;
        if ($realtime - last_change < SETUP_NS) violation("input changed within the setup time of a CLK fall");
        if ((RE || WE) && $realtime - sleep_fall < WAKE_NS) violation("access within 50 cycles of the wake");
        unended    = RE | WE;
        rd_pending = 1'b0;
        if (WE) begin
            writes++;
            for (int c = 0; c < 16; c++) value[16*A + c] = D[c];
        end else if (RE) begin
            reads++;
            rd_pending = 1'b1;
            rd_row     = A;
        end
    end

    // Q holds until the next read evaluates, then is valid 3 ns after the rise
    always @(posedge CLK) begin
        unended = 1'b0;
        if (rd_pending) begin
            logic [15:0] row;
            for (int c = 0; c < 16; c++) row[c] = value[16*rd_row + c];
            Q <= #0.3 'x;
            Q <= #3.0 row;
        end
    end

    //----------------------------------------------------------------------
    // Sleep
    //----------------------------------------------------------------------
    typedef enum {AWAKE, SKEW, POWERDOWN} mode_t;
    mode_t   mode = AWAKE;
    realtime mode_start = 0.0;

    task automatic end_bleed(input longint t);
        bleed_ns[bleeds % 128] = t;
        bleeds++;
        for (int i = 0; i < 256; i++)
            if ((value[i] === 1'b1 && t > floor1[i]) || (value[i] === 1'b0 && t > floor0[i]))
                value[i] = startup[i];
    endtask

    task automatic end_powerdown(input longint t);
        pd_ns[powerdowns % 64] = t;
        powerdowns++;
        if (t >= PD_MIN_NS)
            for (int i = 0; i < 256; i++) value[i] = startup[i];
    endtask

    // SLEEP and BLEED may change in one time step: judge them once settled
    always @(SLEEP or BLEED) begin
        mode_t   next;
        longint  t;
        #0.01;
        if (!SLEEP)     next = AWAKE;
        else if (BLEED) next = POWERDOWN;
        else            next = SKEW;
        t    = longint'($realtime - mode_start);
        if (next != mode) begin
            case (mode)
                AWAKE: begin
                    if (unended) violation("SLEEP rose before a rise ended the last access");
                    Q <= #1.0 16'h0000;
                end
                SKEW:      end_bleed(t);
                POWERDOWN: if (next == SKEW) violation("BLEED fell while SLEEP is high");
                           else end_powerdown(t);
            endcase
            if (next == AWAKE) sleep_fall = $realtime;
            mode       = next;
            mode_start = $realtime;
        end
    end

endmodule
