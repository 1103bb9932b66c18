`timescale 1ns / 1ps

module tb_lace_encoder;

    localparam real PERIOD = 10.0;
    localparam int  RANDOM_WORDS = 4096;
    localparam int  REPORT_LIMIT = 20;
    localparam int  READY_CYCLES = 320;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en = 1'b1;
    logic [14:0] therm = 'x;
    logic [3:0]  code;
    logic        ready;

    int failures = 0;
    int unknown_bits = 0;
    int ready_failures = 0;
    int ready_checks = 0;
    int checks = 0;
    int seed = 17;

    // expected codes in flight, one entry per register stage
    logic [3:0] expected [2];
    int         nominal [2];
    logic       valid [2] = '{1'b0, 1'b0};

    lace_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .therm (therm),
        .code  (code),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // rising clk edges since en last rose
    int rises = 0;
    always @(posedge clk)
        rises++;

    // reference model

    function automatic logic [14:0] thermometer(input int count);
        logic [14:0] word = '0;
        for (int i = 0; i < count; i++)
            word[i] = 1'b1;
        return word;
    endfunction

    function automatic logic [14:0] majority_filter(input logic [14:0] word);
        logic [14:0] filtered;
        int votes;
        for (int i = 0; i < 15; i++) begin
            votes = word[i];
            votes += (i == 0) ? 1 : word[i - 1];
            votes += (i == 14) ? 0 : word[i + 1];
            filtered[i] = (votes >= 2);
        end
        return filtered;
    endfunction

    // The gray terms are rebuilt from the runs of ones in each bit of the gray code table, so
    // that a word which is still not a thermometer after filtering is encoded as the hardware does.
    function automatic logic [3:0] edge_gray(input logic [14:0] word);
        logic [3:0] gray = '0;
        int first;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            for (int n = 1; n <= 15; n++) begin
                if (((n ^ (n >> 1)) >> bit_index) & 1) begin
                    first = n;
                    while (n < 15 && ((((n + 1) ^ ((n + 1) >> 1)) >> bit_index) & 1))
                        n++;
                    gray[bit_index] |= word[first - 1] & ((n == 15) ? 1'b1 : ~word[n]);
                end
            end
        end
        return gray;
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int i = 2; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [3:0] reference_code(input logic [14:0] word);
        return gray_to_binary(edge_gray(majority_filter(word)));
    endfunction

    function automatic int count_unknown(input logic [3:0] value);
        int count = 0;
        for (int i = 0; i < 4; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // checking

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0t: %s", $time, message);
    endtask

    // Each step checks the code of the word applied two cycles earlier and then drives the next
    // word. A nominal count of -1 marks a word with no thermometer to compare against.
    task automatic step(input logic [14:0] word, input int count);
        @(negedge clk);
        if (valid[1]) begin
            checks++;
            if (count_unknown(code) != 0)
                fail($sformatf("code %b has unknown bits", code));
            else if (code !== expected[1])
                fail($sformatf("code %0d, expected %0d", code, expected[1]));
            else if (nominal[1] >= 0 && (int'(code) > nominal[1] + 1 || int'(code) < nominal[1] - 1))
                fail($sformatf("code %0d is more than one away from %0d", code, nominal[1]));
        end
        expected[1] = expected[0];
        nominal[1] = nominal[0];
        valid[1] = valid[0];
        expected[0] = reference_code(word);
        nominal[0] = count;
        valid[0] = 1'b1;
        therm = word;
    endtask

    task automatic ready_fail(input string message);
        ready_failures++;
        if (ready_failures <= REPORT_LIMIT)
            $display("FAIL at %0t: %s", $time, message);
    endtask

    task automatic check_ready(input logic expected, input string moment);
        ready_checks++;
        if (ready !== expected)
            ready_fail($sformatf("ready %b %s, expected %b", ready, moment, expected));
    endtask

    // en rises a fraction of a period after a falling clk edge, while random words are converted,
    // and each falling edge checks ready against the rising edges counted since en rose
    task automatic wake(input real phase, input int cycles);
        fork
            begin
                #(PERIOD * phase);
                en = 1'b1;
                rises = 0;
            end
        join_none
        repeat (cycles) begin
            step($random(seed), -1);
            if (en)
                check_ready(rises >= READY_CYCLES, $sformatf("%0d rising edges after en rose", rises));
        end
    endtask

    // en falls a fraction of a period after a falling clk edge, and ready must fall with it,
    // before any clk edge, and stay low while en is low
    task automatic sleep(input real phase, input int cycles);
        fork
            begin
                #(PERIOD * phase);
                en = 1'b0;
                #0.001;
                check_ready(1'b0, "1 ps after en fell");
            end
        join_none
        repeat (cycles) begin
            step($random(seed), -1);
            if (!en)
                check_ready(1'b0, "while en is low");
        end
    endtask

    task automatic flush;
        repeat (2) begin
            step(therm, nominal[0]);
            valid[0] = 1'b0;
        end
    endtask

    initial begin
        logic [14:0] word;

        $timeformat(-9, 1, " ns", 0);

        // reference self-check
        for (int n = 0; n <= 15; n++)
            if (reference_code(thermometer(n)) != n)
                fail($sformatf("reference model gives %0d for %0d ones", reference_code(thermometer(n)), n));

        // reset with an unknown thermometer
        #1 rst_n = 1'b0;
        #1;
        unknown_bits += count_unknown({code, ready});
        if (code !== 4'd0)
            fail($sformatf("code %b before the first clock edge in reset", code));
        check_ready(1'b0, "before the first clock edge in reset");
        repeat (4) begin
            @(negedge clk);
            if (code !== 4'd0)
                fail($sformatf("code %b during reset", code));
            check_ready(1'b0, "during reset");
        end
        therm = thermometer(9);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        unknown_bits += count_unknown({code, ready});
        if (code !== 4'd0)
            fail($sformatf("code %b after reset release", code));
        for (int cycle = 1; cycle <= 3; cycle++) begin
            @(negedge clk);
            unknown_bits += count_unknown({code, ready});
            if (code !== ((cycle == 1) ? 4'd0 : 4'd9))
                fail($sformatf("code %b in cycle %0d after reset", code, cycle));
        end

        // valid codes
        for (int n = 0; n <= 15; n++)
            step(thermometer(n), n);
        for (int n = 15; n >= 0; n--)
            step(thermometer(n), n);

        // single bubbles
        for (int n = 0; n <= 15; n++)
            for (int b = 0; b < 15; b++)
                step(thermometer(n) ^ (15'd1 << b), n);

        // random words
        for (int k = 0; k < RANDOM_WORDS; k++) begin
            word = $random(seed);
            step(word, -1);
        end
        flush();

        // asynchronous reset between clock edges
        step(thermometer(12), 12);
        flush();
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        if (code !== 4'd0)
            fail($sformatf("code %b one ns after rst_n fell", code));
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        if (code !== 4'd0)
            fail($sformatf("code %b one cycle after the second reset", code));

        // ready, with en raised at six phases of clk and once cut short during the count
        // the rising clk edge lies half a period after the falling edge that each phase counts from
        flush();
        sleep(0.3, 3);
        wake(0.1, READY_CYCLES + 4);
        sleep(0.7, 2);
        wake(0.3, READY_CYCLES + 4);
        sleep(0.45, 5);
        wake(0.45, READY_CYCLES + 4);
        sleep(0.05, 2);
        wake(0.55, READY_CYCLES + 4);
        sleep(0.9, 4);
        wake(0.7, READY_CYCLES / 2);
        sleep(0.2, 2);
        wake(0.9, READY_CYCLES + 4);
        flush();

        $display("checked %0d codes", checks);
        $display("checked ready %0d times", ready_checks);
        $display("unknown_bits = %0d", unknown_bits);
        $display("failures = %0d", failures);
        $display("ready_failures = %0d", ready_failures);
        $finish(0);
    end

endmodule
