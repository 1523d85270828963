`timescale 1ns / 1ps

// stand-in for the real-number model with a known bitstream, +pattern=ones, zeros, first (a one
// in the first counted cycle of each slot) or last (a one in cycle +slot=N of each slot)
module pixtherm_model (input logic clk, input logic run, input logic int_reset, input logic [4:0] unit_on,
                       output logic bitstream);
    string      pattern;
    int         slot_cycles = 0;
    int         counted = 0;
    logic       last_run = 1'b0;
    logic [4:0] last_unit_on = 5'b0;

    initial begin
        if (!$value$plusargs("pattern=%s", pattern))
            $fatal(1, "pattern model: no +pattern");
        if (pattern == "last" && !$value$plusargs("slot=%d", slot_cycles))
            $fatal(1, "pattern model: no +slot");
        bitstream = 1'b0;
    end

    always @(negedge clk) begin
        #1;
        if (!run)
            counted = 0;
        else if (!last_run || unit_on != last_unit_on)
            counted = 1;
        else
            counted++;
        case (pattern)
            "ones": bitstream = 1'b1;
            "zeros": bitstream = 1'b0;
            "first": bitstream = counted == 1;
            "last": bitstream = counted == slot_cycles;
            default: $fatal(1, "pattern model: no pattern %s", pattern);
        endcase
        last_run = run;
        last_unit_on = unit_on;
    end
endmodule
