//==========================================================================
// cavrix_enroll_tb.sv   self-checking bench of the enrollment controller
//==========================================================================
`timescale 1ns / 1ps

module cavrix_enroll_tb;

    //----------------------------------------------------------------------
    // Design constants
    //----------------------------------------------------------------------
    localparam int      TB_FIRST     = 100;
    localparam int      TB_STEP      = 2;
    localparam int      TB_STEPS     = 48;
    localparam int      KEEP_TARGET  = 154;
    localparam int      PD_TICKS     = 10;
    localparam int      TICK_TIMEOUT = 1024;
    localparam realtime PERIOD_NS    = 20.0;
    localparam realtime TICK_NS      = 1000.0;
    localparam realtime TICK_PHASE   = 333.0;     // tick edges off the clock grid
    localparam realtime OUT_DELAY_NS = 1.0;       // controller outputs to the macro pins
    localparam realtime BLEED_SLOP   = 100.0;     // synchroniser latency on a bleed
    localparam longint  NEVER        = 64'd1_000_000_000_000;

    //----------------------------------------------------------------------
    // Clock, tick and controller
    //----------------------------------------------------------------------
    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    logic    tick_on   = 1'b1;
    logic    tick      = 1'b0;
    realtime last_tick = 0.0;
    initial begin
        #(TICK_PHASE);
        forever begin
            if (tick_on) begin
                tick      = 1'b1;
                last_tick = $realtime;
            end
            #(TICK_NS / 2) tick = 1'b0;
            #(TICK_NS / 2);
        end
    end

    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        step_start = 1'b0;
    logic [11:0] step_tb = '0;

    logic        m_clk, m_sleep, m_bleed, m_re, m_we;
    logic [3:0]  m_a;
    logic [15:0] m_d, m_q;
    logic        busy, done, fail;
    logic [11:0] tb_chosen;
    logic [8:0]  kept;
    logic [255:0] fingerprint, mask;

    // The routed netlist (GATES) has the defaults built in
    cavrix_enroll
`ifndef GATES
    #(
        .PD_TICKS(PD_TICKS), .TB_FIRST(TB_FIRST), .TB_STEP(TB_STEP), .TB_STEPS(TB_STEPS),
        .KEEP_TARGET(KEEP_TARGET), .TICK_TIMEOUT(TICK_TIMEOUT)
    )
`endif
    dut (
        .clk(clk), .rst_n(rst_n), .tick(tick),
        .start(start), .step_start(step_start), .step_tb(step_tb),
        .m_clk(m_clk), .m_sleep(m_sleep), .m_bleed(m_bleed), .m_re(m_re), .m_we(m_we),
        .m_a(m_a), .m_d(m_d), .m_q(m_q),
        .busy(busy), .done(done), .fail(fail), .tb_chosen(tb_chosen), .kept(kept),
        .fingerprint(fingerprint), .mask(mask)
    );

    //----------------------------------------------------------------------
    // Macro
    //----------------------------------------------------------------------
    wire        p_sleep, p_bleed, p_re, p_we;
    wire [3:0]  p_a;
    wire [15:0] p_d;
    assign #(OUT_DELAY_NS) {p_sleep, p_bleed, p_re, p_we, p_a, p_d} = {m_sleep, m_bleed, m_re, m_we, m_a, m_d};

    cavrix_macro_model macro (
        .CLK(m_clk), .SLEEP(p_sleep), .BLEED(p_bleed), .RE(p_re), .WE(p_we), .A(p_a), .D(p_d), .Q(m_q)
    );

    //----------------------------------------------------------------------
    // Fixed-seed draws
    //----------------------------------------------------------------------
    logic [31:0] rng;

    function automatic logic [31:0] draw();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return rng;
    endfunction

    function automatic int uniform(input int lo, input int hi);   // lo .. hi-1
        return lo + int'(draw() % (hi - lo));
    endfunction

    //----------------------------------------------------------------------
    // Cells of a case
    //----------------------------------------------------------------------
    // A cell's floor for the value opposing its start-up value is k + 0.5
    // ticks, so a bleed of n ticks turns it when k < n, whatever the tick phase.
    int flip_ticks [256];

    task automatic set_cell(input int i, input logic s, input int k);
        macro.startup[i] = s;
        flip_ticks[i]    = k;
        if (s) begin
            macro.floor0[i] = longint'((k + 0.5) * TICK_NS);
            macro.floor1[i] = NEVER;
        end else begin
            macro.floor1[i] = longint'((k + 0.5) * TICK_NS);
            macro.floor0[i] = NEVER;
        end
    endtask

    task automatic scramble();
        for (int i = 0; i < 256; i++) macro.value[i] = draw() & 1;
    endtask

    function automatic int kept_at(input int n);
        kept_at = 0;
        for (int i = 0; i < 256; i++) if (flip_ticks[i] < n) kept_at++;
    endfunction

    function automatic logic [255:0] mask_at(input int n);
        for (int i = 0; i < 256; i++) mask_at[i] = flip_ticks[i] < n;
    endfunction

    function automatic logic [255:0] startup_bits();
        for (int i = 0; i < 256; i++) startup_bits[i] = macro.startup[i];
    endfunction

    //----------------------------------------------------------------------
    // Checks
    //----------------------------------------------------------------------
    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic reset_dut();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    task automatic request(input bit one_step);
        @(posedge clk) #1 {start, step_start} = one_step ? 2'b01 : 2'b10;
        @(posedge clk) #1 {start, step_start} = 2'b00;
        repeat (3) @(posedge clk);
    endtask

    // Waits for done within a count of clock cycles; returns the count
    task automatic wait_done(input int limit, output int cycles, input string name);
        cycles = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        check(done === 1'b1, $sformatf("%s: no done within %0d cycles", name, limit));
    endtask

    task automatic check_powered_down(input string name);
        #(2 * PERIOD_NS);
        check(m_sleep === 1'b1 && m_bleed === 1'b1 && busy === 1'b0,
              $sformatf("%s: the macro is not left in power-down", name));
    endtask

    //----------------------------------------------------------------------
    // A whole enrollment
    //----------------------------------------------------------------------
    task automatic enroll(input string name);
        int      expect_step, cycles, v0, b0, p0, steps_run, n;
        realtime t_start;
        logic [255:0] fp_expected;

        expect_step = -1;
        for (int i = 0; i < TB_STEPS && expect_step < 0; i++)
            if (kept_at(TB_FIRST + i * TB_STEP) >= KEEP_TARGET) expect_step = i;
        steps_run   = expect_step < 0 ? TB_STEPS : expect_step + 1;
        fp_expected = startup_bits();

        reset_dut();
        scramble();
        v0 = macro.violations;
        b0 = macro.bleeds;
        p0 = macro.powerdowns;
        macro.reads  = 0;
        macro.writes = 0;
        t_start = $realtime;
        request(0);
        wait_done(steps_run * 2 * (TB_FIRST + TB_STEPS * TB_STEP + 10) * 50 + 10000, cycles, name);

        check(macro.violations == v0, $sformatf("%s: %0d protocol violations", name, macro.violations - v0));
        check(macro.powerdowns == p0 + 1 && macro.pd_ns[p0 % 64] >= longint'(PD_TICKS * TICK_NS),
              $sformatf("%s: power-down of %0d ns before the fingerprint", name, macro.pd_ns[p0 % 64]));
        check(macro.bleeds == b0 + 2 * steps_run,
              $sformatf("%s: %0d bleeds, %0d expected", name, macro.bleeds - b0, 2 * steps_run));
        for (int j = 0; j < macro.bleeds - b0 && j < 128; j++) begin
            n = TB_FIRST + (j / 2) * TB_STEP;
            check(macro.bleed_ns[(b0 + j) % 128] >= longint'(n * TICK_NS) &&
                  macro.bleed_ns[(b0 + j) % 128] <= longint'(n * TICK_NS + BLEED_SLOP),
                  $sformatf("%s: bleed %0d lasted %0d ns for %0d ticks", name, j, macro.bleed_ns[(b0 + j) % 128], n));
        end
        check(macro.reads == 16 + 32 * steps_run && macro.writes == 32 * steps_run,
              $sformatf("%s: %0d reads and %0d writes", name, macro.reads, macro.writes));
        check(fingerprint === fp_expected, $sformatf("%s: fingerprint differs", name));

        if (expect_step < 0) begin
            check(fail === 1'b1, $sformatf("%s: no failure flag with no T_B reaching the target", name));
            check(tb_chosen === '0, $sformatf("%s: T_B %0d delivered on a failure", name, tb_chosen));
            $display("%s: target never reached, fail flag %b after %0d steps", name, fail, TB_STEPS);
        end else begin
            n = TB_FIRST + expect_step * TB_STEP;
            check(fail === 1'b0, $sformatf("%s: failure flag raised", name));
            check(tb_chosen === 12'(n), $sformatf("%s: T_B %0d ticks, %0d expected", name, tb_chosen, n));
            check(kept === 9'(kept_at(n)), $sformatf("%s: kept %0d, %0d expected", name, kept, kept_at(n)));
            check(mask === mask_at(n), $sformatf("%s: mask differs in %0d cells", name,
                                                 $countones(mask ^ mask_at(n))));
            $display("%s: T_B %0d ticks at step %0d, %0d cells kept, fail flag %b", name, tb_chosen,
                     expect_step, kept, fail);
        end
        check_powered_down(name);
    endtask

    //----------------------------------------------------------------------
    // Cases
    //----------------------------------------------------------------------
    int cycles, b0, r0, w0, k;
    logic [255:0] fp_before;
    realtime t_req, t_wake;

    initial begin
        rng = 32'h2545F491;
        #1;

        // Target reached at a middle step, drawn
        for (int i = 0; i < 256; i++) set_cell(i, draw() & 1, uniform(60, 160));
        enroll("drawn");

        // One step at a given T_B: no power-down, fingerprint or search
        fp_before = fingerprint;
        b0 = macro.bleeds; r0 = macro.reads; w0 = macro.writes;
        scramble();
        step_tb = 12'd131;
        t_req = $realtime;
        fork
            @(negedge p_sleep) t_wake = $realtime;
        join_none
        request(1);
        wait_done(2 * 200 * 50 + 2000, cycles, "one step");
        check(t_wake - t_req < 5 * PERIOD_NS, "one step: a power-down before the wake");
        check(macro.bleeds == b0 + 2 && macro.reads == r0 + 32 && macro.writes == w0 + 32,
              "one step: not two passes alone");
        for (int j = 0; j < 2; j++)
            check(macro.bleed_ns[(b0 + j) % 128] >= longint'(131 * TICK_NS) &&
                  macro.bleed_ns[(b0 + j) % 128] <= longint'(131 * TICK_NS + BLEED_SLOP),
                  $sformatf("one step: bleed of %0d ns", macro.bleed_ns[(b0 + j) % 128]));
        check(fail === 1'b0 && tb_chosen === 12'd131, "one step: fail flag or T_B");
        check(kept === 9'(kept_at(131)) && mask === mask_at(131), "one step: mask or kept count");
        check(fingerprint === fp_before, "one step: fingerprint changed");
        $display("one step: T_B %0d ticks, %0d cells kept, fail flag %b", tb_chosen, kept, fail);
        check_powered_down("one step");

        // One step at no T_B at all
        step_tb = 12'd0;
        request(1);
        wait_done(16, cycles, "one step at zero");
        check(fail === 1'b1, "one step at zero: no failure flag");
        $display("one step at zero: fail flag %b", fail);
        check_powered_down("one step at zero");

        // Exactly the target at step 5 and one cell short at step 4
        for (int i = 0; i < 256; i++) begin
            if      (i < KEEP_TARGET - 1) k = uniform(0, TB_FIRST + 4 * TB_STEP);
            else if (i == KEEP_TARGET - 1) k = TB_FIRST + 4 * TB_STEP;
            else                           k = uniform(TB_FIRST + 5 * TB_STEP, 400);
            set_cell(i, draw() & 1, k);
        end
        enroll("at the target");

        // Target reached at the first step
        for (int i = 0; i < 256; i++) set_cell(i, draw() & 1, uniform(0, 130));
        enroll("first step");

        // No T_B up to the last step reaches the target
        for (int i = 0; i < 256; i++) set_cell(i, draw() & 1, i < KEEP_TARGET - 1 ? uniform(0, 150) : 500);
        enroll("never");

        // No tick at all: a bounded stop
        reset_dut();
        tick_on = 1'b0;
        #(2 * TICK_NS);
        request(0);
        wait_done(TICK_TIMEOUT + 16, cycles, "no tick");
        check(fail === 1'b1, "no tick: no failure flag");
        $display("no tick: stopped %0d cycles after the request, fail flag %b", cycles + 4, fail);
        check_powered_down("no tick");
        tick_on = 1'b1;

        // Ticks stop during the first bleed
        for (int i = 0; i < 256; i++) set_cell(i, draw() & 1, uniform(60, 160));
        reset_dut();
        request(0);
        wait (p_sleep === 1'b1 && p_bleed === 1'b0);
        #(20 * TICK_NS);
        tick_on = 1'b0;
        #(TICK_NS);
        wait_done(TICK_TIMEOUT + 16, cycles, "lost tick");
        check(fail === 1'b1, "lost tick: no failure flag");
        $display("lost tick: stopped %0.0f ns after the last tick, fail flag %b", $realtime - last_tick, fail);
        check(($realtime - last_tick) / PERIOD_NS < TICK_TIMEOUT + 16, "lost tick: stop not bounded");
        check_powered_down("lost tick");
        tick_on = 1'b1;

        check(macro.violations == 0, $sformatf("%0d protocol violations in all", macro.violations));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
