// =============================================================================
// klokvier_model.sv   Real-number Adler model of the divider
// =============================================================================

`timescale 1ns / 1fs

// The supplies are not ports, because the parameter file already holds one
// corner of process, supply and temperature.
module klokvier_model (
    input  real        inp_freq_hz,       // input frequency
    input  real        inp_amplitude_v,   // source peak differential amplitude (0.3 V nominal)
    input  logic [5:0] trim,
    input  logic       test,              // high: injection off
    input  logic       restart,           // simulation only: high holds the model, low starts it afresh
    output logic       clk_out
);

    localparam int  CODES = 64;
    localparam int  KEYS  = CODES + 2;
    localparam real PI    = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Parameters, read at time 0 from +model_parameters=FILE
    // -------------------------------------------------------------------------

    real ek_hz_per_v;                     // E k: lock half-width in output Hz per volt
    real alpha_rad;                       // Adler's phase constant
    real f0_hz [CODES];                   // free-running frequency of each trim code
    bit  parameters_read = 1'b0;

    function automatic string key_name(int index);
        if (index == 0) return "ek_hz_per_v";
        if (index == 1) return "alpha_deg";
        return $sformatf("f0_hz_%02d", index - 2);
    endfunction

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // Whitespace-separated fields of a line: their number, and the first two
    function automatic int split(string line, output string first, output string second);
        int fields;
        int begin_at;

        fields = 0;
        first  = "";
        second = "";
        for (int index = 0; index <= line.len(); index++) begin
            if (index < line.len() && !is_space(line[index])) begin
                if (index == 0 || is_space(line[index - 1])) begin_at = index;
            end else if (index > 0 && !is_space(line[index - 1])) begin
                if (fields == 0) first  = line.substr(begin_at, index - 1);
                if (fields == 1) second = line.substr(begin_at, index - 1);
                fields++;
            end
        end
        return fields;
    endfunction

    // Decimal number with optional sign, fraction and exponent
    function automatic bit is_number(string text);
        int  index;
        int  digits;

        index  = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-")) index++;
            digits = 0;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return index == text.len();
    endfunction

    task automatic read_parameters();
        string path;
        string line;
        string key;
        string text;
        real   value;
        int    file;
        int    index;
        int    number;
        int    fields;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "klokvier_model: no +model_parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "klokvier_model: cannot open %s", path);

        index  = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;

            // Comment lines are allowed above the first key only
            if (line.len() > 0 && line[0] == "#" && index == 0) continue;
            fields = split(line, key, text);
            if (fields == 0) begin
                if (index == 0 || index == KEYS) continue;
                $fatal(1, "klokvier_model: %s line %0d is blank", path, number);
            end
            if (index == KEYS)
                $fatal(1, "klokvier_model: %s line %0d follows the last key", path, number);

            if (key != key_name(index))
                $fatal(1, "klokvier_model: %s line %0d holds '%s', expected key %s",
                       path, number, key, key_name(index));
            if (fields != 2 || !is_number(text))
                $fatal(1, "klokvier_model: %s line %0d: key %s needs exactly one number",
                       path, number, key);
            value = text.atoreal();
            if (value > 1.0e300 || value < -1.0e300)
                $fatal(1, "klokvier_model: %s line %0d: %s is out of range", path, number, key);

            case (index)
                0:       ek_hz_per_v = value;
                1:       alpha_rad   = value * PI / 180.0;
                default: f0_hz[index - 2] = value;
            endcase
            index++;
        end
        $fclose(file);

        if (index != KEYS)
            $fatal(1, "klokvier_model: %s ends before key %s", path, key_name(index));
        if (ek_hz_per_v < 0.0)
            $fatal(1, "klokvier_model: %s: ek_hz_per_v is negative", path);
        foreach (f0_hz[code])
            if (!(f0_hz[code] > 0.0))
                $fatal(1, "klokvier_model: %s: f0 of code %0d is not positive", path, code);
        parameters_read = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Adler's equation for division by four
    // -------------------------------------------------------------------------

    // phi: input phase minus four times the output phase, in input radians
    real phi;
    real edge_ns;

    // f_out = f0[trim] + E k A sin(phi - alpha), with no pull in the test mode
    function automatic real out_freq_hz(real phase);
        real pull;
        pull = test ? 0.0 : ek_hz_per_v * inp_amplitude_v * $sin(phase - alpha_rad);
        return f0_hz[trim] + pull;
    endfunction

    // dphi/dt = 2 pi (f_in - 4 f_out)
    function automatic real phase_step(real freq_hz, real span_s);
        return 2.0 * PI * (inp_freq_hz - 4.0 * freq_hz) * span_s;
    endfunction

    function automatic real wrapped(real phase);
        return phase - 2.0 * PI * $floor(phase / (2.0 * PI) + 0.5);
    endfunction

    initial begin
        real freq_start;
        real freq_mid;
        real half_s;

        read_parameters();
        clk_out = 1'b0;
        phi     = 0.0;
        edge_ns = $realtime;

        // Midpoint step over each half-period, then wait for the edge. The
        // edge time is kept as a real, so rounding to the time precision does
        // not build up.
        forever begin
            if (restart) begin
                clk_out = 1'b0;
                phi     = 0.0;
                wait (!restart);
                edge_ns = $realtime;
            end

            freq_start = out_freq_hz(phi);
            if (!(freq_start > 0.0))
                $fatal(1, "klokvier_model: output frequency %g Hz at code %0d", freq_start, trim);
            freq_mid = out_freq_hz(phi + phase_step(freq_start, 0.25 / freq_start));
            if (!(freq_mid > 0.0))
                $fatal(1, "klokvier_model: output frequency %g Hz at code %0d", freq_mid, trim);
            half_s = 0.5 / freq_mid;

            edge_ns = edge_ns + half_s * 1.0e9;
            if (!(edge_ns > $realtime))
                $fatal(1, "klokvier_model: half-period of %g s is below the time precision", half_s);
            #(edge_ns - $realtime);
            clk_out = ~clk_out;
            phi     = wrapped(phi + phase_step(freq_mid, half_s));
        end
    end

endmodule
