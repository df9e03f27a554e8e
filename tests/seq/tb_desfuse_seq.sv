// desfuse_seq testbench

`timescale 1ns / 1ps

module tb_desfuse_seq;

    localparam time PERIOD       = 50;
    localparam time HALF         = 25;
    localparam int  MAX_READS    = 64;
    localparam int  CELLS        = 64;
    localparam int  POINTS       = 9;
    localparam int  MIDDLE       = 4;
    localparam int  COLD_LOW     = 0;

    typedef struct packed {
        logic        pwr_on;
        logic [7:0]  row_on;
        logic        tp;
        logic        tn;
        logic [2:0]  tmag_a;
        logic [7:0]  row_data;
        logic [7:0]  row_mask;
        logic [2:0]  row_addr;
        logic        row_valid;
        logic [63:0] key;
        logic [63:0] key_mask;
        logic        key_valid;
        logic        key_err;
    } outputs_t;

    // Lanes read plus first, minus first, and plus first after a 3-cycle wake-up
    localparam int LANES = 3;

    // Cell classes at the default TMAG of 2, at 1.2 V and 42.5 C (tilt 200 nA)
    localparam int STRONG_ONE      = 0;
    localparam int STRONG_ZERO     = 1;
    localparam int WEAK            = 2;
    localparam int UNDECIDED_ZERO  = 3;
    localparam int UNDECIDED_PLUS  = 4;
    localparam int UNDECIDED_MINUS = 5;
    localparam int EDGE_ONE        = 6;
    localparam int CLASSES         = 7;

    logic       clk = 1'b0;
    logic       clk_run = 1'b0;
    logic       rst_n;
    logic       en;
    logic [2:0] tmag = 3'd2;

    // Model terms and cells, as read from the case files
    string cases;
    string terms_path;
    string late_terms_path;
    string cells_file;
    real   grid_vdd  [3] = '{1.08, 1.2, 1.32};
    real   grid_temp [3] = '{-20.0, 42.5, 105.0};
    real   term_g    [POINTS];
    real   term_mu   [POINTS];
    real   term_lsb  [POINTS];
    real   dead_zone_na;
    real   cell_a    [CELLS];
    real   cell_b    [CELLS];
    int    cell_class [CELLS];
    int    point = MIDDLE;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    localparam int OUT_BITS = $bits(outputs_t);

    // Lane records, filled by the monitors
    logic [LANES-1:0][OUT_BITS-1:0] lane_out;
    int         read_count      [LANES];
    int         read_row        [LANES * MAX_READS];
    int         read_tilt       [LANES * MAX_READS];
    int         valid_count     [LANES];
    int         valid_addr      [LANES * 16];
    time        valid_time      [LANES * 16];
    logic [7:0] valid_data      [LANES * 16];
    logic [7:0] valid_mask      [LANES * 16];
    time        pwr_rise        [LANES];
    time        pwr_fall        [LANES];
    time        row_on_rise     [LANES];
    time        key_valid_rise  [LANES];
    time        key_err_rise    [LANES];
    int         protocol_errors [LANES];
    int         hold_errors     [LANES];
    int         tmag_errors     [LANES];
    int         glitch_errors   [LANES];
    int         x_cycles        [LANES];

    logic [2:0] tmag_expected;
    time        last_posedge;
    time        t_enable;
    time        t_first_edge;

    // Clock, which the host may stop at either level
    always #HALF if (clk_run) clk = ~clk;

    always @(posedge clk) last_posedge = $time;

    // Report one check
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Read the outputs of one lane
    function automatic outputs_t lane_view(input int k);
        return lane_out[k];
    endfunction

    // Read one cell at a tilt from its terms at the present point
    // Returns 1 or 0 when decided and 2 when the current lies inside the dead zone.
    function automatic int cell_read(input int site, input real tilt_na);
        real current;
        current = cell_a[site] * term_g[point] + cell_b[site] + term_mu[point] + tilt_na;
        if (current > dead_zone_na) return 1;
        if (current < -dead_zone_na) return 0;
        return 2;
    endfunction

    // Predict one cell as {mask, data}
    function automatic logic [1:0] cell_expected(input int site, input int tilt_code);
        int zero_read, plus_read, minus_read;
        real tilt;
        tilt = tilt_code * term_lsb[point];
        zero_read  = cell_read(site, 0.0);
        plus_read  = cell_read(site, tilt);
        minus_read = cell_read(site, -tilt);
        if (zero_read != 2 && zero_read == plus_read && zero_read == minus_read)
            return {1'b0, zero_read[0]};
        return 2'b10;
    endfunction

    // Find the row of a one-hot ROW_ON
    function automatic int row_index(input logic [7:0] row_on);
        for (int row = 0; row < 8; row++)
            if (row_on[row]) return row;
        return -1;
    endfunction

    // Predict the key and its mask
    function automatic logic [127:0] key_expected(input int tilt_code);
        logic [63:0] data, mask;
        logic [1:0] bit_result;
        for (int i = 0; i < 64; i++) begin
            bit_result = cell_expected(i, tilt_code);
            mask[i] = bit_result[1];
            data[i] = bit_result[0];
        end
        return {mask, data};
    endfunction

    // Devices under test with their array models and monitors
    for (genvar k = 0; k < LANES; k++) begin : lane
        localparam int WAKE = (k == 2) ? 3 : 8;
        localparam bit MINUS_FIRST = (k == 1);

        logic        pwr_on, tp, tn, row_valid, key_valid, key_err, bias_ok;
        logic [7:0]  row_on, row_data, row_mask, colp, coln;
        logic [2:0]  tmag_a, row_addr;
        logic [63:0] key, key_mask;
        logic [7:0]  last_data, last_mask;
        logic [2:0]  last_addr;

        desfuse_seq #(.WAKE_CYCLES(WAKE), .MINUS_FIRST(MINUS_FIRST)) dut (
            .CLK(clk), .RST_N(rst_n), .EN(en), .TMAG(tmag), .BIAS_OK(bias_ok),
            .COLP(colp), .COLN(coln),
            .PWR_ON(pwr_on), .ROW_ON(row_on), .TP(tp), .TN(tn), .TMAG_A(tmag_a),
            .ROW_DATA(row_data), .ROW_MASK(row_mask), .ROW_ADDR(row_addr), .ROW_VALID(row_valid),
            .KEY(key), .KEY_MASK(key_mask), .KEY_VALID(key_valid), .KEY_ERR(key_err)
        );

        desfuse_model model (
            .PWR_ON(pwr_on), .ROW_ON(row_on), .TP(tp), .TN(tn), .TMAG_A(tmag_a),
            .COLP(colp), .COLN(coln), .BIAS_OK(bias_ok)
        );

        assign lane_out[k] = {pwr_on, row_on, tp, tn, tmag_a, row_data, row_mask, row_addr,
                              row_valid, key, key_mask, key_valid, key_err};

        // Load the model's terms and the cells at a point of its grid
        task automatic load_model(input string path, input int at_point);
            model.load_terms(path);
            model.load_cells(cells_file);
            model.set_point(grid_vdd[at_point / 3], grid_temp[at_point % 3]);
        endtask

        // Record edges of the control outputs
        always @(posedge pwr_on) if (pwr_rise[k] == 0) pwr_rise[k] = $time;
        always @(negedge pwr_on) if (pwr_fall[k] == 0) pwr_fall[k] = $time;
        always @(posedge key_valid) if (key_valid_rise[k] == 0) key_valid_rise[k] = $time;
        always @(posedge key_err) if (key_err_rise[k] == 0) key_err_rise[k] = $time;
        always @(row_on) if (row_on != 0 && row_on_rise[k] == 0) row_on_rise[k] = $time;

        // Flag control changes away from a clock edge
        always @(row_on, tp, tn, pwr_on) begin
            if (rst_n && en && $time != last_posedge) glitch_errors[k]++;
        end

        // Record each cycle at mid-period, where the outputs are settled
        always @(negedge clk) begin
            if (^lane_out[k] === 1'bx) x_cycles[k]++;

            if (row_on != 0) begin
                if ((row_on & (row_on - 8'd1)) != 0 || !pwr_on) protocol_errors[k]++;
                if (read_count[k] < MAX_READS) begin
                    read_row[k * MAX_READS + read_count[k]]  = row_index(row_on);
                    read_tilt[k * MAX_READS + read_count[k]] = tp ? 1 : (tn ? -1 : 0);
                end
                read_count[k]++;
            end
            if (tp && tn) protocol_errors[k]++;
            if (row_on == 0 && (tp || tn)) protocol_errors[k]++;
            if (pwr_on && tmag_a != tmag_expected) tmag_errors[k]++;
            if (!pwr_on && tmag_a != 0) tmag_errors[k]++;

            if (row_valid) begin
                if (valid_count[k] < 16) begin
                    valid_addr[k * 16 + valid_count[k]] = row_addr;
                    valid_time[k * 16 + valid_count[k]] = $time - HALF;
                    valid_data[k * 16 + valid_count[k]] = row_data;
                    valid_mask[k * 16 + valid_count[k]] = row_mask;
                end
                valid_count[k]++;
                last_addr = row_addr;
                last_data = row_data;
                last_mask = row_mask;
            end else if (valid_count[k] > 0) begin
                if (row_addr != last_addr || row_data != last_data || row_mask != last_mask)
                    hold_errors[k]++;
            end
        end
    end

    // Collect KEY_VALID of every lane
    function automatic logic [LANES-1:0] key_valid_seen();
        outputs_t out;
        for (int k = 0; k < LANES; k++) begin
            out = lane_view(k);
            key_valid_seen[k] = out.key_valid;
        end
    endfunction

    // Clear the lane records before a run
    task automatic clear_records();
        for (int k = 0; k < LANES; k++) begin
            read_count[k] = 0;
            valid_count[k] = 0;
            pwr_rise[k] = 0;
            pwr_fall[k] = 0;
            row_on_rise[k] = 0;
            key_valid_rise[k] = 0;
            key_err_rise[k] = 0;
            protocol_errors[k] = 0;
            hold_errors[k] = 0;
            tmag_errors[k] = 0;
            glitch_errors[k] = 0;
            x_cycles[k] = 0;
        end
    endtask

    // Count unknown cycles into the summary
    task automatic check_known(input string label);
        for (int k = 0; k < LANES; k++) begin
            unknown_outputs += x_cycles[k];
            check(x_cycles[k] == 0, $sformatf("%s lane %0d: %0d cycles with X or Z outputs",
                                              label, k, x_cycles[k]));
        end
    endtask

    // Check that every output of every lane is low and known
    task automatic check_cleared(input string label);
        for (int k = 0; k < LANES; k++) begin
            if (^lane_out[k] === 1'bx) unknown_outputs++;
            check(lane_out[k] === '0, $sformatf("%s lane %0d: outputs not cleared (%h)",
                                                label, k, lane_out[k]));
        end
    endtask

    // Load every lane's model, with a reference that settles within the wake-up or one that is late
    task automatic load_models(input bit bias_settles);
        string path;
        if (bias_settles) path = terms_path;
        else path = late_terms_path;
        lane[0].load_model(path, point);
        lane[1].load_model(path, point);
        lane[2].load_model(path, point);
    endtask

    // Raise EN 10 ns after a clock edge and note the next edge
    task automatic enable(input logic [2:0] magnitude, input logic bias, input bit wait_edge = 1);
        clear_records();
        tmag = magnitude;
        load_models(bias);
        tmag_expected = (magnitude == 0) ? 3'd1 : magnitude;
        @(posedge clk);
        #10;
        en = 1'b1;
        t_enable = $time;
        if (wait_edge) begin
            @(posedge clk);
            t_first_edge = $time;
        end
    endtask

    // Drop EN with the clock running and wait for the clamps
    task automatic disable_running();
        @(negedge clk);
        en = 1'b0;
        #1;
        check_cleared("EN low");
        #(2 * PERIOD);
    endtask

    // Run one full read and check it in every lane
    task automatic full_read(input logic [2:0] magnitude, input string label);
        logic [127:0] expected;
        outputs_t out;
        int tilt_code;
        int first_tilt, second_tilt, base, row, index;
        time t_read, t_row;

        tilt_code = (magnitude == 0) ? 1 : magnitude;
        expected = key_expected(tilt_code);
        enable(magnitude, 1'b1);
        for (int c = 0; c < 60 && !(&key_valid_seen()); c++)
            @(posedge clk);
        repeat (4) @(posedge clk);

        for (int k = 0; k < LANES; k++) begin
            t_read = pwr_rise[k] + ((k == 2) ? 3 : 8) * PERIOD;
            first_tilt = (k == 1) ? -1 : 1;
            second_tilt = -first_tilt;

            // Check power-up and wake timing
            check(pwr_rise[k] == t_first_edge + 2 * PERIOD,
                  $sformatf("%s lane %0d: PWR_ON rose at %0t", label, k, pwr_rise[k]));
            check(row_on_rise[k] == t_read,
                  $sformatf("%s lane %0d: first ROW_ON at %0t, expected %0t", label, k,
                            row_on_rise[k], t_read));

            // Check the read order and tilts
            check(read_count[k] == 24, $sformatf("%s lane %0d: %0d reads", label, k,
                                                 read_count[k]));
            index = 0;
            for (int pair = 0; pair < 4; pair++) begin
                for (int step = 0; step < 6; step++) begin
                    row = 2 * pair + step % 2;
                    base = (step < 2) ? 0 : ((step < 4) ? first_tilt : second_tilt);
                    check(read_row[k * MAX_READS + index] == row &&
                          read_tilt[k * MAX_READS + index] == base,
                          $sformatf("%s lane %0d: read %0d is row %0d tilt %0d, expected row %0d tilt %0d",
                                    label, k, index, read_row[k * MAX_READS + index],
                                    read_tilt[k * MAX_READS + index], row, base));
                    index++;
                end
            end

            // Check each delivered row
            check(valid_count[k] == 8, $sformatf("%s lane %0d: %0d ROW_VALID cycles", label, k,
                                                 valid_count[k]));
            for (int r = 0; r < 8 && r < valid_count[k]; r++) begin
                t_row = t_read + (6 * (r / 2) + 5 + r % 2) * PERIOD;
                check(valid_addr[k * 16 + r] == r, $sformatf("%s lane %0d: delivery %0d has ROW_ADDR %0d",
                                                             label, k, r, valid_addr[k * 16 + r]));
                check(valid_time[k * 16 + r] == t_row,
                      $sformatf("%s lane %0d: row %0d valid at %0t, expected %0t", label, k, r,
                                valid_time[k * 16 + r], t_row));
                check(valid_data[k * 16 + r] == expected[8 * r +: 8] &&
                      valid_mask[k * 16 + r] == expected[64 + 8 * r +: 8],
                      $sformatf("%s lane %0d: row %0d data %h mask %h, expected %h %h", label, k, r,
                                valid_data[k * 16 + r], valid_mask[k * 16 + r],
                                expected[8 * r +: 8], expected[64 + 8 * r +: 8]));
            end
            if (k < 2)
                check(valid_time[k * 16] - t_enable <= 800,
                      $sformatf("%s lane %0d: row 0 valid %0t after EN", label, k,
                                valid_time[k * 16] - t_enable));

            // Check the key and the power-down
            out = lane_view(k);
            check(out.key == expected[63:0] && out.key_mask == expected[127:64],
                  $sformatf("%s lane %0d: KEY %h KEY_MASK %h", label, k, out.key, out.key_mask));
            check(out.key_valid && !out.key_err, $sformatf("%s lane %0d: KEY_VALID %b KEY_ERR %b",
                                                           label, k, out.key_valid, out.key_err));
            check(key_valid_rise[k] == valid_time[k * 16 + 7] && pwr_fall[k] == key_valid_rise[k],
                  $sformatf("%s lane %0d: KEY_VALID at %0t, PWR_ON fell at %0t", label, k,
                            key_valid_rise[k], pwr_fall[k]));
            check(!out.pwr_on && out.row_on == 0 && !out.tp && !out.tn && out.tmag_a == 0,
                  $sformatf("%s lane %0d: macro still driven after the key", label, k));

            // Check the cycle rules
            check(protocol_errors[k] == 0, $sformatf("%s lane %0d: %0d ROW_ON/TP/TN violations",
                                                     label, k, protocol_errors[k]));
            check(hold_errors[k] == 0, $sformatf("%s lane %0d: %0d cycles where the row was not held",
                                                 label, k, hold_errors[k]));
            check(tmag_errors[k] == 0, $sformatf("%s lane %0d: %0d cycles with TMAG_A wrong",
                                                 label, k, tmag_errors[k]));
            check(glitch_errors[k] == 0, $sformatf("%s lane %0d: %0d control changes off the clock edge",
                                                   label, k, glitch_errors[k]));
        end

        // Hold the key for a while, then release
        repeat (10) @(posedge clk);
        for (int k = 0; k < LANES; k++) begin
            out = lane_view(k);
            check(out.key_valid && !out.pwr_on, $sformatf("%s lane %0d: KEY_VALID not held", label, k));
        end
        check_known(label);
        disable_running();
    endtask

    // Read the corner terms that the prediction needs
    task automatic read_terms(input string path);
        int    fd, count, found;
        string name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        found = 0;
        while ($fscanf(fd, "%s", name) == 1) begin
            count = 1;
            if (name == "g")      for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", term_g[k]);
            else if (name == "mu")  for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", term_mu[k]);
            else if (name == "lsb") for (int k = 0; k < POINTS; k++) count &= $fscanf(fd, "%f", term_lsb[k]);
            else if (name == "dead_zone") count = $fscanf(fd, "%f", dead_zone_na);
            else count = $fscanf(fd, "%f", value);
            if (count != 1) $fatal(1, "unreadable term %s in %s", name, path);
            if (name == "g") found |= 1;
            if (name == "mu") found |= 2;
            if (name == "lsb") found |= 4;
            if (name == "dead_zone") found |= 8;
        end
        $fclose(fd);
        if (found != 15) $fatal(1, "%s lacks g, mu, lsb or dead_zone", path);
    endtask

    // Read the cells, one "site A B" line each, and place the site classes
    task automatic read_cells(input string path);
        int  fd, site, loaded;
        real a, b;
        bit  seen [CELLS];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        loaded = 0;
        while ($fscanf(fd, "%d %f %f", site, a, b) == 3) begin
            if (site < 0 || site >= CELLS || seen[site]) $fatal(1, "cell %0d out of range or repeated in %s", site, path);
            seen[site] = 1'b1;
            cell_a[site] = a;
            cell_b[site] = b;
            loaded++;
        end
        $fclose(fd);
        if (loaded != CELLS) $fatal(1, "%0d cells in %s, expected %0d", loaded, path, CELLS);
        for (int i = 0; i < CELLS; i++) cell_class[i] = (i + i / 8) % CLASSES;
    endtask

    initial begin
        logic [127:0] key_default, key_tmag0, key_tmag1;
        outputs_t     out;
        logic [1:0]   result;
        int           class_seen [CLASSES];
        int           stop_cycles;
        int           total_cycles;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "give the case folder as +cases=DIR");
        terms_path = {cases, "/seq_model.terms"};
        late_terms_path = {cases, "/seq_model_late_bias.terms"};
        read_terms(terms_path);
        cells_file = {cases, "/seq_model.cells"};
        read_cells(cells_file);
        load_models(1'b1);
        tmag_expected = 3'd2;
        last_posedge = 0;
        clear_records();

        // Check that the cells fall in their classes
        $display("array: classes at TMAG = 2, 1.2 V, 42.5 C");
        for (int c = 0; c < CLASSES; c++) class_seen[c] = 0;
        for (int i = 0; i < 64; i++) begin
            result = cell_expected(i, 2);
            class_seen[cell_class[i]]++;
            case (cell_class[i])
                STRONG_ONE, EDGE_ONE: check(result == 2'b01, $sformatf("site %0d not a kept 1", i));
                STRONG_ZERO:          check(result == 2'b00, $sformatf("site %0d not a kept 0", i));
                default:              check(result == 2'b10, $sformatf("site %0d not masked", i));
            endcase
        end
        for (int c = 0; c < CLASSES; c++)
            check(class_seen[c] >= 8, $sformatf("class %0d has only %0d cells", c, class_seen[c]));
        key_default = key_expected(2);
        key_tmag0 = key_expected(0);
        key_tmag1 = key_expected(1);
        check(key_tmag0 != key_tmag1 && key_tmag1 != key_default,
              "the array does not tell TMAG 0, 1 and 2 apart");

        // Apply reset from an unknown state with the clock running
        $display("reset: RST_N and EN low from power-up");
        clk_run = 1'b1;
        #10;
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        check_cleared("reset from power-up");
        repeat (5) @(posedge clk);
        #1;
        check_cleared("reset after clocks");
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        check_cleared("EN low after reset");

        // Read with the default tilt
        $display("read: TMAG = 2, both tilt orders, WAKE_CYCLES 8 and 3");
        full_read(3'd2, "TMAG 2");

        // Read with the pins at zero tilt
        $display("read: TMAG = 0 runs as 1");
        full_read(3'd0, "TMAG 0");

        // Read at the other magnitudes
        $display("read: TMAG = 1 and 7");
        full_read(3'd1, "TMAG 1");
        full_read(3'd7, "TMAG 7");

        // Read at the cold end of the low supply
        $display("read: TMAG = 2 at 1.08 V, -20 C");
        point = COLD_LOW;
        check(key_expected(2) != key_default, "the cells read alike at both points");
        full_read(3'd2, "TMAG 2 at 1.08 V, -20 C");
        point = MIDDLE;

        // Fail on a reference that settles after the wake-up
        $display("fault: BIAS_OK low at the end of wake-up");
        enable(3'd2, 1'b0);
        repeat (60) @(posedge clk);
        for (int k = 0; k < LANES; k++) begin
            check(key_err_rise[k] == pwr_rise[k] + ((k == 2) ? 3 : 8) * PERIOD &&
                  pwr_fall[k] == key_err_rise[k],
                  $sformatf("BIAS_OK low lane %0d: KEY_ERR at %0t, PWR_ON %0t to %0t", k,
                            key_err_rise[k], pwr_rise[k], pwr_fall[k]));
            out = lane_view(k);
            check(out.key_err && !out.key_valid, $sformatf("BIAS_OK low lane %0d: KEY_ERR %b KEY_VALID %b",
                                                           k, out.key_err, out.key_valid));
            check(read_count[k] == 0 && valid_count[k] == 0 && row_on_rise[k] == 0,
                  $sformatf("BIAS_OK low lane %0d: %0d reads and %0d rows", k, read_count[k],
                            valid_count[k]));
            check(!out.pwr_on && out.row_on == 0 && !out.tp && !out.tn && out.tmag_a == 0,
                  $sformatf("BIAS_OK low lane %0d: macro still driven", k));
            check(tmag_errors[k] == 0, $sformatf("BIAS_OK low lane %0d: TMAG_A wrong", k));
        end
        check_known("BIAS_OK low");
        load_models(1'b1);
        repeat (10) @(posedge clk);
        for (int k = 0; k < LANES; k++) begin
            out = lane_view(k);
            check(out.key_err, $sformatf("BIAS_OK low lane %0d: KEY_ERR not held", k));
        end
        disable_running();
        full_read(3'd2, "after KEY_ERR");

        // Drop EN in every state with the clock stopped
        total_cycles = 40;
        for (int n = 0; n <= total_cycles; n++) begin
            $display("stop: %s falls after clock edge %0d, CLK stopped %s",
                     (n % 5 == 4) ? "RST_N" : "EN", n, (n % 2) ? "low" : "high");
            enable(3'd2, (n % 7) != 3, n > 0);
            if (n > 1) repeat (n - 1) @(posedge clk);
            if (n % 2) @(negedge clk);
            #1;
            clk_run = 1'b0;
            #40;
            if (n % 5 == 4) rst_n = 1'b0;
            else en = 1'b0;
            #1;
            check_cleared($sformatf("stop at %0d", n));
            #(6 * PERIOD);
            check_cleared($sformatf("stop at %0d, later", n));
            check_known($sformatf("stop at %0d", n));
            rst_n = 1'b1;
            en = 1'b0;
            #1;
            clk_run = 1'b1;
            repeat (3) @(posedge clk);
            check_cleared($sformatf("stop at %0d, clock restarted", n));
            full_read(3'd2, $sformatf("restart after stop %0d", n));
        end

        // Leave it held in reset
        $display("reset: RST_N low at the end");
        rst_n = 1'b0;
        #1;
        check_cleared("final reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(0);
        $finish(0);
    end

endmodule
