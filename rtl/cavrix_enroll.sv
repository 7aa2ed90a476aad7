//==========================================================================
// cavrix_enroll.sv   enrollment controller of the Cavrix macro
//==========================================================================
`timescale 1ns / 1ps

module cavrix_enroll #(
    parameter int TB_BITS      = 12,
    parameter int PD_TICKS     = 10,    // minimum power-down; placeholder until its sweep is built
    parameter int TB_FIRST     = 100,   // ticks; tt chose 158 at a 1 us tick
    parameter int TB_STEP      = 2,
    parameter int TB_STEPS     = 48,
    parameter int KEEP_TARGET  = 154,   // 60.2% of 256 cells
    parameter int WAKE_CYCLES  = 50,    // 1 us at 50 MHz before the first access
    parameter int WAKE_QUIET   = 47,    // of which CLK held low while the cells resolve
    parameter int TICK_TIMEOUT = 1024   // clock cycles between ticks before giving up
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               tick,

    // Requests
    input  logic               start,
    input  logic               step_start,
    input  logic [TB_BITS-1:0] step_tb,

    // Macro
    output logic               m_clk,
    output logic               m_sleep,
    output logic               m_bleed,
    output logic               m_re,
    output logic               m_we,
    output logic [3:0]         m_a,
    output logic [15:0]        m_d,
    input  logic [15:0]        m_q,

    // Results
    output logic               busy,
    output logic               done,
    output logic               fail,
    output logic [TB_BITS-1:0] tb_chosen,
    output logic [8:0]         kept,
    output logic [255:0]       fingerprint,
    output logic [255:0]       mask
);

    //----------------------------------------------------------------------
    // States
    //----------------------------------------------------------------------
    typedef enum logic [3:0] {
        S_IDLE, S_PD_ALIGN, S_PD_WAIT, S_WAKE, S_READ, S_WRITE, S_ALIGN, S_BLEED, S_EVAL
    } state_t;

    // What the next read burst fills, and what the next write burst writes
    typedef enum logic [2:0] {
        P_FP, P_W1, P_R1, P_W2, P_R2
    } phase_t;

    localparam int STEP_BITS = $clog2(TB_STEPS + 1);
    localparam int WD_BITS   = $clog2(TICK_TIMEOUT + 1);

    state_t               state, state_d;
    phase_t               phase, phase_d;
    logic [5:0]           count, count_d;
    logic [STEP_BITS-1:0] step, step_d;
    logic [TB_BITS-1:0]   tb_cur, tb_cur_d;
    logic                 one_step, one_step_d;
    logic [WD_BITS-1:0]   wd, wd_d;

    //----------------------------------------------------------------------
    // Request edges
    //----------------------------------------------------------------------
    logic start_q, start_qq, step_q, step_qq;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_q, start_qq, step_q, step_qq} <= '0;
        else        {start_q, start_qq, step_q, step_qq} <= {start, start_q, step_start, step_q};

    wire go_enroll = start_q & ~start_qq;
    wire go_step   = step_q & ~step_qq;

    //----------------------------------------------------------------------
    // Tick synchroniser
    //----------------------------------------------------------------------
    logic tick_s1, tick_s2, tick_s3;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {tick_s1, tick_s2, tick_s3} <= '0;
        else        {tick_s1, tick_s2, tick_s3} <= {tick, tick_s1, tick_s2};

    wire tick_edge = tick_s2 & ~tick_s3;

    //----------------------------------------------------------------------
    // Sleep timer on the tick
    //----------------------------------------------------------------------
    // The timer counts tick edges in the tick's own domain, so it runs with the
    // system clock stopped through a long sleep. The clock domain arms it right
    // after a tick edge, far from the next one, and sees its end through a
    // synchroniser.
    logic               arm, arm_d;
    logic [TB_BITS-1:0] target, target_d;
    logic [TB_BITS-1:0] tick_count;
    logic               tick_done;
    logic               done_s1, done_s2;

    wire timer_clear_n = rst_n & arm;

    always_ff @(posedge tick or negedge timer_clear_n)
        if (!timer_clear_n) begin
            tick_count <= '0;
            tick_done  <= 1'b0;
        end else if (!tick_done) begin
            tick_count <= tick_count + 1'b1;
            tick_done  <= (tick_count + 1'b1 == target);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {done_s1, done_s2} <= '0;
        else        {done_s1, done_s2} <= {tick_done, done_s1};

    wire timer_done = done_s2;

    //----------------------------------------------------------------------
    // Next state
    //----------------------------------------------------------------------
    wire waiting   = (state == S_PD_ALIGN) | (state == S_PD_WAIT) | (state == S_ALIGN) | (state == S_BLEED);
    wire tick_lost = waiting & ~tick_edge & (wd == WD_BITS'(TICK_TIMEOUT - 1));

    logic               finish, finish_fail;
    logic [TB_BITS-1:0] chosen_d;

    always_comb begin
        state_d     = state;
        phase_d     = phase;
        count_d     = count + 1'b1;
        step_d      = step;
        tb_cur_d    = tb_cur;
        one_step_d  = one_step;
        finish      = 1'b0;
        finish_fail = 1'b0;
        chosen_d    = tb_cur;

        case (state)
            S_IDLE:
                if (go_enroll) begin
                    state_d    = S_PD_ALIGN;
                    phase_d    = P_FP;
                    step_d     = '0;
                    tb_cur_d   = TB_BITS'(TB_FIRST);
                    one_step_d = 1'b0;
                end else if (go_step && step_tb == '0) begin
                    finish      = 1'b1;
                    finish_fail = 1'b1;
                end else if (go_step) begin
                    state_d    = S_WAKE;
                    phase_d    = P_W1;
                    tb_cur_d   = step_tb;
                    one_step_d = 1'b1;
                end

            S_PD_ALIGN:
                if (tick_edge) state_d = S_PD_WAIT;

            S_PD_WAIT:
                if (timer_done) state_d = S_WAKE;

            S_WAKE:
                if (count == 6'(WAKE_CYCLES - 1)) begin
                    if (phase == P_W1) state_d = S_WRITE;
                    else               state_d = S_READ;
                end

            // 16 accesses, then a clocked idle cycle whose rise ends the last one
            S_READ:
                if (count == 6'd16) begin
                    case (phase)
                        P_FP:    begin state_d = S_WRITE; phase_d = P_W1; end
                        P_R1:    begin state_d = S_WRITE; phase_d = P_W2; end
                        default:       state_d = S_EVAL;
                    endcase
                end

            S_WRITE:
                if (count == 6'd16) state_d = S_ALIGN;

            S_ALIGN:
                if (tick_edge) begin
                    state_d = S_BLEED;
                    if (phase == P_W1) phase_d = P_R1;
                    else               phase_d = P_R2;
                end

            S_BLEED:
                if (timer_done) state_d = S_WAKE;

            // The last pass-2 sample lands at the rise into this cycle
            S_EVAL:
                if (one_step) begin
                    finish = 1'b1;
                end else if (kept >= 9'(KEEP_TARGET)) begin
                    finish = 1'b1;
                end else if (step == STEP_BITS'(TB_STEPS - 1)) begin
                    finish      = 1'b1;
                    finish_fail = 1'b1;
                end else begin
                    state_d  = S_WRITE;
                    phase_d  = P_W1;
                    step_d   = step + 1'b1;
                    tb_cur_d = tb_cur + TB_BITS'(TB_STEP);
                end

            default: state_d = S_IDLE;
        endcase

        if (tick_lost & ~(state == S_PD_WAIT & timer_done) & ~(state == S_BLEED & timer_done)) begin
            finish      = 1'b1;
            finish_fail = 1'b1;
        end
        if (finish) state_d = S_IDLE;
        if (finish_fail) chosen_d = '0;
        if (state_d != state || state == S_IDLE) count_d = '0;

        wd_d = (state_d != state || tick_edge || !waiting) ? '0 : wd + 1'b1;
    end

    //----------------------------------------------------------------------
    // Macro outputs, registered from the next state
    //----------------------------------------------------------------------
    wire next_sleep = (state_d == S_IDLE) | (state_d == S_PD_ALIGN) | (state_d == S_PD_WAIT) |
                      (state_d == S_BLEED);
    wire next_bleed = (state_d == S_IDLE) | (state_d == S_PD_ALIGN) | (state_d == S_PD_WAIT);
    wire next_re    = (state_d == S_READ)  & (count_d < 6'd16);
    wire next_we    = (state_d == S_WRITE) & (count_d < 6'd16);
    wire next_clock = (state_d == S_READ) | (state_d == S_WRITE) |
                      ((state_d == S_WAKE) & (count_d >= 6'(WAKE_QUIET)));

    assign arm_d    = (state_d == S_PD_WAIT) | (state_d == S_BLEED);
    assign target_d = (state_d == S_PD_WAIT) ? TB_BITS'(PD_TICKS) : tb_cur_d;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= S_IDLE;
            phase    <= P_FP;
            count    <= '0;
            step     <= '0;
            tb_cur   <= '0;
            one_step <= 1'b0;
            wd       <= '0;
            arm      <= 1'b0;
            target   <= '0;
            m_sleep  <= 1'b1;
            m_bleed  <= 1'b1;
            m_re     <= 1'b0;
            m_we     <= 1'b0;
            m_a      <= '0;
            m_d      <= '0;
        end else begin
            state    <= state_d;
            phase    <= phase_d;
            count    <= count_d;
            step     <= step_d;
            tb_cur   <= tb_cur_d;
            one_step <= one_step_d;
            wd       <= wd_d;
            arm      <= arm_d;
            target   <= target_d;
            m_sleep  <= next_sleep;
            m_bleed  <= next_bleed;
            m_re     <= next_re;
            m_we     <= next_we;
            m_a      <= (next_re | next_we) ? count_d[3:0] : 4'd0;
            m_d      <= (next_we & (phase_d == P_W1)) ? 16'hFFFF : 16'h0000;
        end

    //----------------------------------------------------------------------
    // Macro clock gate
    //----------------------------------------------------------------------
    // The gate latches the next state's clock while CLK is low, so whole
    // cycles pass and no runt pulse reaches the macro.
    cavrix_clock_gate gate (.clk(clk), .enable(next_clock), .gated(m_clk));

    //----------------------------------------------------------------------
    // Read samples
    //----------------------------------------------------------------------
    // A read captured at the fall of cycle k is valid 3 ns after rise k+1 and
    // is sampled at rise k+2.
    logic       rd_valid;
    logic [3:0] rd_row;
    phase_t     rd_phase;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rd_valid <= 1'b0;
            rd_row   <= '0;
            rd_phase <= P_FP;
        end else begin
            rd_valid <= m_re;
            rd_row   <= m_a;
            rd_phase <= phase;
        end

    function automatic logic [4:0] ones(input logic [15:0] v);
        ones = '0;
        for (int i = 0; i < 16; i++) ones = ones + 5'(v[i]);
    endfunction

    // Mask compare: a cell is kept when both passes read the same value
    wire [15:0] pass1_row = mask[16*rd_row +: 16];
    wire [15:0] same      = ~(pass1_row ^ m_q);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fingerprint <= '0;
            mask        <= '0;
            kept        <= '0;
        end else begin
            if (state_d == S_READ && state != S_READ && phase == P_R2) kept <= '0;
            if (rd_valid) begin
                case (rd_phase)
                    P_FP: fingerprint[16*rd_row +: 16] <= m_q;
                    P_R1: mask[16*rd_row +: 16]        <= m_q;
                    P_R2: begin
                        mask[16*rd_row +: 16] <= same;
                        kept                  <= kept + 9'(ones(same));
                    end
                    default: ;
                endcase
            end
        end

    //----------------------------------------------------------------------
    // Status
    //----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            tb_chosen <= '0;
        end else if (finish) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            fail      <= finish_fail;
            tb_chosen <= chosen_d;
        end else if (state == S_IDLE && (go_enroll || go_step)) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
        end

endmodule
