`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 54;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [11:0] slot_cycles = 12'd4;
    logic [7:0]  gap_cycles = 8'd2;
    logic        bitstream = 1'b0;
    logic        run;
    logic        int_reset;
    logic [4:0]  unit_on;
    logic [15:0] code;
    logic [14:0] ones1;
    logic [14:0] ones2;
    logic        done;

    controller dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .slot_cycles(slot_cycles),
        .gap_cycles(gap_cycles),
        .bitstream(bitstream),
        .run(run),
        .int_reset(int_reset),
        .unit_on(unit_on),
        .code(code),
        .ones1(ones1),
        .ones2(ones2),
        .done(done)
    );

    always #244.141 clk = ~clk;

    // output bits seen unknown at any sample after reset
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic [OUTPUT_BITS-1:0] outputs;
    assign outputs = {run, int_reset, unit_on, code, ones1, ones2, done};

    bit finished = 1'b0;

    task automatic sample();
        if (done === 1'b1)
            finished = 1'b1;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
    endtask

    // a short conversion with an alternating bit, sampled every half cycle
    initial begin
        int unknowns;

        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #100 sample();
        rst_n = 1'b1;

        repeat (4) begin
            @(posedge clk) #100 sample();
            @(negedge clk) #100 sample();
        end
        start = 1'b1;
        @(negedge clk) #100 sample();
        start = 1'b0;
        repeat (100) begin
            @(posedge clk) #100 sample();
            bitstream = ~bitstream;
            @(negedge clk) #100 sample();
        end

        unknowns = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            unknowns += unknown[index];
        // without a done the outputs never moved, and the count would prove nothing
        if (finished)
            $display("reset_unknowns = %0d", unknowns);
        else
            $display("reset test: the conversion never ended");
        $finish;
    end

endmodule
