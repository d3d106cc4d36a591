module mixer_model (
    input  logic sample,
    input  real  dt,
    input  real  v,
    input  real  lo,
    output real  v_if,
    output real  rf_lo
);
    localparam real pi = 3.14159265358979323846;
    localparam real v_lo = $sqrt(2.0 * 50.0 * 1e-3);

    real g_c, a3, z_t, f_p, f_p2, b3, isolation_db;
    real s, i_c, v_1, v_x, pole, pole2;

    // parameter file

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // A bare integer with a leading zero is refused because Tcl reads it as octal, and
    // the file must read the same on both sides.
    function automatic bit is_decimal(string text);
        int k = 0;
        int n = text.len();
        int first;
        int digits;
        bit point = 0;

        if (k < n && (text[k] == "+" || text[k] == "-"))
            k++;
        first = k;
        while (k < n && is_digit(text[k]))
            k++;
        digits = k - first;
        if (k < n && text[k] == ".") begin
            point = 1;
            k++;
            while (k < n && is_digit(text[k])) begin
                k++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (!point && k - first > 1 && text[first] == "0")
            return 0;

        if (k < n && (text[k] == "e" || text[k] == "E")) begin
            k++;
            if (k < n && (text[k] == "+" || text[k] == "-"))
                k++;
            first = k;
            while (k < n && is_digit(text[k]))
                k++;
            if (k == first)
                return 0;
        end
        return k == n;
    endfunction

    task automatic read_params(input string path);
        string names[7] = '{"g_c", "a3", "z_t", "f_p", "f_p2", "b3", "isolation_db"};
        real values[7];
        bit seen[7];
        string line, name, text;
        int file, number, split, key, k;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "mixer_model: cannot read parameter file %s", path);

        foreach (seen[k])
            seen[k] = 0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;

            // comment and blank lines
            for (k = 0; k < line.len(); k++)
                if (line[k] == "#")
                    break;
            line = trim(line.substr(0, k - 1));
            if (line.len() == 0)
                continue;

            split = -1;
            for (k = 0; k < line.len() && split < 0; k++)
                if (line[k] == "=")
                    split = k;
            if (split < 0)
                $fatal(1, "mixer_model: %s line %0d is not name = value: \"%s\"", path, number, line);
            name = trim(line.substr(0, split - 1));
            text = trim(line.substr(split + 1, line.len() - 1));

            key = -1;
            for (k = 0; k < 7; k++)
                if (name == names[k])
                    key = k;
            if (key < 0)
                $fatal(1, "mixer_model: %s line %0d: unknown key \"%s\"", path, number, name);
            if (seen[key])
                $fatal(1, "mixer_model: %s line %0d: %s given twice", path, number, name);
            if (!is_decimal(text) || $sscanf(text, "%f", value) != 1 || value - value != 0.0)
                $fatal(1, "mixer_model: %s line %0d: %s is not a finite decimal number: \"%s\"",
                       path, number, name, text);
            seen[key] = 1;
            values[key] = value;
        end
        $fclose(file);

        for (k = 0; k < 7; k++)
            if (!seen[k])
                $fatal(1, "mixer_model: %s has no %s", path, names[k]);

        g_c = values[0];
        a3 = values[1];
        z_t = values[2];
        f_p = values[3];
        f_p2 = values[4];
        b3 = values[5];
        isolation_db = values[6];
        if (g_c == 0.0)
            $fatal(1, "mixer_model: %s: g_c must not be zero", path);
        if (z_t <= 0.0)
            $fatal(1, "mixer_model: %s: z_t must be positive", path);
        if (f_p <= 0.0)
            $fatal(1, "mixer_model: %s: f_p must be positive", path);
        if (f_p2 <= 0.0)
            $fatal(1, "mixer_model: %s: f_p2 must be positive", path);
        if (g_c < 0.0)
            g_c = -g_c;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "mixer_model: no +params=FILE given");
        read_params(path);
        v_1 = 0.0;
        v_x = 0.0;
    end

    // Each pole is the step-invariant map of 1 / (1 + j f/f_p). Its magnitude is the analog
    // one with f and f_p each moved by a fraction (2 pi f dt)^2 / 24, about 1e-7 at IF, and it
    // becomes a plain gain of 1 for a pole beyond the sample rate, where the bilinear map
    // cannot be prewarped.
    always @(posedge sample) begin
        s = 2.0 * lo;
        i_c = g_c * s * (v + a3 * v ** 3);

        pole = $exp(-2.0 * pi * f_p * dt);
        pole2 = $exp(-2.0 * pi * f_p2 * dt);
        v_1 = pole * v_1 + (1.0 - pole) * z_t * i_c;
        v_x = pole2 * v_x + (1.0 - pole2) * v_1;
        v_if = v_x + b3 * v_x ** 3;

        rf_lo = v_lo * 10.0 ** (-isolation_db / 20.0) * lo;
    end
endmodule
