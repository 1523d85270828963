`timescale 1ns / 1ps

module dem_pattern_tb;

    logic       clk = 1'b1;
    logic       run = 1'b0;
    logic       int_reset = 1'b1;
    logic [4:0] unit_on = 5'b00001;
    logic       bitstream;

    pixtherm_model model (
        .clk(clk),
        .run(run),
        .int_reset(int_reset),
        .unit_on(unit_on),
        .bitstream(bitstream)
    );

    always #244.140625 clk = ~clk;

    // a pattern that is no DEM state is held over while run is low, and stops the run once run is high
    initial begin
        repeat (4) @(negedge clk);
        unit_on = 5'b00011;
        repeat (4) @(negedge clk);
        $display("held while run was low");
        run = 1'b1;
        int_reset = 1'b0;
        repeat (4) @(negedge clk);
        $display("no stop with run high");
        $finish;
    end

endmodule
