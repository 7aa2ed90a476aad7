//==========================================================================
// cavrix_enroll_reset_tb.sv   unknown outputs after reset
//==========================================================================
`timescale 1ns / 1ps

module cavrix_enroll_reset_tb;

    localparam int OUTPUTS = 561;

    logic        clk = 1'b0;
    always #10 clk = ~clk;

    logic        rst_n, tick, start, step_start;
    logic [11:0] step_tb;
    logic [15:0] m_q;

    logic        m_clk, m_sleep, m_bleed, m_re, m_we, busy, done, fail;
    logic [3:0]  m_a;
    logic [15:0] m_d;
    logic [11:0] tb_chosen;
    logic [8:0]  kept;
    logic [255:0] fingerprint, mask;

    // Short timer settings, except on the routed netlist (GATES)
    cavrix_enroll
`ifndef GATES
    #(.PD_TICKS(2), .TB_FIRST(3), .TB_STEP(1), .TB_STEPS(2), .TICK_TIMEOUT(64))
`endif
    dut (
        .clk(clk), .rst_n(rst_n), .tick(tick),
        .start(start), .step_start(step_start), .step_tb(step_tb),
        .m_clk(m_clk), .m_sleep(m_sleep), .m_bleed(m_bleed), .m_re(m_re), .m_we(m_we),
        .m_a(m_a), .m_d(m_d), .m_q(m_q),
        .busy(busy), .done(done), .fail(fail), .tb_chosen(tb_chosen), .kept(kept),
        .fingerprint(fingerprint), .mask(mask)
    );

    wire [OUTPUTS-1:0] outputs = {m_clk, m_sleep, m_bleed, m_re, m_we, m_a, m_d, busy, done, fail,
                                  tb_chosen, kept, fingerprint, mask};

    //----------------------------------------------------------------------
    // Unknown bits
    //----------------------------------------------------------------------
    logic [OUTPUTS-1:0] unknown = '0;
    int                 checks  = 0;

    // Name of a bit of the concatenation above
    function automatic string name_of(input int i);
        if (i < 256) return $sformatf("mask[%0d]", i);
        if (i < 512) return $sformatf("fingerprint[%0d]", i - 256);
        if (i < 521) return $sformatf("kept[%0d]", i - 512);
        if (i < 533) return $sformatf("tb_chosen[%0d]", i - 521);
        if (i < 536) return i == 533 ? "fail" : i == 534 ? "done" : "busy";
        if (i < 552) return $sformatf("m_d[%0d]", i - 536);
        if (i < 556) return $sformatf("m_a[%0d]", i - 552);
        case (i)
            556: return "m_we";
            557: return "m_re";
            558: return "m_bleed";
            559: return "m_sleep";
            default: return "m_clk";
        endcase
    endfunction

    task automatic look();
        checks++;
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    // Both clock phases, a quarter period after each edge
    task automatic look_cycles(input int n);
        repeat (n) begin
            @(posedge clk) #5 look();
            @(negedge clk) #5 look();
        end
    endtask

    // A tick every 10 cycles while it runs
    logic tick_on = 1'b0;
    always begin
        #100 if (tick_on) tick = ~tick;
    end

    // Q follows the row address, as a macro would answer
    always @(posedge m_clk) if (m_re) m_q <= #3 {m_a, ~m_a, m_a, 4'b1010};

    //----------------------------------------------------------------------
    // Sequence
    //----------------------------------------------------------------------
    initial begin
        {tick, start, step_start, step_tb, m_q} = 'x;
        rst_n = 1'bx;

        // Reset with every other input unknown
        #3 rst_n = 1'b0;
        #1 look();
        look_cycles(4);

        // Release with idle inputs
        {tick, start, step_start, step_tb, m_q} = '0;
        @(negedge clk) rst_n = 1'b1;
        look_cycles(20);

        // An enrollment with ticks, then a reset in its midst
        tick_on = 1'b1;
        @(negedge clk) start = 1'b1;
        look_cycles(300);
        start = 1'b0;
        look_cycles(300);
        #7 rst_n = 1'b0;
        #1 look();
        look_cycles(4);
        @(negedge clk) rst_n = 1'b1;
        look_cycles(20);

        // The one-step entry from reset
        @(negedge clk) begin step_tb = 12'd2; step_start = 1'b1; end
        look_cycles(400);

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[i]) $display("unknown after reset: %s", name_of(i));
        $display("checks: %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
