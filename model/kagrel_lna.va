// Behavioural two-port of the Kagrel LNA with cubic gain and input-referred noise.
`include "disciplines.vams"
`include "constants.vams"

module kagrel_lna(rf_in, rf_out, gnd);
    inout rf_in, rf_out, gnd;
    electrical rf_in, rf_out, gnd;

    parameter real a1 = 5.0 from (0:inf);           // small-signal voltage gain into 50 ohm
    parameter real a3 = 0.0;                        // third-order coefficient, 1/V^2
    parameter real nf_db = 3.0 from [0:inf);        // noise figure at 290 K, dB
    parameter integer bypass = 0 from [0:1];        // 1 selects the gain-step bypass
    parameter real a1_bypass = 0.4 from (0:inf);    // a1, a3 and nf_db in bypass
    parameter real a3_bypass = 0.0;
    parameter real nf_db_bypass = 6.0 from [0:inf);
    parameter real r_port = 50.0 from (0:inf);      // port resistance, ohm

    real c1, c3, noise_db, v_in, y, noise_factor;

    analog begin
        // MODE
        c1 = bypass ? a1_bypass : a1;
        c3 = bypass ? a3_bypass : a3;
        noise_db = bypass ? nf_db_bypass : nf_db;

        // INPUT PORT
        v_in = V(rf_in, gnd);
        I(rf_in, gnd) <+ v_in/r_port;

        // OUTPUT PORT
        // Norton form: 2y/r_port behind r_port, so a matched load sees y
        y = c1*v_in + c3*v_in*v_in*v_in;
        I(rf_out, gnd) <+ (V(rf_out, gnd) - 2.0*y)/r_port;

        // INPUT NOISE
        // A current of (F - 1) times the noise of r_port at 290 K, into the input node,
        // gives noise factor F against a 50 ohm source at 290 K whatever the temperature.
        noise_factor = pow(10.0, noise_db/10.0);
        I(rf_in, gnd) <+ white_noise((noise_factor - 1.0)*4.0*`P_K*290.0/r_port, "input");
    end
endmodule
