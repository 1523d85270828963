`timescale 1ns / 1ps

module power_bench;

    localparam int SLOT_CYCLES = 32;
    localparam int GAP_CYCLES = 16;
    localparam int MAX_BITS = 16384;
    localparam realtime HALF_PERIOD = 488.28125 / 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bitstream = 1'b0;

    wire run, int_reset, done;
    wire [4:0] unit_on;
    wire [15:0] code;
    wire [14:0] ones1, ones2;

    controller dut (
        .clk, .rst_n, .start,
        .slot_cycles(12'(SLOT_CYCLES)), .gap_cycles(8'(GAP_CYCLES)),
        .bitstream, .run, .int_reset, .unit_on, .code, .ones1, .ones2, .done
    );

    always #(HALF_PERIOD) clk = ~clk;

    logic bits [0:MAX_BITS-1];
    string bits_file, vcd_file, summary_file;
    int bit_count;
    integer summary;
    int cycle = 0;
    int counted = 0;
    int expected1 = 0;
    int expected2 = 0;
    bit converting = 1'b0;
    bit finished = 1'b0;
    realtime slot_begin;

    function automatic longint ps(input realtime t);
        return longint'(t * 1000.0);
    endfunction

    // the bench's own count: a bit counts where run is high at the rising edge
    always @(posedge clk) begin
        if (converting && run) begin
            counted++;
            if (counted <= 5 * SLOT_CYCLES)
                expected1 += bitstream;
            else
                expected2 += bitstream;
        end
    end

    always @(posedge run) slot_begin = $realtime;
    always @(negedge run) if (converting) $fdisplay(summary, "slot %0d %0d", ps(slot_begin), ps($realtime));

    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("bit_count=%d", bit_count)
                || !$value$plusargs("vcd=%s", vcd_file)
                || !$value$plusargs("summary=%s", summary_file))
            $fatal(1, "power_bench: +bits, +bit_count, +vcd and +summary are needed");
        if (bit_count > MAX_BITS)
            bit_count = MAX_BITS;
        $readmemb(bits_file, bits, 0, bit_count - 1);
        summary = $fopen(summary_file, "w");
        $dumpfile(vcd_file);
        $dumpvars(0, dut);

        // reset released with start low
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #10 start = 1'b1;

        // each bit arrives 10 ns after the falling edge, as the comparator's would
        @(negedge clk);
        converting = 1'b1;
        $fdisplay(summary, "begin %0d", ps($realtime));
        forever begin
            if (cycle >= bit_count || bits[cycle] === 1'bx)
                $fatal(1, "power_bench: the bits file ends at cycle %0d", cycle);
            #10 bitstream = bits[cycle];
            start = 1'b0;
            cycle++;
            @(negedge clk);
            if (finished)
                break;
        end

        // the conversion ends at the falling edge after done
        $fdisplay(summary, "end %0d", ps($realtime));
        $fdisplay(summary, "counted %0d", counted);
        $fdisplay(summary, "expected %0d %0d", expected1, expected2);
        $fdisplay(summary, "result %0d %0d %0d", ones1, ones2, $signed(code));
        $fclose(summary);
        $finish;
    end

    always @(posedge done) finished = 1'b1;

endmodule
