// Odic model bench, with ramp, sine or DC inputs and one line of output a conversion

`timescale 1ns/1ps

module odic_model_bench;

    localparam real CLOCK_HALF_NS  = 62.5;
    localparam real RESET_NS       = 180.0;
    localparam real SAMPLE_RATE_HZ = 200.0e3;
    localparam real PI             = 3.14159265358979323846;

    // From the edge that shows done (cycle 33) to cycle 3, halfway through tracking
    localparam int INPUT_DELAY_CLOCKS = 10;

    localparam int TOGGLES = 256;

    typedef enum int {RAMP, SINE, DC} mode_t;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       res8;
    real        VDDA;
    real        VSSA;
    real        VREFP;
    real        VREFN;
    real        VCM;
    real        VINP;
    real        VINN;
    real        IBIAS;
    logic [9:0] code;
    logic       done;
    logic       unresolved;

    odic_adc_top dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .res8      (res8),
        .VDDA      (VDDA),
        .VSSA      (VSSA),
        .VREFP     (VREFP),
        .VREFN     (VREFN),
        .VCM       (VCM),
        .VINP      (VINP),
        .VINN      (VINN),
        .IBIAS     (IBIAS),
        .code      (code),
        .done      (done),
        .unresolved(unresolved)
    );

    mode_t mode;
    real   vdd;
    real   vref;
    real   vcm;
    real   lsb;
    int    ramp_per_lsb;
    int    ramp_overrange_lsb;
    int    sine_count;
    int    sine_cycles;
    real   sine_dbfs;
    real   sine_amplitude;
    real   sine_frequency;
    int    sine_conversions;
    real   dc_inputs[$];
    int    conversions;
    int    skipped;
    int    out_file;
    real   vin;
    real   vin_sampled;
    real   sampled_ns;
    real   toggles_ns[TOGGLES];
    int    toggle_count;

    function automatic real real_plusarg(input string name, input real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        return text.atoreal();
    endfunction

    function automatic int int_plusarg(input string name, input int default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        return text.atoi();
    endfunction

    // First position at or after start that holds no digit
    function automatic int digits_end(input string text, input int start);
        int position;
        position = start;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9")
            position++;
        return position;
    endfunction

    // [+-] digits [. digits] [(e|E) [+-] digits]
    function automatic bit is_number(input string text);
        int position;
        int mark;
        int digits;
        position = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        mark = position;
        position = digits_end(text, mark);
        digits = position - mark;
        if (position < text.len() && text[position] == ".") begin
            mark = position + 1;
            position = digits_end(text, mark);
            digits += position - mark;
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            mark = position;
            position = digits_end(text, mark);
            if (position == mark)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // Toggle times in ns, comma-separated and rising
    task automatic read_toggles(input string text);
        int    start;
        string item;
        toggle_count = 0;
        start = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i < text.len() && text[i] != ",")
                continue;
            item = "";
            if (i > start)
                item = text.substr(start, i - 1);
            if (!is_number(item))
                $fatal(1, "odic_model_bench: +res8_toggles_ns: '%s' is not a time in ns", item);
            if (toggle_count == TOGGLES)
                $fatal(1, "odic_model_bench: +res8_toggles_ns: more than %0d times", TOGGLES);
            toggles_ns[toggle_count] = item.atoreal();
            if (toggles_ns[toggle_count] < 0.0
                    || (toggle_count > 0 && toggles_ns[toggle_count] <= toggles_ns[toggle_count - 1]))
                $fatal(1, "odic_model_bench: +res8_toggles_ns: times must rise from 0, found %s", item);
            toggle_count++;
            start = i + 1;
        end
    endtask

    function automatic real sine_at(input real time_ns);
        return sine_amplitude * $sin(2.0 * PI * sine_frequency * time_ns * 1.0e-9);
    endfunction

    function automatic real input_of(input int index);
        case (mode)
            RAMP:    return -vref - real'(ramp_overrange_lsb) * lsb + real'(index) * lsb / real'(ramp_per_lsb);
            SINE:    return sine_at($realtime);
            default: return dc_inputs[index];
        endcase
    endfunction

    task automatic apply(input real value);
        vin  = value;
        VINP = vcm + value / 2.0;
        VINN = vcm - value / 2.0;
    endtask

    function automatic int token_count(input string line);
        int  count;
        bit  in_token;
        bit  space;
        count  = 0;
        in_token = 1'b0;
        for (int i = 0; i < line.len(); i++) begin
            space = line[i] == " " || line[i] == "\t" || line[i] == 8'd13 || line[i] == "\n";
            if (!space && !in_token)
                count++;
            in_token = !space;
        end
        return count;
    endfunction

    task automatic read_dc_file(input string path);
        int    file;
        int    line_number;
        int    cut;
        string line;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "odic_model_bench: cannot open DC input file %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;
            cut = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    cut = i;
                    break;
                end
            if (cut == 0)
                line = "";
            else
                line = line.substr(0, cut - 1);
            if (token_count(line) == 0)
                continue;
            if (token_count(line) != 1 || $sscanf(line, "%f", value) != 1)
                $fatal(1, "odic_model_bench: %s line %0d: expected one input in volts", path, line_number);
            dc_inputs.push_back(value);
        end
        $fclose(file);
        if (dc_inputs.size() == 0)
            $fatal(1, "odic_model_bench: %s holds no input", path);
    endtask

    // First rising edge at 0 ns, as in the transistor decks, so that both sample at the same instants
    initial
        forever begin
            clk = 1'b1;
            #(CLOCK_HALF_NS);
            clk = 1'b0;
            #(CLOCK_HALF_NS);
        end

    // Input and time at the sampling instant, for the record
    always @(negedge dut.top_short) begin
        vin_sampled <= (mode == SINE) ? sine_at($realtime) : vin;
        sampled_ns  <= $realtime;
    end

    initial begin
        string text;
        string out_path;

        if (!$value$plusargs("params=%s", text))
            $fatal(1, "odic_model_bench: give +params=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "odic_model_bench: give +out=FILE");
        if (!$value$plusargs("mode=%s", text))
            text = "ramp";
        if (text == "ramp")
            mode = RAMP;
        else if (text == "sine")
            mode = SINE;
        else if (text == "dc")
            mode = DC;
        else
            $fatal(1, "odic_model_bench: unknown +mode=%s (ramp, sine or dc)", text);

        case (int_plusarg("res8", 0))
            0: res8 = 1'b0;
            1: res8 = 1'b1;
            default: $fatal(1, "odic_model_bench: +res8 must be 0 or 1");
        endcase
        toggle_count = 0;
        if ($value$plusargs("res8_toggles_ns=%s", text))
            read_toggles(text);

        vdd  = real_plusarg("vdd", 1.8);
        vref = real_plusarg("vref", 1.5);
        vcm  = real_plusarg("vcm", 0.75);
        lsb  = 2.0 * vref / 1024.0;

        skipped = 0;
        case (mode)
            RAMP: begin
                ramp_per_lsb       = int_plusarg("ramp_per_lsb", 64);
                ramp_overrange_lsb = int_plusarg("ramp_overrange_lsb", 16);
                if (ramp_per_lsb < 1)
                    $fatal(1, "odic_model_bench: +ramp_per_lsb must be at least 1");
                if (ramp_overrange_lsb < 1)
                    $fatal(1, "odic_model_bench: +ramp_overrange_lsb must be at least 1");
                conversions = (1024 + 2 * ramp_overrange_lsb) * ramp_per_lsb + 1;
            end
            SINE: begin
                sine_count  = int_plusarg("sine_count", 4096);
                sine_cycles = int_plusarg("sine_cycles", 2039);
                sine_dbfs   = real_plusarg("sine_dbfs", -1.0);
                if (sine_count < 1)
                    $fatal(1, "odic_model_bench: +sine_count must be at least 1");
                sine_amplitude = vref * 10.0 ** (sine_dbfs / 20.0);
                sine_frequency = real'(sine_cycles) / real'(sine_count) * SAMPLE_RATE_HZ;
                // A record for the spectrum leaves out the first conversion; a comparison
                // with the transistors keeps every one from reset
                sine_conversions = int_plusarg("sine_conversions", sine_count);
                skipped = int_plusarg("sine_skip", 1);
                if (sine_conversions < 1)
                    $fatal(1, "odic_model_bench: +sine_conversions must be at least 1");
                if (skipped < 0)
                    $fatal(1, "odic_model_bench: +sine_skip must not be negative");
                conversions = sine_conversions + skipped;
            end
            default: begin
                if (!$value$plusargs("dc_file=%s", text))
                    $fatal(1, "odic_model_bench: +mode=dc needs +dc_file=FILE");
                read_dc_file(text);
                conversions = dc_inputs.size();
            end
        endcase

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "odic_model_bench: cannot write %s", out_path);

        // Supplies, references and the first input
        rst_n = 1'b0;
        en    = 1'b1;
        VDDA  = vdd;
        VSSA  = 0.0;
        VREFP = vref;
        VREFN = 0.0;
        VCM   = vcm;
        IBIAS = 1.0e-6;
        apply(input_of(0));

        // The sine moves on both clock edges
        if (mode == SINE)
            fork
                forever begin
                    @(clk);
                    apply(sine_at($realtime));
                end
            join_none

        // A toggle at 0 ns waits for no time at all, which lint would flag
        /* verilator lint_off ZERODLY */
        if (toggle_count > 0)
            fork
                for (int toggle = 0; toggle < toggle_count; toggle++) begin
                    #(toggles_ns[toggle] - $realtime);
                    res8 = !res8;
                end
            join_none
        /* verilator lint_on ZERODLY */

        #(RESET_NS) rst_n = 1'b1;

        // Code and done are registered on the same edge, so the code is read a half clock later.
        for (int conversion = 0; conversion < conversions; conversion++) begin
            @(posedge done);
            @(negedge clk);
            if (conversion >= skipped)
                $fdisplay(out_file, "%0d %.9e %0d %0d %0d %.12e", conversion - skipped, vin_sampled, code, unresolved,
                          dut.mode8, sampled_ns * 1.0e-9);
            if (mode != SINE && conversion + 1 < conversions) begin
                repeat (INPUT_DELAY_CLOCKS) @(posedge clk);
                apply(input_of(conversion + 1));
            end
        end

        $fclose(out_file);
        $finish;
    end

endmodule
