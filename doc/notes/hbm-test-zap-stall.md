# HBM: the test-pin zap that stalled at the slow corners

## Symptom

After the bypass buffers went into the bench fixture, `make characteristics` of 2026-12-25 gave no figures for the hbm_test bench at ss_hot and ss_cold, and hbm_test has no row in that run's table. A rerun of `signoff sim signoff/kagrel.toml hbm_test --corner ss_hot --samples 0` finished its first zap (test_pos_vss) in about a minute and then ran test_neg_vss for 17 minutes without ending, where the run was stopped. Before the bypass the whole bench took 28 s at ss_hot in the HBM check's CI run.

## Cause

Copies of the ss_hot run folder, each with the negative zap alone, showed where it stalls: the transient reached 50 ns in 6 s and did not reach 51 ns in 4 minutes. At that point the unpowered macro has vdd at about -0.5 V against vss, so the select buffers run on a reversed supply. With the fixture's bypass buf_4 or its inv_2 replaced by a 100 ohm resistor to vss, the 100 ns run ended in 20 s and 9 s; with both cells in, it stalled. The same 100 ns run also ended with a 0.5 ns step limit (10 s), with the trapezoidal method (11 s), and with gmin at 1e-10 S (9 s). These are stalls of the solver's time step rather than of the circuit: none of the bench's saved nets swung in the 20 ns before it.

## Fix

The hbm fixture sets gmin to 1e-10 S, which keeps both cells in the zaps and keeps the bench's step limit and method. At 100 V a gmin of 1e-10 S carries 10 nA against discharge currents of about 1.2 A. The five hbm benches then ran at every corner in 627 s on 4 jobs (`signoff sim signoff/kagrel.toml hbm_test hbm_rf_in hbm_rf_out hbm_iref hbm_supply --samples 0 -j 4`), and against the earlier run's figures, over the 858 voltages that both runs printed, the largest change is 0.09 V (the rf_in level at the peak of the positive rf_out zap at ff_cold, 1.995 against 1.905 V). The figures of the datasheet come from the rerun of `make characteristics` with the fix.
