// Self-checking testbench of the test-mode controller, driven with literal bit sequences.
`timescale 1ns / 1ps

module kagrel_testctl_tb;

    localparam time HALF_PERIOD = 10ns;
    localparam time SETTLE = 2ns;  // from an asynchronous reset or bypass edge to a check
    localparam realtime AGC_STEP = 7.3ns;  // its steps fall across the whole test_clk period

    // {sel_bias, sel_det, det_en}
    localparam logic [2:0] NORMAL = 3'b000;
    localparam logic [2:0] BIAS = 3'b100;
    localparam logic [2:0] DETECTOR = 3'b011;

    logic test_clk = 1'b0;
    logic test_data = 1'b0;
    logic test_load = 1'b0;
    logic test_rst_n = 1'bx;  // undriven at power-up, see the reset test
    logic bypass = 1'b0;
    logic sel_bias, sel_det, det_en;
    logic sel_bypass, sel_bypass_n;
    logic unreset_bias, unreset_det, unreset_en;

    int checks = 0;
    int failures = 0;

    kagrel_testctl dut (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .test_rst_n(test_rst_n),
        .bypass(bypass),
        .sel_bias(sel_bias),
        .sel_det(sel_det),
        .det_en(det_en),
        .sel_bypass(sel_bypass),
        .sel_bypass_n(sel_bypass_n)
    );

    // A second controller on the same tester lines is never reset.
    kagrel_testctl unreset_dut (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .test_rst_n(1'b1),
        .bypass(bypass),
        .sel_bias(unreset_bias),
        .sel_det(unreset_det),
        .det_en(unreset_en),
        .sel_bypass(),
        .sel_bypass_n()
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

    // The AGC changes bypass in the low phase, on the rising edge and in the high phase of
    // test_clk. The selects must hold, and sel_bypass and sel_bypass_n follow with no clock
    // edge between.
    task automatic step_bypass(input string what, input logic [2:0] held);
        #(HALF_PERIOD / 2) bypass = ~bypass;
        #SETTLE check({what, ", bypass changed with test_clk low"}, held);
        @(posedge test_clk);
        bypass = ~bypass;
        #SETTLE check({what, ", bypass changed on the rising edge"}, held);
        #(HALF_PERIOD / 2) bypass = ~bypass;
        #SETTLE check({what, ", bypass changed with test_clk high"}, held);
        @(negedge test_clk);
    endtask

    // The word is sent while bypass steps at its own rate, and both bypass selects are checked
    // after every step.
    task automatic send_word_stepping_bypass(input string bits);
        fork
            send_word(bits);
            forever begin
                #(AGC_STEP - SETTLE) bypass = ~bypass;
                #SETTLE check_bypass({"bypass stepped during word ", bits});
            end
        join_any
        disable fork;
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

    task automatic check_bypass(input string what);
        checks++;
        if ({sel_bypass, sel_bypass_n} !== {bypass, ~bypass}) begin
            failures++;
            $display("FAIL %s: sel_bypass sel_bypass_n are %b%b with bypass %b (at %0t ps)", what,
                     sel_bypass, sel_bypass_n, bypass, $time);
        end
    endtask

    task automatic check(input string what, input logic [2:0] expected);
        compare(what, "sel_bias sel_det det_en are", {sel_bias, sel_det, det_en}, expected);
        check_bypass(what);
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

        // EVERY MODE WITH BYPASS HIGH
        // Every check above ran with bypass low.
        #(HALF_PERIOD / 2) bypass = 1'b1;
        #SETTLE check("bypass raised in normal mode", NORMAL);
        send_word("1001");
        check("mode 01 with bypass high", BIAS);
        send_word("1010");
        check("mode 10 from bias monitor with bypass high", DETECTOR);
        send_word("1011");
        check("mode 11 from detector with bypass high", NORMAL);
        send_word("1010");
        check("mode 10 from normal with bypass high", DETECTOR);
        send_word("1001");
        check("mode 01 from detector with bypass high", BIAS);
        send_word("1000");
        check("mode 00 from bias monitor with bypass high", NORMAL);
        send_word("0110");
        check("key 01 with code 10, bypass high", NORMAL);

        // BYPASS WHILE A MODE IS HELD
        // Each step leaves bypass toggled, so every mode is held once from either level.
        send_word("1001");
        check("bias monitor before bypass steps", BIAS);
        step_bypass("bias monitor held from bypass high", BIAS);
        step_bypass("bias monitor held from bypass low", BIAS);
        send_word("1010");
        check("detector before bypass steps", DETECTOR);
        step_bypass("detector held from bypass high", DETECTOR);
        step_bypass("detector held from bypass low", DETECTOR);
        send_word("1000");
        check("normal before bypass steps", NORMAL);
        step_bypass("normal held from bypass high", NORMAL);
        step_bypass("normal held from bypass low", NORMAL);

        // BYPASS STEPPING DURING A WORD
        send_word_stepping_bypass("1010");
        check("detector loaded while bypass steps", DETECTOR);
        send_word_stepping_bypass("1001");
        check("bias monitor loaded while bypass steps", BIAS);
        send_word_stepping_bypass("1011");
        check("normal loaded while bypass steps", NORMAL);

        // RESET WITH BYPASS HIGH
        bypass = 1'b1;
        send_word("1010");
        check("detector before reset with bypass high", DETECTOR);
        #(HALF_PERIOD / 2) test_rst_n = 1'b0;
        #SETTLE check("reset with bypass high", NORMAL);
        step_bypass("reset held", NORMAL);
        test_rst_n = 1'b1;
        #SETTLE check("reset released with bypass low", NORMAL);
        bypass = 1'b1;
        #SETTLE check("bypass raised after reset", NORMAL);
        send_word("1001");
        check("bias monitor after reset with bypass high", BIAS);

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
