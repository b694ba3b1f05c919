// Self-checking testbench of the test-mode controller, driven with literal bit sequences.
`timescale 1ns / 1ps

module kagrel_testctl_tb;

    localparam time HALF_PERIOD = 10ns;
    localparam time SETTLE = 2ns;  // from an asynchronous reset edge to a check

    // {sel_bias, sel_det, det_en}
    localparam logic [2:0] NORMAL = 3'b000;
    localparam logic [2:0] BIAS = 3'b100;
    localparam logic [2:0] DETECTOR = 3'b011;

    logic test_clk = 1'b0;
    logic test_data = 1'b0;
    logic test_load = 1'b0;
    logic test_rst_n = 1'bx;  // undriven at power-up, see the reset test
    logic sel_bias, sel_det, det_en;
    logic unreset_bias, unreset_det, unreset_en;

    int checks = 0;
    int failures = 0;

    kagrel_testctl dut (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .test_rst_n(test_rst_n),
        .sel_bias(sel_bias),
        .sel_det(sel_det),
        .det_en(det_en)
    );

    // A second controller on the same tester lines is never reset.
    kagrel_testctl unreset_dut (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .test_rst_n(1'b1),
        .sel_bias(unreset_bias),
        .sel_det(unreset_det),
        .det_en(unreset_en)
    );

    always #HALF_PERIOD test_clk = ~test_clk;

    // TESTER
    // Each task sets the inputs while test_clk is low and returns on the next falling edge,
    // so the inputs settle before the rising edge that samples them and no idle edge slips
    // in between tasks.

    task automatic shift_in(input string bits);
        for (int i = 0; i < bits.len(); i++) begin
            test_load = 1'b0;
            test_data = (bits[i] == "1");
            @(negedge test_clk);
        end
    endtask

    task automatic load_edge(input logic data_level);
        test_load = 1'b1;
        test_data = data_level;
        @(negedge test_clk);
        test_load = 1'b0;
        test_data = 1'b0;
    endtask

    task automatic send_word(input string bits);
        shift_in(bits);
        load_edge(1'b0);
    endtask

    task automatic idle_edges(input int count);
        repeat (count) @(negedge test_clk);
    endtask

    // CHECKS

    task automatic compare(input string what, input string outputs, input logic [2:0] found,
                           input logic [2:0] expected);
        checks++;
        if (found !== expected) begin
            failures++;
            $display("FAIL %s: %s %b, expected %b (at %0t ps)", what, outputs, found, expected, $time);
        end
    endtask

    task automatic check(input string what, input logic [2:0] expected);
        compare(what, "sel_bias sel_det det_en are", {sel_bias, sel_det, det_en}, expected);
    endtask

    task automatic check_unreset(input string what, input logic [2:0] expected);
        compare(what, "unreset controller gives", {unreset_bias, unreset_det, unreset_en}, expected);
    endtask

    initial begin
        // POWER-UP RESET
        #1 test_rst_n = 1'b0;
        #SETTLE check("reset from power-up", NORMAL);
        @(negedge test_clk);
        test_rst_n = 1'b1;
        #SETTLE check("reset released", NORMAL);
        @(negedge test_clk);
        check("first edge after reset release", NORMAL);

        // NO RESET SINCE POWER-UP
        send_word("1010");
        check_unreset("first whole word 1010 without reset", DETECTOR);
        check("mode 10 loads detector", DETECTOR);
        send_word("1001");
        check_unreset("second word 1001 without reset", BIAS);
        check("mode 01 loads bias monitor", BIAS);

        // EVERY MODE
        send_word("1000");
        check("mode 00 from bias monitor", NORMAL);
        send_word("1010");
        check("mode 10 from normal", DETECTOR);
        send_word("1011");
        check("mode 11 from detector", NORMAL);
        send_word("1001");
        check("mode 01 from normal", BIAS);
        send_word("1011");
        check("mode 11 from bias monitor", NORMAL);
        send_word("1010");
        check("mode 10 again", DETECTOR);
        send_word("1000");
        check("mode 00 from detector", NORMAL);

        // WRONG KEYS
        // Each bad word follows a held mode, so a word that is wrongly accepted or ignored shows.
        send_word("1010");
        check("detector before key 00", DETECTOR);
        send_word("0010");
        check("key 00 with code 10", NORMAL);
        send_word("1001");
        check("bias monitor before key 00", BIAS);
        send_word("0001");
        check("key 00 with code 01", NORMAL);
        send_word("1010");
        check("detector before key 01", DETECTOR);
        send_word("0110");
        check("key 01 with code 10", NORMAL);
        send_word("1001");
        check("bias monitor before key 01", BIAS);
        send_word("0101");
        check("key 01 with code 01", NORMAL);
        send_word("1010");
        check("detector before key 11", DETECTOR);
        send_word("1110");
        check("key 11 with code 10", NORMAL);
        send_word("1001");
        check("bias monitor before key 11", BIAS);
        send_word("1101");
        check("key 11 with code 01", NORMAL);

        // LOAD EDGE HOLDS THE WORD
        // A shifting load edge would turn 1001 into 0010, and the two bits after it into 1010.
        send_word("1001");
        check("1001 before a held load", BIAS);
        shift_in("10");
        load_edge(1'b0);
        check("load edge does not shift, word 0110", NORMAL);

        // BACK-TO-BACK LOADS
        // Data is high on each load edge, which would turn a shifted 1010 into 0101.
        shift_in("1010");
        load_edge(1'b1);
        check("first of three loads of 1010", DETECTOR);
        load_edge(1'b1);
        check("second load of 1010", DETECTOR);
        load_edge(1'b0);
        check("third load of 1010", DETECTOR);
        send_word("1001");
        check("word straight after the loads", BIAS);
        send_word("1010");
        check("next word back to back", DETECTOR);

        // RESET IN THE MIDDLE OF A WORD
        // The reset must discard 10, or the 10 sent after it would complete 1010.
        send_word("1001");
        check("bias monitor before reset mid-word", BIAS);
        shift_in("10");
        #(HALF_PERIOD / 2) test_rst_n = 1'b0;
        #SETTLE check("reset mid-word, before any edge", NORMAL);
        @(negedge test_clk);
        test_rst_n = 1'b1;
        shift_in("10");
        load_edge(1'b0);
        check("half word cleared by reset, word 0010", NORMAL);
        send_word("1010");
        check("whole word after reset mid-word", DETECTOR);

        // A pulse that ends before the next edge must clear the half word too.
        shift_in("10");
        #(HALF_PERIOD / 2) test_rst_n = 1'b0;
        #SETTLE check("short reset pulse mid-word", NORMAL);
        test_rst_n = 1'b1;
        shift_in("10");
        load_edge(1'b0);
        check("half word cleared by a pulse between edges, word 0010", NORMAL);

        // RESET WHILE A MODE IS HELD
        send_word("1010");
        check("detector before reset", DETECTOR);
        #(HALF_PERIOD / 2) test_rst_n = 1'b0;
        #SETTLE check("reset with detector held, before any edge", NORMAL);
        @(negedge test_clk);
        shift_in("1010");
        load_edge(1'b0);
        check("word sent and loaded during reset", NORMAL);
        test_rst_n = 1'b1;
        #SETTLE check("reset released after detector", NORMAL);
        load_edge(1'b0);
        check("first edge after release loads the cleared word", NORMAL);
        send_word("1001");
        check("bias monitor after reset", BIAS);
        #(HALF_PERIOD / 2) test_rst_n = 1'b0;
        #SETTLE check("reset with bias monitor held, before any edge", NORMAL);
        idle_edges(2);
        check("reset held over two edges", NORMAL);
        test_rst_n = 1'b1;
        idle_edges(1);
        check("bias monitor reset and released", NORMAL);

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #100us;
        $fatal(1, "bench did not finish within 100 us");
    end

endmodule
