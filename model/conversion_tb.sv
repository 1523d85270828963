`timescale 1ns / 1ps

module conversion_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] slot_cycles;
    logic [7:0]  gap_cycles;
    logic        bitstream;
    logic        run;
    logic        int_reset;
    logic [4:0]  unit_on;
    logic [15:0] code;
    logic [14:0] ones1;
    logic [14:0] ones2;
    logic        done;

    int  slots;
    int  gaps;
    int  conversions;
    int  waited;
    int  limit;

    controller sequencer (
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

    pixtherm_model model (
        .clk(clk),
        .run(run),
        .int_reset(int_reset),
        .unit_on(unit_on),
        .bitstream(bitstream)
    );

    // with +bits=PATH, the first conversion's bitstream one line a cycle, from the falling edge
    // that takes start to four cycles after done, for the routed controller's power run
    string  bits_path;
    integer bits_file = 0;
    bit     recording = 1'b0;
    int     after_done = -1;

    initial
        if ($value$plusargs("bits=%s", bits_path)) begin
            bits_file = $fopen(bits_path, "w");
            if (bits_file == 0) $fatal(1, "conversion_tb: cannot write %s", bits_path);
        end

    always @(negedge clk)
        if (bits_file != 0 && start === 1'b1 && after_done < 0)
            recording = 1'b1;

    always @(posedge clk)
        if (recording) begin
            $fdisplay(bits_file, "%0d", bitstream);
            if (after_done >= 0) after_done++;
            if (done === 1'b1 && after_done < 0) after_done = 0;
            if (after_done == 4) begin
                recording = 1'b0;
                $fclose(bits_file);
                bits_file = 0;
            end
        end

    // 2.048 MHz in simulated time only; the model takes its time base from clock_hz
    always #244.140625 clk = ~clk;

    initial begin
        if (!$value$plusargs("slot_cycles=%d", slots))
            $fatal(1, "conversion_tb: give +slot_cycles=N");
        if (!$value$plusargs("gap_cycles=%d", gaps))
            $fatal(1, "conversion_tb: give +gap_cycles=N");
        if (!$value$plusargs("conversions=%d", conversions))
            $fatal(1, "conversion_tb: give +conversions=N");
        if (slots < 1 || slots > 4095)
            $fatal(1, "conversion_tb: slot_cycles %0d outside 1 to 4095", slots);
        if (gaps < 0 || gaps > 255)
            $fatal(1, "conversion_tb: gap_cycles %0d outside 0 to 255", gaps);
        if (conversions < 1)
            $fatal(1, "conversion_tb: conversions %0d under 1", conversions);
        slot_cycles = 12'(slots);
        gap_cycles = 8'(gaps);
        limit = 10 * (slots + gaps + 1) + 10;

        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        // start changes at rising edges and is taken by the controller at the falling edge between
        for (int conversion = 1; conversion <= conversions; conversion++) begin
            @(posedge clk);
            start = 1'b1;
            @(posedge clk);
            start = 1'b0;
            waited = 0;
            do begin
                @(negedge clk);
                waited++;
                if (waited > limit)
                    $fatal(1, "conversion_tb: no done within %0d cycles of conversion %0d",
                           limit, conversion);
            end while (done !== 1'b1);
            $display("conversion %0d ones1 %0d ones2 %0d code %0d",
                     conversion, ones1, ones2, $signed(code));
            $display("noise %0d frontend %.6f ota %.6f ktc %.6f",
                     conversion, model.noise_code_frontend, model.noise_code_ota, model.noise_code_ktc);
        end
        $finish;
    end

endmodule
