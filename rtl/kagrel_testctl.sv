// Kagrel test-mode controller, loaded serially by the tester.
`timescale 1ns / 1ps

module kagrel_testctl_logic (
    input  logic test_clk,
    input  logic test_data,
    input  logic test_load,
    input  logic test_rst_n,
    output logic bias_mode,
    output logic detector_mode
);

    localparam logic [1:0] KEY = 2'b10;
    localparam logic [1:0] CODE_BIAS = 2'b01;
    localparam logic [1:0] CODE_DETECTOR = 2'b10;

    logic [3:0] word;

    // SHIFT REGISTER
    // MSB first into bit 0; the load edge holds the word
    always_ff @(posedge test_clk or negedge test_rst_n) begin
        if (!test_rst_n)
            word <= 4'b0000;
        else if (!test_load)
            word <= {word[2:0], test_data};
    end

    // MODE REGISTER
    // The selects come straight from flip-flops, so the mux never sees a decoder glitch.
    always_ff @(posedge test_clk or negedge test_rst_n) begin
        if (!test_rst_n) begin
            bias_mode <= 1'b0;
            detector_mode <= 1'b0;
        end else if (test_load) begin
            bias_mode <= (word[3:2] == KEY) && (word[1:0] == CODE_BIAS);
            detector_mode <= (word[3:2] == KEY) && (word[1:0] == CODE_DETECTOR);
        end
    end

endmodule

module kagrel_testctl (
    input  logic test_clk,
    input  logic test_data,
    input  logic test_load,
    input  logic test_rst_n,
    input  logic bypass,  // gain step from the AGC, asynchronous to test_clk
    output logic sel_bias,
    output logic sel_det,
    output logic det_en,
    output logic sel_bypass,
    output logic sel_bypass_n  // high in normal mode, drives the shunt switch
);

    logic bias_mode;
    logic detector_mode;

    kagrel_testctl_logic logic_core (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .test_rst_n(test_rst_n),
        .bias_mode(bias_mode),
        .detector_mode(detector_mode)
    );

    // SELECT DRIVERS
    // the analog mux and detector sit up to 200 um away, so each select has its own buffer
    sky130_fd_sc_hd__buf_2 bias_driver (.A(bias_mode), .X(sel_bias));
    sky130_fd_sc_hd__buf_2 detector_driver (.A(detector_mode), .X(sel_det));
    sky130_fd_sc_hd__buf_2 enable_driver (.A(detector_mode), .X(det_en));

    // BYPASS DRIVERS
    // The AGC switches the gain step within a packet preamble, so bypass goes straight to the
    // switches and never through the serial register. The switch and hold gates load
    // sel_bypass beyond the limit of a buf_2, so its driver is a buf_4.
    // The inverter is fed from bypass, not from sel_bypass, to keep both selects one cell deep.
    sky130_fd_sc_hd__buf_4 bypass_driver (.A(bypass), .X(sel_bypass));
    sky130_fd_sc_hd__inv_2 bypass_inverter (.A(bypass), .Y(sel_bypass_n));

endmodule
