# UNMET: what the release does not have yet

The one list of items of spec/release.yaml that are not built, or built and not yet meeting their target. `make`
writes it (`python3 -m ubs.release`), a test checks it, CI prints it; no release is cut while it holds a row.
A row names the item, its target, what was measured (or "not built") and where.

## Release 1

| item | target | measured | where |
|---|---|---|---|
| ubs_mberec_1: MBE recoder (Table 1): Y2I1, Y2I, Y2IM1 -> NEG, X1, X2P, ZP | built and signed off, every view | not built | cells/ubs_mberec_1/ (issue 7) |
| ubs_xor2c_1 sites | at most 5 | 6 | cells/ubs_xor2c_1/ (issue 6) |
| ubs_xor2c_1 worst_delay_typ_ps | at most 250 | 314.7 | cells/ubs_xor2c_1/ (issue 6) |
| ubs_xor2c_1 path_sta_vs_spice_pct | at most 5 | 113.66 | cells/ubs_xor2c_1/ (issue 6) |
| ubs_fa_1 path_sta_vs_spice_pct | at most 5 | 342.75 | cells/ubs_fa_1/ (issue 9) |
| ubs_fa_1 chain_sta_vs_spice_pct | at most 10 | 173.49 | cells/ubs_fa_1/ (issue 9) |
| ubs_fa_2 delay_vs_kit_composition | at most 1.0 | 1.317 | cells/ubs_fa_2/ (issue 9) |
| ubs_fa_2 path_sta_vs_spice_pct | at most 5 | 212.84 | cells/ubs_fa_2/ (issue 9) |
| ubs_fa_2 carry_glitch_pct | at most 10 | 104.6 | cells/ubs_fa_2/ (issue 9) |
| ubs_pttff_1: pulse-triggered TSPC flip-flop with its pulse generator: D, CK -> Q | built and signed off, every view | not built | cells/ubs_pttff_1/ (issue 8) |
| ubs_mbedec1s_1: one-stage MBE decoder (reference) | built and signed off, every view | not built | cells/ubs_mbedec1s_1/ |
| ubs_fatg_1: 16-transistor transmission-gate full adder (reference) | built and signed off, every view | not built | cells/ubs_fatg_1/ |
| ubs_ha_1: half adder (reference) | built and signed off, every view | not built | cells/ubs_ha_1/ |
| ubs_ptbank8_1: 8-bit pulsed-latch bank sharing one pulse generator, drive 1 | built and signed off, every view | not built | cells/ubs_ptbank8_1/ |
| ubs_ptbank8_2: 8-bit pulsed-latch bank sharing one pulse generator, drive 2 | built and signed off, every view | not built | cells/ubs_ptbank8_2/ |
| ubs_ptbank16_1: 16-bit pulsed-latch bank sharing one pulse generator, drive 1 | built and signed off, every view | not built | cells/ubs_ptbank16_1/ |
| ubs_ptbank16_2: 16-bit pulsed-latch bank sharing one pulse generator, drive 2 | built and signed off, every view | not built | cells/ubs_ptbank16_2/ |
| ubs_ckbuf_1: clock buffer, drive 1 | built and signed off, every view | not built | cells/ubs_ckbuf_1/ |
| ubs_ckbuf_2: clock buffer, drive 2 | built and signed off, every view | not built | cells/ubs_ckbuf_2/ |
| ubs_ckbuf_4: clock buffer, drive 4 | built and signed off, every view | not built | cells/ubs_ckbuf_4/ |
| figure recoder_arrival_spread: recoder arrival-time spread per corner, on the extracted netlist at the row load | at most 20 ps typ, 40 ps slow | not built | cells/ubs_mberec_1/figures.yaml |
| figure pulse_width: pulse width per corner, nonzero and wide enough to write at slow | writes both values at every corner and over mismatch | not built | reports/pulse_width.yaml |
| figure bank_clock_skew: clock-pulse skew across a 16-bit bank, from the extracted netlist | stated per corner | not built | reports/bank_clock_skew.yaml |
| figure pp_slice_transitions: output transitions of one partial-product slice, levelized against one-stage decoder, post-layout, on a fixed pseudo-random operand sequence | levelized fewer than one-stage | not built | reports/pp_slice_transitions.yaml |
| figure ci_cost_per_cell: CPU time of each cell's full build (every Liberty point) and its tests (make bench) | at most 300 CPU s a cell, the catalogue's at their own budgets | ubs_fa_2 1997.7 CPU s (build 1381.6, tests 616.1); budget 300 | reports/bench.yaml |
| figure ci_wall_2_cores: a clean clone's .ci/run pinned to 2 cores with an empty HOME, wall time (python3 -m ubs.bench --ci) | passes within 30 minutes | not built | reports/ci_run.yaml |
| figure ci_projection: CI of the whole release projected on 2 cores from make bench (each cell not built yet estimated as the built cell its entry names in cost_like), the shared tests and the macro (python3 -m ubs.bench --project) | at most 60 minutes | not built | reports/ci_projection.yaml |
| check block_every_row_cell: an OpenROAD block that uses every row cell, merged GDS DRC and LVS clean, timed at every corner | passes | DRC 0, LVS match, timed at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C; uses ubs_mbedec_1; lacks ubs_mberec_1, ubs_xor2c_1, ubs_fa_1, ubs_fa_2 | reports/block.yaml |
| check macro_8x8: the tiled 8x8 macro ubs_mul8x8 wired by our own Metal2/Metal3 channel router, its Icarus run equal to the model | passes | not built | reports/ubs_mul8x8.yaml |
| check ci_within_budget: CI of the whole release (16 cells x 3 corners, the block, the macro) within 60 minutes on 2 cores | passes | not built | reports/ci_release.yaml |
| check ci_every_liberty_figure: CI regenerates every Liberty figure of every cell (its build makes the reference row of each table and takes the other rows from the committed views, as the whole characterization does not fit CI's hour) | passes | not built | reports/ci_every_liberty_figure.yaml |
| fault pulse_delay_chain_shorted: the pulse delay chain shorted | caught | not built | reports/fault_pulse_chain_shorted.yaml |
| fault router_nets_merged: two nets merged by the router | caught | not built | reports/fault_router_nets_merged.yaml |

## Next release (after release 1)

| item | target | measured | where |
|---|---|---|---|
| ubs_rf4x8: 4-entry by 8-bit latch-array register file with read multiplexers | next release | not built | spec/release.yaml `next` |
| ubs_acc: an accumulator slice | next release | not built | spec/release.yaml `next` |
| ubs_mul16x16: the 16x16 macro | next release | not built | spec/release.yaml `next` |
