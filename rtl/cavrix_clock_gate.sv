//==========================================================================
// cavrix_clock_gate.sv   glitch-free gate of the macro clock
//==========================================================================
`timescale 1ns / 1ps

module cavrix_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    // The kit's integrated gate, so that STA checks the enable from Liberty
    sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;
    always_latch if (!clk) enable_latched = enable;
    assign gated = clk & enable_latched;
`endif

endmodule
