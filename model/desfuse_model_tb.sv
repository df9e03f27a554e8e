// desfuse model with its sequencer

`timescale 1ns / 1ps

module desfuse_model_tb;

    localparam time PERIOD     = 50;
    localparam time EN_AFTER   = 13;
    localparam int  MAX_CYCLES = 200;
    localparam int  MAX_POINTS = 16;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        EN = 1'b0;
    logic [2:0]  TMAG = 3'd1;
    logic        BIAS_OK;
    logic [7:0]  COLP, COLN;
    logic        PWR_ON;
    logic [7:0]  ROW_ON;
    logic        TP, TN;
    logic [2:0]  TMAG_A;
    logic [7:0]  ROW_DATA, ROW_MASK;
    logic [2:0]  ROW_ADDR;
    logic        ROW_VALID;
    logic [63:0] KEY, KEY_MASK;
    logic        KEY_VALID, KEY_ERR;

    desfuse_seq sequencer (
        .CLK, .RST_N, .EN, .TMAG, .BIAS_OK, .COLP, .COLN, .PWR_ON, .ROW_ON, .TP, .TN, .TMAG_A,
        .ROW_DATA, .ROW_MASK, .ROW_ADDR, .ROW_VALID, .KEY, .KEY_MASK, .KEY_VALID, .KEY_ERR
    );

    desfuse_model array (.PWR_ON, .ROW_ON, .TP, .TN, .TMAG_A, .COLP, .COLN, .BIAS_OK);

    always #(PERIOD / 2) CLK = ~CLK;

    // Clock cycles that EN stays high after the key, so that a waveform dump shows the result held
    int hold_cycles = 0;

    // Read one key from enable, bounded by a count of clock cycles
    task automatic read_key(output logic [63:0] key, output logic [63:0] mask, output real key_ns,
                            output bit valid);
        time enabled;
        int  cycles;
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        #(EN_AFTER);
        EN = 1'b1;
        enabled = $time;
        cycles = 0;
        while (!KEY_VALID && !KEY_ERR && cycles < MAX_CYCLES) begin
            @(posedge CLK or posedge KEY_VALID or posedge KEY_ERR);
            if (!KEY_VALID && !KEY_ERR) cycles++;
        end
        valid = KEY_VALID;
        key = KEY;
        mask = KEY_MASK;
        key_ns = $realtime - enabled;
        repeat (hold_cycles) @(posedge CLK);
        EN = 1'b0;
    endtask

    // Sign of each cell's imbalance at one point, with the dead zone left out
    function automatic logic [63:0] signs(input real v, input real t);
        logic [63:0] value;
        for (int site = 0; site < 64; site++) value[site] = array.delta(site, v, t) > 0.0;
        return value;
    endfunction

    initial begin
        string       terms_path, cells_path, points_path, out_path;
        string       vcd_path;
        int          macros, first_seed, fd, out, count, tmag;
        real         point_vdd [MAX_POINTS];
        real         point_temp [MAX_POINTS];
        int          points;
        logic [63:0] key, mask;
        real         key_ns;
        bit          valid;

        // Read the arguments
        if (!$value$plusargs("terms=%s", terms_path)) $fatal(1, "desfuse_model_tb: no +terms=");
        if (!$value$plusargs("points=%s", points_path)) $fatal(1, "desfuse_model_tb: no +points=");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "desfuse_model_tb: no +out=");
        if (!$value$plusargs("cells=%s", cells_path)) cells_path = "";
        if (!$value$plusargs("macros=%d", macros)) macros = 1;
        if (!$value$plusargs("seed=%d", first_seed)) first_seed = 1;
        if (cells_path != "" && macros != 1) $fatal(1, "desfuse_model_tb: loaded cells make one macro");
        if ($value$plusargs("tmag=%d", tmag)) begin
            if (tmag < 1 || tmag > 7) $fatal(1, "desfuse_model_tb: +tmag= takes 1 to 7");
            TMAG = 3'(tmag);
        end
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(1, desfuse_model_tb);
            hold_cycles = 4;
        end

        array.load_terms(terms_path);
        array.noise_on = $test$plusargs("noise");

        // Read the supply and temperature points
        fd = $fopen(points_path, "r");
        if (fd == 0) $fatal(1, "desfuse_model_tb: cannot open %s", points_path);
        points = 0;
        while (points < MAX_POINTS && $fscanf(fd, "%f %f", point_vdd[points], point_temp[points]) == 2)
            points++;
        $fclose(fd);
        if (points == 0) $fatal(1, "desfuse_model_tb: no points in %s", points_path);

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "desfuse_model_tb: cannot write %s", out_path);

        // Release reset with enable low
        repeat (2) @(posedge CLK);
        RST_N = 1'b1;

        // Read every macro at every point
        for (int macro = 0; macro < macros; macro++) begin
            if (cells_path != "") array.load_cells(cells_path);
            else array.draw_cells(first_seed + macro);
            // Noise from the negated seed, a stream apart from every instance's cell draws
            array.noise_seed = array.scramble(-(first_seed + macro));
            $fwrite(out, "typical %0d %h\n", macro, signs(1.2, 42.5));
            for (int point = 0; point < points; point++) begin
                array.set_point(point_vdd[point], point_temp[point]);
                read_key(key, mask, key_ns, valid);
                if (valid) $fwrite(out, "key %0d %0d %h %h %.3f\n", macro, point, key, mask, key_ns);
                else $fwrite(out, "failed %0d %0d %0d\n", macro, point, KEY_ERR);
            end
        end

        $fclose(out);
        $finish;
    end

endmodule
