module fdsm_curve #(
    parameter string PLUSARG = "curve",
    parameter int    MAX_POINTS = 256
) (
    input  real x,
    output real y
);

    real xs [MAX_POINTS];
    real ys [MAX_POINTS];
    int  count;
    int  k = 1;
    bit  loaded = 1'b0;

    function automatic bit is_space(byte character);
        return character == " " || (character >= 8'd9 && character <= 8'd13);
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a whole field of sign, digits, point and exponent
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;

        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    // points of a two-column text file named by +PLUSARG=FILE, x rising
    initial begin
        string path;
        string line;
        string first, second;
        int    file;
        int    found;
        int    start;
        real   a, b;

        if (!$value$plusargs({PLUSARG, "=%s"}, path)) $fatal(1, "+%s=FILE not given", PLUSARG);
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        count = 0;
        while ($fgets(line, file) != 0) begin
            // The line is split into fields by hand because a $sscanf that reaches the end of its string returns
            // -1 under Verilator and the count read so far under Icarus, so no format tells two numbers from one.
            found = 0;
            start = -1;
            for (int position = 0; position <= line.len(); position++)
                if (position < line.len() && !is_space(line[position])) begin
                    if (start < 0) start = position;
                end else if (start >= 0) begin
                    if (found == 0) first = line.substr(start, position - 1);
                    if (found == 1) second = line.substr(start, position - 1);
                    found++;
                    start = -1;
                end
            if (found == 0) continue;

            if (found != 2 || !is_number(first) || !is_number(second)
                || $sscanf(first, "%f", a) != 1 || $sscanf(second, "%f", b) != 1)
                $fatal(1, "%s: point %0d is not two numbers", path, count + 1);
            if (count == MAX_POINTS) $fatal(1, "%s: more than %0d points", path, MAX_POINTS);
            if (count > 0 && a <= xs[count - 1]) $fatal(1, "%s: x does not rise at point %0d", path, count + 1);
            xs[count] = a;
            ys[count] = b;
            count++;
        end
        $fclose(file);
        if (count < 2) $fatal(1, "%s: %0d points, need at least 2", path, count);
        loaded = 1'b1;
    end

    // a point outside the curve stops the run rather than extrapolate
    always @(x, loaded) if (loaded) begin
        if (x < xs[0] || x > xs[count - 1])
            $fatal(1, "%s: %g outside the curve, %g to %g", PLUSARG, x, xs[0], xs[count - 1]);

        // linear between points k - 1 and k; the search starts from the last segment
        while (k > 1 && x < xs[k - 1]) k--;
        while (k < count - 1 && x > xs[k]) k++;
        y = ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1]);
    end

endmodule
