// Reset test of the test-mode controller from power-up, with its inputs held at every level.
`timescale 1ns / 1ps

module kagrel_testctl_reset_tb;

    localparam logic [3:0] LEVELS = 4'b01xz;
    localparam int COPIES = 2 * 4 * 4 * 4 * 2;
    localparam int OUTPUTS = 5;

    // The reset starts unknown or floating, because a reset held low from time zero gives
    // the asynchronous always_ff no edge to wake on and would leave the flip-flops at x.
    logic reset_from_x = 1'bx;
    logic reset_from_z = 1'bz;
    wire [OUTPUTS * COPIES - 1:0] selects;

    int unknowns = 0;

    // CONTROLLERS
    // One copy for each level of test_clk, test_data and test_load, for a reset pin that
    // starts unknown or floating before it is pulled low, and for bypass low and high.
    // The AGC drives bypass to known levels only, because an unknown bypass passes through
    // the buffer and the inverter to the switches whatever the reset does.
    for (genvar start = 0; start < 2; start++) begin : reset_start
        for (genvar clk = 0; clk < 4; clk++) begin : clk_level
            for (genvar data = 0; data < 4; data++) begin : data_level
                for (genvar load = 0; load < 4; load++) begin : load_level
                    for (genvar bypassed = 0; bypassed < 2; bypassed++) begin : bypass_level
                        localparam int INDEX =
                            (((start * 4 + clk) * 4 + data) * 4 + load) * 2 + bypassed;
                        // Icarus leaves a port connected to bypassed == 1 at x.
                        localparam logic BYPASS = bypassed;

                        kagrel_testctl dut (
                            .test_clk(LEVELS[3 - clk]),
                            .test_data(LEVELS[3 - data]),
                            .test_load(LEVELS[3 - load]),
                            .test_rst_n(start == 0 ? reset_from_x : reset_from_z),
                            .bypass(BYPASS),
                            .sel_bias(selects[OUTPUTS * INDEX + 4]),
                            .sel_det(selects[OUTPUTS * INDEX + 3]),
                            .det_en(selects[OUTPUTS * INDEX + 2]),
                            .sel_bypass(selects[OUTPUTS * INDEX + 1]),
                            .sel_bypass_n(selects[OUTPUTS * INDEX])
                        );
                    end
                end
            end
        end
    end

    task automatic count_unknowns(input string when);
        int found = 0;
        for (int i = 0; i < OUTPUTS * COPIES; i++)
            if (selects[i] === 1'bx || selects[i] === 1'bz)
                found++;
        if (found > 0)
            $display("FAIL %0d of %0d output bits unknown %s", found, OUTPUTS * COPIES, when);
        unknowns += found;
    endtask

    initial begin
        #5;
        reset_from_x = 1'b0;
        reset_from_z = 1'b0;
        #5 count_unknowns("with reset asserted");

        reset_from_x = 1'b1;
        reset_from_z = 1'b1;
        #5 count_unknowns("after reset released");

        $display("controllers checked: %0d", COPIES);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
