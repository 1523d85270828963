`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD = 244.141;
    localparam int GAP_LIMIT = 300;
    localparam int SLOT_LIMIT = 4100;
    localparam int DONE_LIMIT = 8;
    localparam int CYCLE_LIMIT = 400000;
    localparam int MESSAGE_LIMIT = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] slot_cycles = 12'd3200;
    logic [7:0]  gap_cycles = 8'd64;
    logic        bitstream;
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

    pixtherm_model model (
        .clk(clk),
        .run(run),
        .int_reset(int_reset),
        .unit_on(unit_on),
        .bitstream(bitstream)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // scoreboard state
    int    failures = 0;
    int    case_failures = 0;
    int    cycle = 0;
    int    own [2];
    real   predicted [2];
    real   vref = 0.0;
    real   level_in [1:10];
    string levels_name = "";

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            case_failures++;
            if (case_failures <= MESSAGE_LIMIT)
                $display("  check failed at cycle %0d: %s", cycle, message);
        end
    endfunction

    // the controller's analog controls may change only while clk is low
    always @(run or int_reset or unit_on)
        if (clk)
            check(1'b0, "run, int_reset or unit_on changed while clk was high");

    // levels of the ten DEM states, as written to the model's parameter file
    task automatic read_levels(input string path);
        int    file;
        string line;
        string name;
        real   value;
        real   col [1:10];
        real   rep [1:10];
        bit    have_col [1:10];
        bit    have_rep [1:10];
        bit    have_vref;

        have_vref = 1'b0;
        for (int k = 1; k <= 10; k++) begin
            have_col[k] = 1'b0;
            have_rep[k] = 1'b0;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            check(1'b0, $sformatf("cannot open %s", path));
            return;
        end
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s %f", name, value) != 2)
                continue;
            if (name == "vref") begin
                vref = value;
                have_vref = 1'b1;
            end
            for (int k = 1; k <= 10; k++) begin
                if (name == $sformatf("col_%0d", k)) begin
                    col[k] = value;
                    have_col[k] = 1'b1;
                end
                if (name == $sformatf("rep_%0d", k)) begin
                    rep[k] = value;
                    have_rep[k] = 1'b1;
                end
            end
        end
        $fclose(file);

        check(have_vref && vref > 0.0, $sformatf("no positive vref in %s", path));
        for (int k = 1; k <= 10; k++) begin
            check(have_col[k] && have_rep[k], $sformatf("col_%0d or rep_%0d missing in %s", k, k, path));
            level_in[k] = col[k] - rep[k];
        end
    endtask

    // one sample a cycle, in the middle of clk high; start is held across exactly one falling edge
    task automatic next_cycle(input bit request = 1'b0);
        start = request;
        @(posedge clk);
        #(HALF_PERIOD / 2);
        start = 1'b0;
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            $display("watchdog: %0d cycles without the end of the bench", CYCLE_LIMIT);
            $finish;
        end
    endtask

    function automatic logic [4:0] dem_state(input int phase, input int slot);
        logic [4:0] single;
        single = 5'b00001 << slot;
        return phase == 1 ? ~single : single;
    endfunction

    // a conversion from its start; finished stays low where the sequence was lost
    task automatic convert(input int slots, input int gaps, input bit busy, output bit finished);
        int         gap;
        int         counted;
        int         resets;
        int         waited;
        int         expected_gap;
        logic [4:0] state;

        finished = 1'b0;
        own[0] = 0;
        own[1] = 0;
        slot_cycles = 12'(slots);
        gap_cycles = 8'(gaps);
        next_cycle(1'b1);

        for (int phase = 0; phase < 2; phase++) begin
            predicted[phase] = 0.0;
            for (int slot = 0; slot < 5; slot++) begin
                state = dem_state(phase, slot);
                expected_gap = (slot == 0 && gaps == 0) ? 1 : gaps;
                predicted[phase] += slots * (0.5 + level_in[phase * 5 + slot + 1] / vref);

                // gap
                gap = 0;
                resets = 0;
                while (!run && gap < GAP_LIMIT) begin
                    check(unit_on == state, $sformatf("phase %0d gap %0d: unit_on %b, expected %b",
                                                      phase + 1, slot + 1, unit_on, state));
                    check(!done, "done high in a gap");
                    if (int_reset)
                        resets++;
                    gap++;
                    next_cycle(busy && slot == 0 && gap == 2 - phase);
                end
                if (gap >= GAP_LIMIT) begin
                    check(1'b0, $sformatf("phase %0d slot %0d: run never rose", phase + 1, slot + 1));
                    return;
                end
                check(gap == expected_gap, $sformatf("phase %0d gap %0d: %0d cycles, expected %0d",
                                                     phase + 1, slot + 1, gap, expected_gap));
                if (slot == 0)
                    check(resets > 0, $sformatf("phase %0d: int_reset not asserted at its start", phase + 1));
                else
                    check(resets == 0, $sformatf("phase %0d gap %0d: int_reset asserted", phase + 1, slot + 1));

                // slot
                counted = 0;
                while (run && unit_on == state && counted < SLOT_LIMIT) begin
                    check(!int_reset, $sformatf("phase %0d slot %0d: int_reset asserted", phase + 1, slot + 1));
                    check(!done, "done high in a slot");
                    if (bitstream)
                        own[phase]++;
                    counted++;
                    next_cycle(busy && ((phase == 0 && slot == 2 && counted == slots / 2) ||
                                        (phase == 0 && slot == 3 && counted == slots) ||
                                        (phase == 1 && slot == 4 && counted == slots)));
                end
                if (counted >= SLOT_LIMIT) begin
                    check(1'b0, $sformatf("phase %0d slot %0d: run never fell", phase + 1, slot + 1));
                    return;
                end
                check(counted == slots, $sformatf("phase %0d slot %0d (unit_on %b): %0d counted cycles, expected %0d",
                                                  phase + 1, slot + 1, state, counted, slots));
            end
        end

        // results
        waited = 0;
        while (!done && waited < DONE_LIMIT) begin
            check(!run, "run high after the last slot");
            waited++;
            next_cycle();
        end
        if (!done) begin
            check(1'b0, "done never rose");
            return;
        end
        check(ones1 == 15'(own[0]), $sformatf("ones1 %0d, counted %0d", ones1, own[0]));
        check(ones2 == 15'(own[1]), $sformatf("ones2 %0d, counted %0d", ones2, own[1]));
        check(code == 16'(own[0] - own[1]), $sformatf("code %0d, counted %0d", $signed(code), own[0] - own[1]));

        // a start in the cycle of done is still ignored
        next_cycle(busy);
        check(!done, "done high for more than one cycle");
        for (int idle = 0; idle < gaps + 16; idle++) begin
            check(!run && !done, "a conversion ran without a start");
            check(ones1 == 15'(own[0]) && ones2 == 15'(own[1]) && code == 16'(own[0] - own[1]),
                  "results not held after done");
            next_cycle();
        end
        finished = 1'b1;
    endtask

    function automatic void check_prediction();
        for (int phase = 0; phase < 2; phase++)
            check(own[phase] >= predicted[phase] - 1.0 && own[phase] <= predicted[phase] + 1.0,
                  $sformatf("phase %0d: %0d ones, predicted %.2f", phase + 1, own[phase], predicted[phase]));
    endfunction

    function automatic string counts(input bit finished);
        if (!finished)
            return "sequence lost";
        return $sformatf("ones1 %0d (predicted %.2f), ones2 %0d (predicted %.2f), code %0d",
                         ones1, predicted[0], ones2, predicted[1], $signed(code));
    endfunction

    function automatic void report(input string id, input string text);
        $display("case %s %s (%0d failed checks): %s", id, case_failures == 0 ? "pass" : "fail", case_failures, text);
    endfunction

    function automatic bit reset_levels();
        return !run && int_reset && unit_on == 5'b00001 && code == 16'd0 && ones1 == 15'd0 && ones2 == 15'd0 && !done;
    endfunction

    // asynchronous reset in the low half of the clock, held for three cycles
    task automatic reset_controller(input string where);
        #(HALF_PERIOD);
        rst_n = 1'b0;
        #1;
        check(reset_levels(), $sformatf("outputs not cleared by reset %s", where));
        repeat (3) begin
            next_cycle();
            check(reset_levels(), $sformatf("outputs not held cleared in reset %s", where));
        end
        #(HALF_PERIOD);
        rst_n = 1'b1;
        repeat (4) begin
            next_cycle();
            check(!run && !done, "run or done high in idle after reset");
        end
    endtask

    task automatic run_case(input string id);
        bit finished;

        case_failures = 0;
        case (id)
            "1": begin
                convert(3200, 64, 1'b0, finished);
                if (finished)
                    check_prediction();
                report(id, $sformatf("full conversion, slot 3200, gap 64, %s; %s", levels_name, counts(finished)));
            end

            "2": begin
                convert(3200, 0, 1'b0, finished);
                if (finished)
                    check_prediction();
                report(id, $sformatf("gap 0, integrator started at its rail, %s; %s", levels_name, counts(finished)));
            end

            "3": begin
                force bitstream = 1'b1;
                convert(4095, 64, 1'b0, finished);
                release bitstream;
                check(ones1 == 15'd20475 && ones2 == 15'd20475 && code == 16'd0,
                      $sformatf("held bit: ones1 %0d, ones2 %0d, code %0d, expected 20475, 20475, 0",
                                ones1, ones2, $signed(code)));
                report(id, finished ? $sformatf("slot 4095, gap 64, bit held at 1; ones1 %0d, ones2 %0d, code %0d",
                                                ones1, ones2, $signed(code))
                                    : "slot 4095, gap 64, bit held at 1; sequence lost");
            end

            "4": begin
                convert(3200, 64, 1'b1, finished);
                if (finished)
                    check_prediction();
                report(id, $sformatf("starts in both first gaps, a slot, two slot ends and done, %s; %s",
                                     levels_name, counts(finished)));
            end

            "5": begin
                // into the second slot of phase 2
                slot_cycles = 12'd3200;
                gap_cycles = 8'd64;
                next_cycle(1'b1);
                repeat (6 * 3264 + 64 + 1600) next_cycle();
                check(run && ones1 > 0 && ones2 > 0, "conversion not under way where reset is asserted");
                reset_controller("in phase 2");
                convert(3200, 64, 1'b0, finished);
                if (finished)
                    check_prediction();
                report(id, $sformatf("reset in phase 2 slot 2, then a full conversion, %s; %s", levels_name, counts(finished)));
            end

            default: begin
                check(1'b0, $sformatf("no case %s", id));
                finished = 1'b1;
                report(id, "unknown case");
            end
        endcase

        if (!finished)
            reset_controller("after a lost sequence");
    endtask

    initial begin
        string path;
        string cases;
        int    first;

        if (!$value$plusargs("params=%s", path))
            path = "";
        if (!$value$plusargs("cases=%s", cases))
            cases = "";
        levels_name = path;
        read_levels(path);
        check(cases.len() > 0, "no +cases given");

        // reset from time zero
        repeat (3) next_cycle();
        #(HALF_PERIOD);
        rst_n = 1'b1;
        repeat (4) next_cycle();

        first = 0;
        for (int index = 0; index <= cases.len(); index++) begin
            if (index == cases.len() || cases[index] == ",") begin
                if (index > first)
                    run_case(cases.substr(first, index - 1));
                first = index + 1;
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
