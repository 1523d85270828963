`timescale 1ns / 1ps

module pixtherm_model (
    input  logic       clk,
    input  logic       run,
    input  logic       int_reset,
    input  logic [4:0] unit_on,
    output logic       bitstream
);

    localparam int STATES = 10;
    localparam int KEYS = 62;
    localparam int SECTIONS = 40;
    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real LOWEST_POLE_HZ = 0.01;

    // noise streams, one generator each
    localparam int FRONTEND_WHITE = 0;
    localparam int FRONTEND_FLICKER = 1;
    localparam int OTA_WHITE = 2;
    localparam int OTA_FLICKER = 3;
    localparam int KTC = 4;
    localparam int STREAMS = 5;

    // parameters
    real clock_hz, vref, cin, cfb, cint, vswing;
    real col_level [1:STATES];
    real rep_level [1:STATES];
    real col_resistance [1:STATES];
    real rep_resistance [1:STATES];
    real line_tau_s, ota_gain, ota_offset_v, comparator_offset_v;
    real settle_rise, settle_fall, temperature_k;
    real frontend_white, frontend_flicker, ota_white, ota_flicker, ota_noise_bw_hz;
    real vint_start;
    bit  noise_frontend, noise_ota, noise_ktc;

    string key_names [0:KEYS-1];
    real   key_value [0:KEYS-1];
    bit    key_seen [0:KEYS-1];
    int    key_count;

    // derived
    real switched_resistance, half_period_decay, leak, gain, shared_fraction;
    real frontend_white_rms, ota_white_rms, ktc_rms;
    real frontend_section_rms, ota_section_rms;
    real section_pole [0:SECTIONS-1];
    real section_drive [0:SECTIONS-1];
    int  sections;

    // state
    real vint;
    real col_line, rep_line, col_target, rep_target;

    // each source's input-referred noise summed over a phase's counted cycles, in codes:
    // phase 1 adds, phase 2 subtracts, so at done these are its shares of the code (estimates)
    real noise_code_frontend, noise_code_ota, noise_code_ktc;
    real frontend_section [0:SECTIONS-1];
    real ota_section [0:SECTIONS-1];
    int  dem_state;
    logic [63:0] generator [0:STREAMS-1];
    real spare_normal [0:STREAMS-1];
    bit  spare_ready [0:STREAMS-1];

    // names in file order; key_count is a variable so that the look-up stays a loop
    function automatic void name_keys();
        key_names[0] = "clock_hz";
        key_names[1] = "vref";
        key_names[2] = "cin";
        key_names[3] = "cfb";
        key_names[4] = "cint";
        key_names[5] = "vswing";
        for (int state = 1; state <= STATES; state++) begin
            key_names[5 + state] = $sformatf("col_%0d", state);
            key_names[15 + state] = $sformatf("rep_%0d", state);
            key_names[25 + state] = $sformatf("rcol_%0d", state);
            key_names[35 + state] = $sformatf("rrep_%0d", state);
        end
        key_names[46] = "line_tau_s";
        key_names[47] = "ota_gain";
        key_names[48] = "ota_offset_v";
        key_names[49] = "comparator_offset_v";
        key_names[50] = "settle_rise";
        key_names[51] = "settle_fall";
        key_names[52] = "temperature_k";
        key_names[53] = "frontend_white";
        key_names[54] = "frontend_flicker";
        key_names[55] = "ota_white";
        key_names[56] = "ota_flicker";
        key_names[57] = "ota_noise_bw_hz";
        key_names[58] = "noise_frontend";
        key_names[59] = "noise_ota";
        key_names[60] = "noise_ktc";
        key_names[61] = "vint_start";
        key_count = KEYS;
    endfunction

    function automatic int key_index(input string name);
        for (int index = 0; index < key_count; index++)
            if (key_names[index] == name) return index;
        return -1;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == 8'h09 || character == 8'h0a || character == 8'h0d;
    endfunction

    // plain decimal with an optional exponent; atoreal alone would take "50f" as 50
    function automatic bit is_number(input string text);
        int position = 0;
        int mantissa_digits = 0;
        int exponent_digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa_digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    function automatic void read_parameters(input string path);
        int    file;
        int    line_number = 0;
        string line;
        string name;
        string value;
        int    tokens;
        int    position;
        int    start;
        int    index;

        name_keys();
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pixtherm_model: cannot open parameter file '%s'", path);
        for (index = 0; index < key_count; index++) key_seen[index] = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            tokens = 0;
            position = 0;
            while (position < line.len() && line[position] != "#") begin
                if (is_space(line[position])) begin
                    position++;
                end else begin
                    start = position;
                    while (position < line.len() && !is_space(line[position])
                           && line[position] != "#")
                        position++;
                    tokens++;
                    if (tokens == 1) name = line.substr(start, position - 1);
                    if (tokens == 2) value = line.substr(start, position - 1);
                end
            end
            if (tokens == 0) continue;
            if (tokens != 2)
                $fatal(1, "pixtherm_model: %s line %0d: expected a name and a value", path, line_number);
            index = key_index(name);
            if (index < 0)
                $fatal(1, "pixtherm_model: %s line %0d: unknown parameter '%s'", path, line_number, name);
            if (key_seen[index])
                $fatal(1, "pixtherm_model: %s line %0d: '%s' given twice", path, line_number, name);
            if (!is_number(value))
                $fatal(1, "pixtherm_model: %s line %0d: '%s' is not a number", path, line_number, value);
            key_value[index] = value.atoreal();
            key_seen[index] = 1;
        end
        $fclose(file);

        for (index = 0; index < key_count; index++)
            if (!key_seen[index])
                $fatal(1, "pixtherm_model: %s: parameter '%s' missing", path, key_names[index]);
    endfunction

    function automatic real take(input string name, input real low, input bit low_open);
        real value = key_value[key_index(name)];
        if (value < low || (low_open && value == low))
            $fatal(1, "pixtherm_model: parameter %s = %g out of range", name, value);
        return value;
    endfunction

    function automatic real any_value(input string name);
        return key_value[key_index(name)];
    endfunction

    function automatic bit switch_value(input string name);
        real value = key_value[key_index(name)];
        if (value != 0.0 && value != 1.0)
            $fatal(1, "pixtherm_model: parameter %s = %g must be 0 or 1", name, value);
        return value == 1.0;
    endfunction

    function automatic void unpack_parameters();
        clock_hz = take("clock_hz", 0.0, 1);
        vref = take("vref", 0.0, 1);
        cin = take("cin", 0.0, 1);
        cfb = take("cfb", 0.0, 1);
        cint = take("cint", 0.0, 1);
        vswing = take("vswing", 0.0, 1);
        for (int state = 1; state <= STATES; state++) begin
            col_level[state] = any_value($sformatf("col_%0d", state));
            rep_level[state] = any_value($sformatf("rep_%0d", state));
            col_resistance[state] = take($sformatf("rcol_%0d", state), 0.0, 0);
            rep_resistance[state] = take($sformatf("rrep_%0d", state), 0.0, 0);
        end
        line_tau_s = take("line_tau_s", 0.0, 0);
        ota_gain = take("ota_gain", 0.0, 1);
        ota_offset_v = any_value("ota_offset_v");
        comparator_offset_v = any_value("comparator_offset_v");
        settle_rise = take("settle_rise", -1.0, 1);
        settle_fall = take("settle_fall", -1.0, 1);
        if (settle_rise >= 1.0 || settle_fall >= 1.0)
            $fatal(1, "pixtherm_model: settle_rise and settle_fall must be under 1");
        temperature_k = take("temperature_k", 0.0, 1);
        frontend_white = take("frontend_white", 0.0, 0);
        frontend_flicker = take("frontend_flicker", 0.0, 0);
        ota_white = take("ota_white", 0.0, 0);
        ota_flicker = take("ota_flicker", 0.0, 0);
        ota_noise_bw_hz = take("ota_noise_bw_hz", 0.0, 0);
        noise_frontend = switch_value("noise_frontend");
        noise_ota = switch_value("noise_ota");
        noise_ktc = switch_value("noise_ktc");
        vint_start = any_value("vint_start");
    endfunction

    // xorshift64* seeded through splitmix64, Box-Muller in pairs; the simulators' own
    // random functions differ, this gives Icarus and Verilator the same numbers
    function automatic logic [63:0] splitmix(input logic [63:0] value);
        logic [63:0] mixed;
        mixed = value + 64'h9e3779b97f4a7c15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
        return mixed ^ (mixed >> 31);
    endfunction

    function automatic real uniform(input int stream);
        logic [63:0] state = generator[stream];
        logic [63:0] product;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        generator[stream] = state;
        product = state * 64'h2545f4914f6cdd1d;
        // 53 bits, never zero, so that the logarithm stays finite
        return (real'(product >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(input int stream);
        real radius, angle;
        if (spare_ready[stream]) begin
            spare_ready[stream] = 0;
            return spare_normal[stream];
        end
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        angle = 2.0 * PI * uniform(stream);
        spare_normal[stream] = radius * $sin(angle);
        spare_ready[stream] = 1;
        return radius * $cos(angle);
    endfunction

    function automatic void seed_generators(input int seed);
        logic [63:0] state;
        for (int stream = 0; stream < STREAMS; stream++) begin
            state = splitmix({32'd0, seed} * 64'd16 + 64'(stream));
            generator[stream] = state == 64'd0 ? 64'h9e3779b97f4a7c15 : state;
            spare_ready[stream] = 0;
        end
    endfunction

    function automatic int decode_state(input logic [4:0] pattern);
        for (int unit = 0; unit < 5; unit++) begin
            if (pattern === 5'b00001 << unit) return unit + 1;
            if (pattern === ~(5'b00001 << unit)) return unit + 6;
        end
        return 0;
    endfunction

    function automatic real relax(input real level, input real target);
        return target + (level - target) * half_period_decay;
    endfunction

    function automatic real attenuation(input int state);
        return switched_resistance
               / (switched_resistance + col_resistance[state] + rep_resistance[state]);
    endfunction

    // line levels the switched input capacitor pulls toward each other while run is high
    function automatic void set_targets(input int state, input bit loaded);
        real current = 0.0;
        if (loaded)
            current = (col_level[state] - rep_level[state])
                      / (switched_resistance + col_resistance[state] + rep_resistance[state]);
        col_target = col_level[state] - col_resistance[state] * current;
        rep_target = rep_level[state] + rep_resistance[state] * current;
    endfunction

    // estimate: 1/f noise of K/f (V^2/Hz) from a bank of first-order sections with
    // octave-spaced poles, each of variance K ln 2, each advanced one clock period
    function automatic real flicker_step(input int stream, input bit ota);
        real sum = 0.0;
        for (int section = 0; section < sections; section++) begin
            if (ota) begin
                ota_section[section] = section_pole[section] * ota_section[section]
                    + section_drive[section] * ota_section_rms * normal(stream);
                sum += ota_section[section];
            end else begin
                frontend_section[section] = section_pole[section] * frontend_section[section]
                    + section_drive[section] * frontend_section_rms * normal(stream);
                sum += frontend_section[section];
            end
        end
        return sum;
    endfunction

    initial begin
        string path;
        int    seed;
        real   pole_hz;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pixtherm_model: no parameter file, give +params=PATH");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_parameters(path);
        unpack_parameters();

        switched_resistance = 1.0 / (cin * clock_hz);
        half_period_decay = line_tau_s > 0.0 ? $exp(-0.5 / (clock_hz * line_tau_s)) : 0.0;
        leak = (1.0 + 1.0 / ota_gain) / (1.0 + 1.0 / ota_gain + (cin + cfb) / (cint * ota_gain));
        gain = 1.0 / (1.0 + (1.0 + (cin + cfb) / cint) / ota_gain);
        shared_fraction = (cin + cfb) / (cin + cfb + cint);

        // estimates, input-referred at the sampling instant: white densities over the
        // Nyquist band of the clock, the OTA's over its own band, kT/C of both plates in both phases
        frontend_white_rms = $sqrt(frontend_white * clock_hz / 2.0);
        ota_white_rms = $sqrt(ota_white * ota_noise_bw_hz);
        ktc_rms = $sqrt(2.0 * BOLTZMANN * temperature_k * (cin + cfb)) / cin;

        sections = 0;
        pole_hz = LOWEST_POLE_HZ;
        while (pole_hz <= clock_hz && sections < SECTIONS) begin
            section_pole[sections] = $exp(-2.0 * PI * pole_hz / clock_hz);
            section_drive[sections] = $sqrt(1.0 - section_pole[sections] * section_pole[sections]);
            sections++;
            pole_hz = 2.0 * pole_hz;
        end

        // stationary start of every section
        seed_generators(seed);
        frontend_section_rms = $sqrt(frontend_flicker * $ln(2.0));
        ota_section_rms = $sqrt(ota_flicker * $ln(2.0));
        for (int section = 0; section < sections; section++) begin
            frontend_section[section] = 0.0;
            ota_section[section] = 0.0;
            if (noise_frontend)
                frontend_section[section] = frontend_section_rms * normal(FRONTEND_FLICKER);
            if (noise_ota)
                ota_section[section] = ota_section_rms * normal(OTA_FLICKER);
        end

        dem_state = 1;
        set_targets(dem_state, 0);
        col_line = col_target;
        rep_line = rep_target;
        vint = ota_offset_v * ota_gain / (1.0 + ota_gain) + vint_start;
        bitstream = 1'b0;
        noise_code_frontend = 0.0;
        noise_code_ota = 0.0;
        noise_code_ktc = 0.0;

        $display("pixtherm_model: seed %0d, noise estimates from .noise densities: frontend %0d ota %0d ktc %0d",
                 seed, noise_frontend, noise_ota, noise_ktc);
    end

    // comparator strobe just after phi2 ends, latched until the next one
    always @(negedge clk)
        bitstream <= vint + comparator_offset_v > 0.0;

    // one clock period, evaluated where phi2 starts: the controller's outputs changed at the
    // falling edge before, so run, int_reset and unit_on are settled here
    always @(posedge clk) begin
        int  state;
        real frontend_noise, ota_noise, ktc_noise;
        real vin, charge, settled, change, unsettled, code_weight;

        state = decode_state(unit_on);
        if (state == 0 && run === 1'b1)
            $fatal(1, "pixtherm_model: unit_on %b is no DEM state while run is high", unit_on);

        // noise estimates, advanced every period so that the 1/f sections keep their time base
        frontend_noise = 0.0;
        ota_noise = 0.0;
        ktc_noise = 0.0;
        if (noise_frontend) begin
            frontend_noise = frontend_white_rms * normal(FRONTEND_WHITE);
            if (frontend_flicker > 0.0) frontend_noise += flicker_step(FRONTEND_FLICKER, 0);
        end
        if (noise_ota) begin
            ota_noise = ota_white_rms * normal(OTA_WHITE);
            if (ota_flicker > 0.0) ota_noise += flicker_step(OTA_FLICKER, 1);
        end
        if (noise_ktc)
            ktc_noise = ktc_rms * normal(KTC);

        // lines: half a period in the last state's phi2, half in this state's phi1
        col_line = relax(col_line, col_target);
        rep_line = relax(rep_line, rep_target);
        if (state != 0) dem_state = state;
        set_targets(dem_state, run === 1'b1);
        col_line = relax(col_line, col_target);
        rep_line = relax(rep_line, rep_target);

        // a conversion starts with phase 1's reset
        if (int_reset === 1'b1 && dem_state == 1) begin
            noise_code_frontend = 0.0;
            noise_code_ota = 0.0;
            noise_code_ktc = 0.0;
        end
        if (run === 1'b1 && int_reset !== 1'b1) begin
            code_weight = (dem_state > 5 ? -1.0 : 1.0) * cin / (2.0 * cfb * vref);
            noise_code_frontend += code_weight * attenuation(dem_state) * frontend_noise;
            noise_code_ota += code_weight * (cin + cfb) / cin * ota_noise;
            noise_code_ktc += code_weight * ktc_noise;
        end

        if (int_reset === 1'b1) begin
            vint = (ota_offset_v + ota_noise) * ota_gain / (1.0 + ota_gain);
        end else if (run === 1'b1) begin
            vin = col_line - rep_line + attenuation(dem_state) * frontend_noise + ktc_noise;
            charge = cin * vin - cfb * vref * (bitstream ? 1.0 : -1.0)
                     + (cin + cfb) * (ota_offset_v + ota_noise);
            settled = leak * vint + gain * charge / cint;
            change = settled - vint;

            // a falling output is a rising virtual-ground step; the plates keep the
            // unsettled part of their charge when phi2 opens
            unsettled = shared_fraction * (change < 0.0 ? settle_rise : settle_fall);
            vint += change * (1.0 - unsettled);
            if (vint > vswing) vint = vswing;
            if (vint < -vswing) vint = -vswing;
        end
    end

endmodule
