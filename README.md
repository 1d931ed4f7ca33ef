# urboothslice

Standard cells for the IHP SG13G2 open process (1.2 V, sg13_lv devices), drawn in Python and signed
off with the kit's own decks, for a glitch-free pipelined radix-4 Booth multiplier (Chow & Wey,
"High Speed Pipelined Booth Multiplier for DSP Applications"). Cells are 3.78 um tall on the kit's
0.48 um site, with rails and pins on Metal1, and abut `sg13g2_stdcell`.

## Two commands

    make          # set up, then build and sign off the library (cells, views, the routed block)
    make test     # set up, then run the tests (what CI runs: .ci/run)

`make bench` times the build of each cell and of the block with /usr/bin/time (wall, CPU, peak memory).

Both install what they use first (`scripts/setup.sh`: the Python packages in `requirements.txt`, and
Debian's `iverilog`, `ngspice`, `magic` when missing). They need the chip machine's tools:
the kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, Magic, ngspice, Icarus Verilog, Yosys, OpenROAD and
OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`. The Makefile sets `PDK=ihp-sg13g2` (the machine's
default `$PDK` is another kit); pointed at any other kit, every entry point stops with a "nokit" error.

## Layout of the repository

    ubs/kit.py        floor 1: rule values, layers, corners, device names, read from the kit's files
    ubs/layout/       floor 2: primitives (MOS finger, contact stack, well tie), the cell frame, DRC arrangements
    ubs/signoff/      floor 2: the kit's run_drc.py and run_lvs.py, Magic extraction, originality XOR
    ubs/spice.py      floor 2: the ngspice deck runner
    ubs/char/         floor 3: characterization and the function check
    ubs/block/        floor 3: the block flow (OpenROAD-flow-scripts) and its constraints
    ubs/views/        floor 4: LEF, Liberty, Verilog
    ubs/build.py      floor 5: build and sign off a cell (what `make` calls)
    cells/<cell>/     one folder per cell: cell.yaml, recipe.py (layout), <cell>.cdl (schematic, by hand),
                      and its committed views (.lef, .v, __<corner>.lib)
    spec/ubs.yaml     corners, supply, clock, I/O delays, derates, limits, corner-RC pairs
    tests/            pytest; tests/cases/ holds inputs we wrote, tests/fixtures/ inputs taken from elsewhere
    UNMET.md          the one list of figures not yet met

Built files (GDS, extraction, run folders) go under `build/` and are never committed.

## Cells

| cell | function | sites | notes |
|---|---|---|---|
| ubs_mbedec_1 | PP = !(X1&A \| X2P&(ZP\|B)) | 12 | levelized MBE decoder, 16 transistors |

## Tests

`make test` rebuilds every cell from source into `build/test/` (never over the committed views) and checks:
the kit's DRC and LVS, originality, extraction and function at typ and slow, the committed LEF, Liberty,
Verilog and datasheet against the regenerated ones (the datasheet sets area, delay, energy and leakage
against the kit's own cells doing the same job, extracted and simulated on the same bench), each Liberty entry type against a second, independent
ngspice bench, the demo block through OpenROAD-flow-scripts with the kit's DRC, LVS and OpenSTA at typ and
slow, the spec against the generated SDC and flow settings, "nokit" for any other kit, clear errors for bad
input, and damaged copies that each check must catch (a spacing 5 nm under its rule, the only contact of a
node removed, X1 and X2P swapped, an inner node cut, a LEF pin moved, a Liberty delay halved), with every
gate tried just inside and just past its limit. About 9 minutes on 8 cores.

## Sign-off, as the kit does it

- DRC: `run_drc.py --run_mode=deep --no_density` with the extra rules on, on the cell between two
  `sg13g2_fill_1`, in a row of itself flipped beside kit cells (inv, nand2, o21ai, a21oi, dfrbp), and
  in rows sharing each rail. Violations are counted from the .lyrdb.
- LVS: `run_lvs.py --run_mode=deep` against the hand-written CDL. Every cell carries its own substrate
  and NWell ties under the rails (one contact per site), so it is checked alone.
- Extraction: Magic, capacitance only (the installed Magic double-counts sidewall and, in R+C mode,
  coupling capacitance).
- Function: ngspice on the extracted netlist at typ and slow walks every input vector and every
  single-input transition; the settled outputs must equal Icarus on the Verilog model.
- Liberty: our own ngspice runs on the extracted netlist, the kit's 7x7 index, inputs driven by captured
  sg13g2_inv_2 waveforms, tables under the worst sensitizing side-input state (named in each arc).
- Block: `make block` places and routes a row slice of six decoders between kit flip-flops
  (`ubs/block/`), then runs the kit's DRC and LVS on the merged GDS and OpenSTA at typ (nom RC) and slow
  (max RC), as spec/ubs.yaml pairs them.
