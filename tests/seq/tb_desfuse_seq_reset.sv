// desfuse_seq reset test

`timescale 1ns / 1ps

module tb_desfuse_seq_reset;

    localparam time HALF      = 25;
    localparam int  DUTS      = 3;
    localparam int  OUT_BITS  = 164;
    localparam int  FIELDS    = 13;

    // Output fields, most significant first, as packed below
    string field_name  [FIELDS] = '{"PWR_ON", "ROW_ON", "TP", "TN", "TMAG_A", "ROW_DATA", "ROW_MASK",
                                   "ROW_ADDR", "ROW_VALID", "KEY", "KEY_MASK", "KEY_VALID", "KEY_ERR"};
    int    field_width [FIELDS] = '{1, 8, 1, 1, 3, 8, 8, 3, 1, 64, 64, 1, 1};

    logic       clk = 1'b0;
    logic       clk_run = 1'b0;
    logic       rst_n;
    logic       en;
    logic [2:0] tmag;

    string cases;
    string terms_path;
    string late_terms_path;

    int samples = 0;
    int unknown_outputs = 0;

    wire [DUTS*OUT_BITS-1:0] dut_out;

    always #HALF if (clk_run) clk = ~clk;

    // Sequencers with their array models
    // Instance 0 reads plus first, instance 1 minus first with a 3-cycle wake-up, and instance 2
    // never sees a clock edge, so only the asynchronous clear can set its flops.
    for (genvar k = 0; k < DUTS; k++) begin : unit
        wire        pwr_on, tp, tn, row_valid, key_valid, key_err, bias_ok;
        wire [7:0]  row_on, row_data, row_mask, colp, coln;
        wire [2:0]  tmag_a, row_addr;
        wire [63:0] key, key_mask;
        wire        unit_clk = (k == 2) ? 1'b0 : clk;

        desfuse_seq #(.WAKE_CYCLES((k == 1) ? 3 : 8), .MINUS_FIRST(k == 1)) dut (
            .CLK(unit_clk), .RST_N(rst_n), .EN(en), .TMAG(tmag), .BIAS_OK(bias_ok),
            .COLP(colp), .COLN(coln),
            .PWR_ON(pwr_on), .ROW_ON(row_on), .TP(tp), .TN(tn), .TMAG_A(tmag_a),
            .ROW_DATA(row_data), .ROW_MASK(row_mask), .ROW_ADDR(row_addr), .ROW_VALID(row_valid),
            .KEY(key), .KEY_MASK(key_mask), .KEY_VALID(key_valid), .KEY_ERR(key_err)
        );

        desfuse_model model (
            .PWR_ON(pwr_on), .ROW_ON(row_on), .TP(tp), .TN(tn), .TMAG_A(tmag_a),
            .COLP(colp), .COLN(coln), .BIAS_OK(bias_ok)
        );

        assign dut_out[k*OUT_BITS +: OUT_BITS] = {pwr_on, row_on, tp, tn, tmag_a, row_data, row_mask, row_addr,
                             row_valid, key, key_mask, key_valid, key_err};

        task automatic load_model(input string path);
            model.load_terms(path);
            model.set_point(1.2, 42.5);
        endtask
    end

    // Load every model's terms
    task automatic load_models(input string path);
        unit[0].load_model(path);
        unit[1].load_model(path);
        unit[2].load_model(path);
    endtask

    // Count the unknown or floating output bits of every sequencer, naming the outputs
    task automatic count_unknown(input string label);
        int    found, total, bit_index;
        string names;
        logic [OUT_BITS-1:0] outputs;
        total = 0;
        for (int k = 0; k < DUTS; k++) begin
            outputs = dut_out[k*OUT_BITS +: OUT_BITS];
            names = "";
            bit_index = OUT_BITS;
            for (int field = 0; field < FIELDS; field++) begin
                found = 0;
                for (int i = 0; i < field_width[field]; i++) begin
                    bit_index--;
                    if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
                end
                if (found > 0) names = {names, $sformatf(" %s (%0d)", field_name[field], found)};
                total += found;
            end
            if (names != "") $display("FAIL at %0t: %s, sequencer %0d:%s", $time, label, k, names);
        end
        samples++;
        unknown_outputs += total;
        $display("reset: %s, %0d unknown or floating output bits", label, total);
    endtask

    // Stop unless sequencer 0 is in the state that the next reset is meant to meet
    task automatic expect_state(input bit ok, input string what);
        if (!ok) $fatal(1, "sequencer 0 is not %s at %0t", what, $time);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "give the case folder as +cases=DIR");
        terms_path = {cases, "/seq_model.terms"};
        late_terms_path = {cases, "/seq_model_late_bias.terms"};
        load_models(terms_path);

        // Reset from power-up with the host pins unknown
        clk_run = 1'b1;
        #10;
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        count_unknown("RST_N and EN low from power-up");
        repeat (5) @(posedge clk);
        #1;
        count_unknown("RST_N and EN low after 5 clock edges");

        // Release reset with EN low and TMAG still unknown
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        count_unknown("RST_N released, EN low");

        // Reset in the middle of a read
        tmag = 3'd2;
        en = 1'b1;
        repeat (15) @(posedge clk);
        #10;
        expect_state(unit[0].row_on != 0, "reading");
        rst_n = 1'b0;
        #1;
        count_unknown("RST_N low during a read");
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        count_unknown("RST_N and EN low after a read");

        // Drop EN in the middle of a read
        rst_n = 1'b1;
        en = 1'b1;
        repeat (20) @(posedge clk);
        #10;
        expect_state(unit[0].row_on != 0, "reading");
        en = 1'b0;
        #1;
        count_unknown("EN low during a read");
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        count_unknown("RST_N and EN low after a dropped read");

        // Reset with the key delivered
        rst_n = 1'b1;
        en = 1'b1;
        repeat (50) @(posedge clk);
        #10;
        expect_state(unit[0].key_valid === 1'b1, "holding its key");
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        count_unknown("RST_N and EN low with the key delivered");

        // Reset with KEY_ERR raised by a late reference
        load_models(late_terms_path);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (20) @(posedge clk);
        #10;
        expect_state(unit[0].key_err === 1'b1, "holding KEY_ERR");
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        count_unknown("RST_N and EN low with KEY_ERR raised");

        // Stop the clock in the middle of a read and reset
        load_models(terms_path);
        rst_n = 1'b1;
        en = 1'b1;
        repeat (15) @(posedge clk);
        #10;
        clk_run = 1'b0;
        expect_state(unit[0].row_on != 0, "reading");
        #100;
        rst_n = 1'b0;
        en = 1'b0;
        #1;
        count_unknown("RST_N and EN low with the clock stopped in a read");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d samples, %0d unknown or floating output bits", samples, unknown_outputs);
        if (unknown_outputs > 0) $fatal(0);
        $finish(0);
    end

endmodule
