// desfuse array model

`timescale 1ns / 1ps

module desfuse_model (
    input  logic       PWR_ON,
    input  logic [7:0] ROW_ON,
    input  logic       TP,
    input  logic       TN,
    input  logic [2:0] TMAG_A,
    output logic [7:0] COLP,
    output logic [7:0] COLN,
    output logic       BIAS_OK
);

    localparam int CELLS  = 64;
    localparam int POINTS = 9;

    // Grid of the fitted terms, supply-major: (1.08 V, -20 C), (1.08 V, 42.5 C), ... (1.32 V, 105 C)
    real grid_vdd  [3] = '{1.08, 1.2, 1.32};
    real grid_temp [3] = '{-20.0, 42.5, 105.0};
    real g_table   [POINTS];
    real mu_table  [POINTS];
    real lsb_table [POINTS];

    // Corner terms
    real dead_zone_na;
    real sigma_a_na;
    real sigma_b_na;
    real noise_na;
    real wake_ns;
    real read_ns;

    // Cells of this instance
    real a_na [CELLS];
    real b_na [CELLS];

    // Operating point and noise
    real vdd  = 1.2;
    real temp = 27.0;
    bit  noise_on = 1'b0;
    int  noise_seed = 1;

    // Bilinear interpolation on the grid, held at its edges
    function automatic real on_grid(input int term, input real v, input real t);
        int  i, j;
        real x, y;
        real corner [4];
        i = (v < grid_vdd[1]) ? 0 : 1;
        j = (t < grid_temp[1]) ? 0 : 1;
        x = (v - grid_vdd[i]) / (grid_vdd[i + 1] - grid_vdd[i]);
        y = (t - grid_temp[j]) / (grid_temp[j + 1] - grid_temp[j]);
        x = (x < 0.0) ? 0.0 : (x > 1.0) ? 1.0 : x;
        y = (y < 0.0) ? 0.0 : (y > 1.0) ? 1.0 : y;
        for (int k = 0; k < 4; k++) begin
            case (term)
                0: corner[k] = g_table[3 * (i + k / 2) + j + k % 2];
                1: corner[k] = mu_table[3 * (i + k / 2) + j + k % 2];
                default: corner[k] = lsb_table[3 * (i + k / 2) + j + k % 2];
            endcase
        end
        return (1.0 - x) * (1.0 - y) * corner[0] + (1.0 - x) * y * corner[1]
             + x * (1.0 - y) * corner[2] + x * y * corner[3];
    endfunction

    function automatic real g(input real v, input real t);
        return on_grid(0, v, t);
    endfunction

    function automatic real mu(input real v, input real t);
        return on_grid(1, v, t);
    endfunction

    function automatic real lsb(input real v, input real t);
        return on_grid(2, v, t);
    endfunction

    // Cell imbalance toward neuron 1, in nA
    function automatic real delta(input int site, input real v, input real t);
        return a_na[site] * g(v, t) + b_na[site] + mu(v, t);
    endfunction

    // Unit normal draws, one stream for the cells and one for the noise
    int draw_seed = 1;

    // $dist_normal steps a linear congruential generator, so consecutive seeds give nearly equal
    // first draws. Each instance's seed is mixed first (the 32-bit finaliser of MurmurHash3).
    function automatic int scramble(input int seed);
        int unsigned x;
        x = seed;
        x ^= x >> 16;
        x *= 32'h85ebca6b;
        x ^= x >> 13;
        x *= 32'hc2b2ae35;
        x ^= x >> 16;
        return x;
    endfunction

    function automatic real cell_draw();
        return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_draw();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Read one cell: 1, 0, or 2 for undecided
    function automatic int read_cell(input int site, input real tilt_na);
        real current;
        current = delta(site, vdd, temp) + tilt_na;
        if (noise_on) current += noise_na * noise_draw();
        if (current > dead_zone_na) return 1;
        if (current < -dead_zone_na) return 0;
        return 2;
    endfunction

    // Load the corner's terms from a file of "name value ..." lines
    string TERMS [9] = '{"g", "mu", "lsb", "dead_zone", "sigma_a", "sigma_b", "noise", "wake_ns", "read_ns"};

    task automatic load_terms(input string path);
        int    fd, count, loaded;
        string name;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "desfuse_model: cannot open %s", path);
        loaded = 0;
        while ($fscanf(fd, "%s", name) == 1) begin
            count = 1;
            if (name == "g")              for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", g_table[k]);
            else if (name == "mu")        for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", mu_table[k]);
            else if (name == "lsb")       for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", lsb_table[k]);
            else if (name == "dead_zone") count = $fscanf(fd, "%f", dead_zone_na);
            else if (name == "sigma_a")   count = $fscanf(fd, "%f", sigma_a_na);
            else if (name == "sigma_b")   count = $fscanf(fd, "%f", sigma_b_na);
            else if (name == "noise")     count = $fscanf(fd, "%f", noise_na);
            else if (name == "wake_ns")   count = $fscanf(fd, "%f", wake_ns);
            else if (name == "read_ns")   count = $fscanf(fd, "%f", read_ns);
            else $fatal(1, "desfuse_model: unknown term %s in %s", name, path);
            if (count != 1) $fatal(1, "desfuse_model: unreadable term %s in %s", name, path);
            for (int k = 0; k < 9; k++) if (name == TERMS[k]) loaded |= 1 << k;
        end
        $fclose(fd);
        for (int k = 0; k < 9; k++)
            if (!loaded[k]) $fatal(1, "desfuse_model: term %s missing from %s", TERMS[k], path);
    endtask

    // Draw the cells of one instance from the fitted sigmas
    task automatic draw_cells(input int seed);
        draw_seed = scramble(seed);
        for (int site = 0; site < CELLS; site++) begin
            a_na[site] = sigma_a_na * cell_draw();
            b_na[site] = sigma_b_na * cell_draw();
        end
    endtask

    // Load the cells of one instance from a file of "cell A B" lines
    task automatic load_cells(input string path);
        int               fd, site;
        logic [CELLS-1:0] seen;
        real              a, b;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "desfuse_model: cannot open %s", path);
        seen = '0;
        while ($fscanf(fd, "%d %f %f", site, a, b) == 3) begin
            if (site < 0 || site >= CELLS) $fatal(1, "desfuse_model: cell %0d out of range in %s", site, path);
            if (seen[site]) $fatal(1, "desfuse_model: cell %0d twice in %s", site, path);
            a_na[site] = a;
            b_na[site] = b;
            seen[site] = 1'b1;
        end
        $fclose(fd);
        if (seen != '1) $fatal(1, "desfuse_model: %0d of %0d cells in %s", $countones(seen), CELLS, path);
    endtask

    // Set the supply and temperature of the following reads
    task automatic set_point(input real v, input real t);
        vdd  = v;
        temp = t;
    endtask

    // Read the row on into the columns
    // A decided 1 pulls COLN and a decided 0 pulls COLP, as the restore stage does; an undecided
    // cell pulls neither.
    task automatic resolve();
        real tilt;
        if (TP && TN) begin
            COLP = 8'hxx;
            COLN = 8'hxx;
            return;
        end
        tilt = (TP ? 1.0 : TN ? -1.0 : 0.0) * TMAG_A * lsb(vdd, temp);
        for (int row = 0; row < 8; row++) begin
            if (ROW_ON[row]) begin
                for (int column = 0; column < 8; column++) begin
                    case (read_cell(8 * row + column, tilt))
                        1: COLN[column] = 1'b0;
                        0: COLP[column] = 1'b0;
                        default: ;
                    endcase
                end
            end
        end
    endtask

    // Bias comes up a wake time after power
    // Each change schedules its own token, so that a change inside the delay cancels the one before.
    int power_changes = 0;
    int power_settled = 0;

    always @(PWR_ON) begin
        power_changes = power_changes + 1;
        BIAS_OK = 1'b0;
        if (PWR_ON) power_settled <= #(wake_ns) power_changes;
    end

    always @(power_settled) if (power_settled == power_changes && PWR_ON) BIAS_OK = 1'b1;

    // Columns precharge high while powered, and a read settles a read time after its inputs
    int read_changes = 0;
    int read_settled = 0;

    always @(PWR_ON or ROW_ON or TP or TN or TMAG_A) begin
        read_changes = read_changes + 1;
        COLP = PWR_ON ? 8'hff : 8'h00;
        COLN = PWR_ON ? 8'hff : 8'h00;
        if (PWR_ON && ROW_ON != 8'h00) read_settled <= #(read_ns) read_changes;
    end

    always @(read_settled) if (read_settled == read_changes) resolve();

    initial begin
        BIAS_OK = 1'b0;
        COLP = 8'h00;
        COLN = 8'h00;
    end

endmodule
