//==========================================================================
// ctrl_model_case.sv   known answers of the behavioural macro
//==========================================================================
`timescale 1ns / 1ps

module ctrl_model_case;

    logic        clk = 1'b0, sleep = 1'b1, bleed = 1'b1, re = 1'b0, we = 1'b0;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    wire  [15:0] q;

    cavrix_macro_model macro (.CLK(clk), .SLEEP(sleep), .BLEED(bleed), .RE(re), .WE(we), .A(a), .D(d), .Q(q));

    // One clocked cycle from a rise; inputs change 1 ns after it
    task automatic cycle(input logic r, input logic w, input logic [3:0] row, input logic [15:0] data);
        clk = 1'b1;
        #1 {re, we, a, d} = {r, w, row, data};
        #9 clk = 1'b0;
        #10;
    endtask

    task automatic wake();
        #1 sleep = 1'b0;
        bleed = 1'b0;
        #1019;
    endtask

    task automatic read_row(input logic [3:0] row, output logic [15:0] value);
        cycle(1'b1, 1'b0, row, '0);
        cycle(1'b0, 1'b0, '0, '0);
        #4 value = q;
        #16;
    endtask

    logic [15:0] r0, r1, r2;

    initial begin
        for (int i = 0; i < 256; i++) begin
            macro.startup[i] = i % 2;
            macro.value[i]   = 1'b0;
            macro.floor0[i]  = 64'd1_000_000;
            macro.floor1[i]  = i < 8 ? 64'd2000 : 64'd4000;
        end

        // A power-down shorter than the model's minimum keeps written data
        #100 wake();
        read_row(0, r0);

        // Ones written, a 3 us skew bleed: cells 0 to 7 fall to their start-up value
        cycle(1'b0, 1'b1, 0, 16'hFFFF);
        cycle(1'b0, 1'b0, 0, 16'h0000);
        #1 sleep = 1'b1;
        #3000 wake();
        read_row(0, r1);

        // A long power-down gives the start-up values
        cycle(1'b0, 1'b0, 0, 16'h0000);
        #1 {sleep, bleed} = 2'b11;
        #6000 wake();
        read_row(0, r2);

        // An access within the 50-cycle wait
        cycle(1'b0, 1'b0, 0, 16'h0000);
        #1 sleep = 1'b1;
        #100 #1 sleep = 1'b0;
        #100 cycle(1'b1, 1'b0, 0, '0);
        cycle(1'b0, 1'b0, 0, '0);

        $display("short power-down %h", r0);
        $display("skew bleed %h", r1);
        $display("long power-down %h", r2);
        $display("violations %0d", macro.violations);
        $finish;
    end

endmodule
