# urboothslice

Standard cells for the IHP SG13G2 open process (1.2 V, sg13_lv devices), drawn in Python and signed
off with the kit's own decks, for a glitch-free pipelined radix-4 Booth multiplier (Chow & Wey,
"High Speed Pipelined Booth Multiplier for DSP Applications"). Cells are 3.78 um tall on the kit's
0.48 um site, with rails and pins on Metal1, and abut `sg13g2_stdcell`.

## Two commands

    make          # set up, then build and sign off the library: cells, lib/, pictures, the routed block, the
                  # recoding model, UNMET.md
    make test     # set up, then run the tests in CI's stages (what CI runs: .ci/run)

`make bench` prints, per cell, the CPU seconds of its full build (every Liberty point) and of its tests
(/usr/bin/time), then of the tests about no one cell, with the cores, the load and the commit measured, and writes
reports/bench.yaml and the projection of the whole release's CI (reports/ci_projection.yaml); `python3 -m
ubs.bench --ci` times a clean clone's `.ci/run` on 2 cores (reports/ci_run.yaml); `make doc` draws the datasheet
pictures alone; `make unmet` rewrites UNMET.md.

Both install what they use first (`scripts/setup.sh`: the Python packages in `requirements.txt`, and
Debian's `iverilog`, `ngspice`, `magic`, `verilator` when missing). They need the chip machine's tools:
the kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, Magic, ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD and
OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`. The Makefile sets `PDK=ihp-sg13g2` (the machine's
default `$PDK` is another kit); pointed at any other kit, every entry point stops with a "nokit" error.
Cells build in parallel and every tool run waits for a free core (`ubs/jobs.py`: the cores this process may use,
or `UBS_JOBS`); ngspice runs one thread each.

## Layout of the repository

    ubs/kit.py        floor 1: rule values, layers, corners, device names, read from the kit's files
    ubs/spec.py       floor 1: spec/ubs.yaml (corners, supply, constraints, swing corners); ubs/jobs.py: the cores
    ubs/booth.py      floor 1: the radix-4 recoding model (Table 1, the decoder's function, every signed 8-bit
                      product; `make model` writes reports/recoding_model.yaml)
    ubs/layout/       floor 2: primitives (MOS finger, contact stack, well tie), the cell frame, DRC arrangements
    ubs/signoff/      floor 2: the kit's run_drc.py and run_lvs.py, Magic extraction, originality XOR
    ubs/spice.py      floor 2: the ngspice deck runner
    ubs/char/         floor 3: characterization and the function check; swing.py (ratioed cells), path.py (a
                      path timed two ways), crosscheck.py (the second bench), kitref.py (the kit's own cells),
                      chain.py (chaining cells: full adders in ripple, their carry glitch, the chain timed two ways),
                      accuracy.py (the engine's time steps against a fixed 1 ps step)
    ubs/views/        floor 4: LEF, Liberty, Verilog, datasheet; the merged library (library.py) and the
                      datasheet pictures (pictures.py)
    ubs/build.py      floor 5: build and sign off cells (what `make` calls)
    ubs/block/        floor 5: the demo block (OpenROAD-flow-scripts) on the library files, and its constraints
    ubs/release.py    floor 5: spec/release.yaml and UNMET.md; ubs/bench.py: `make bench`
    cells/<cell>/     one folder per cell: cell.yaml (what it is, and what the damage tests aim at), recipe.py
                      (layout), <cell>.cdl (schematic, by hand), and its committed views (.lef, .v,
                      __<corner>.lib, .md)
    lib/              the library as users take it, merged from cells/ (committed): ubs_stdcell.lef,
                      ubs_stdcell__<corner>.lib, ubs_stdcell.v, ubs_stdcell.cdl, and orfs.mk for the flow
    spec/ubs.yaml     corners, supply, clock, I/O delays, derates, limits, corner-RC pairs
    spec/release.yaml the release manifest: every cell, view, figure, check and planted fault, with its CI stage
    reports/          short reports that are the evidence of manifest items (bench.yaml, ...)
    tests/            pytest; tests/cases/ holds inputs we wrote, tests/fixtures/ inputs taken from elsewhere
    UNMET.md          the one list of what the release lacks, written from spec/release.yaml

Built files (GDS, extraction, run folders, build/lib/ubs_stdcell.gds, build/doc/) go under `build/` and are never
committed.

## Cells

| cell | function | sites | notes |
|---|---|---|---|
| ubs_mbedec_1 | PP = !(X1&A \| X2P&(ZP\|B)) | 12 | levelized MBE decoder, 16 transistors |
| ubs_xor2c_1 | X = A^B, XN = !(A^B) | 6 | Vesterbacka's 6-transistor XOR/XNOR; ratioed, pass-transistor inputs |

## Using the library in your own design

`make` leaves the library as a flow reads it: lib/ubs_stdcell.lef, lib/ubs_stdcell__<corner>.lib (typ_1p20V_25C,
slow_1p08V_125C, fast_1p32V_m40C), lib/ubs_stdcell.v (define USE_POWER_PINS for VDD/VSS ports), lib/ubs_stdcell.cdl,
and the layouts in build/lib/ubs_stdcell.gds. Read our LEF after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef.
In OpenROAD-flow-scripts (platform ihp-sg13g2), include one file from your design's config.mk:

    export PLATFORM    = ihp-sg13g2
    export DESIGN_NAME = my_top
    ...
    export UBS_STDCELL_GDS = /path/to/ubs_stdcell.gds     # optional; default <checkout>/build/lib/ubs_stdcell.gds
    include /path/to/urboothslice/lib/orfs.mk

It adds our LEF, GDS and Liberty per corner (ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_{TYP,SLOW,FAST}_LIBS),
keeps synthesis and the resizer off our cells (DONT_USE_CELLS += ubs_*), and sets PRE_FLOORPLAN_TCL to
lib/ubs_stdcell_pre_floorplan.tcl, which connects VDD/VSS and marks every ubs_* instance dont_touch so floorplan
neither removes nor swaps them. Instantiate our cells by name in your Verilog. A design with its own
PRE_FLOORPLAN_TCL sources $::env(UBS_PRE_FLOORPLAN_TCL) from it. The demo block (ubs/block) includes exactly this file.

## Tests

`make test` runs CI's stages in spec/release.yaml's order, each only after the one before passed: `central`
(every check that is not about one cell, the central cells and the routed block), then `sequential`, then
`other` (their per-cell checks); a stage with no cell built yet is said and passed over. Each stage rebuilds its
cells from source, in parallel, into `build/test/` (never over the committed views), as `make` does but for the
Liberty tables: CI makes them at the reference slew only (`python3 -m ubs.build --sampled`), a row that comes out as
in the whole table (it depends on no other row), and takes their other rows from the committed Liberty, so the
committed Liberty is checked against the sources at the reference row of every table and at every capacitance,
leakage and load limit; the whole characterization of the catalogue costs more than CI's hour on 2 cores (`make
bench`, reports/bench.yaml and reports/ci_projection.yaml: a row of UNMET.md). Every per-cell check is
parametrized over the cells in cells/, so a new cell gets all of it by existing; what its damage tests aim at
comes from its own folder (cell.yaml `damage`, boxes from its recipe's probes). Per cell: the kit's DRC in every
arrangement, LVS, originality, extraction and function at typ, slow and fast, the committed LEF, Liberty,
Verilog and datasheet against the regenerated ones, specify against the Liberty (min fast, typ typ, max slow),
each Liberty entry type against a second, independent ngspice bench at every corner, the kit comparison against
a second bench, the datasheet pictures, and damaged copies that each check must catch (a spacing 5 nm under its
rule, the only contact of a node removed, two inputs swapped, an inner node cut, a LEF pin moved, a Liberty delay
halved), with every gate tried just inside and just past its limit. Besides: the merged library files against the
per-cell views and in every consumer (OpenSTA, Yosys, OpenROAD, Icarus, Verilator), the demo block through
OpenROAD-flow-scripts with the kit's DRC, LVS and OpenSTA at typ, slow and fast, UNMET.md against the manifest,
the spec against the generated SDC and flow settings, "nokit" for a wrong kit, and clear errors for bad input.
CI prints UNMET.md at the end. DRC runs are merged: a cell's arrangements share one run of the kit's deck, its
damaged copies another, each placed apart and its violations attributed by location.

## Sign-off, as the kit does it

- DRC: `run_drc.py --run_mode=deep --no_density` with the extra rules on, over one flat panel of arrangements:
  the cell between two `sg13g2_fill_1`; a row of the cell alone (N N, N F N: every abutment with itself, so no
  neighbour's overhang hides its own shortfall) and of it flipped beside kit cells (inv, nand2, o21ai, a21oi,
  dfrbp); and that row mirrored above and below, sharing each rail. Violations are read from the .lyrdb and
  attributed to an arrangement by location.
- LVS: `run_lvs.py --run_mode=deep` against the hand-written CDL. Every cell carries its own substrate
  and NWell ties under the rails (one contact per site), so it is checked alone.
- Extraction: Magic, capacitance only (the installed Magic double-counts sidewall and, in R+C mode,
  coupling capacitance).
- Function: ngspice on the extracted netlist at typ, slow and fast walks every input vector and every
  single-input transition; the settled outputs must equal Icarus on the Verilog model.
- Liberty: our own ngspice runs on the extracted netlist at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C,
  the kit's 7x7 index, gate inputs driven by captured sg13g2_inv_2 waveforms, tables under the worst sensitizing
  side-input state (named in each arc). An input that reaches a source or drain (a pass pin, found in the
  hand-written CDL) is driven live: the smallest kit inverter that can make the index slew at the pin, its load
  tuned per point by runs that stop once the pin has made its edge (loads 0, 3 and 6 first, row by row from the
  reference slew, the others starting from them) until the pin's slew is within 0.5 % of the index, then run
  once in full, its figures taken the rest of the way along its table's slope), held pins held by a live
  inverter; its
  capacitance is the worst over the loads the outputs claim (max_capacitance: where the output transition reaches the inputs' max_transition). Several outputs each
  get their arcs (the timed one at the index load, the others at the smallest); a non-unate arc is written as
  the kit writes sg13g2_xor2_1: one when-conditioned set per side state and a default that is their worst, with
  state-dependent specify paths (if / ifnone) in the Verilog. Time steps (ubs/char/bench.py): each edge resolved
  at a tenth of its slew (a fifteenth with a live pin), at most 25 ps (20 ps live), the faster of input and
  output inside a window of its own and the slower elsewhere; each charge is the trapezoidal integral of its
  current up to the event's end (the output at 95 % and the input finished). The accuracy guard
  (ubs/char/accuracy.py, tests/test_accuracy.py) reruns three points of the reference row per corner of a
  pure-gate, a ratioed and a pass-pin cell at a fixed 1 ps step: every figure within 0.5 % (or 0.5 ps); a copy
  of the engine with every step ten times coarser must fail it.
- Ratioed cells (cell.yaml `restoring`, ubs/char/swing.py): every output level within 5 % of its rail after
  every ordered pair of input states, driven by kit inv_1 and inv_2, at typ, slow, fast and mos_sf / mos_fs hot
  and cold (spec/ubs.yaml `swing_corners`), and over 50 mismatch samples per corner (fixed seeds); the window of
  restoring-device sizes that passes; glitch peak and static current.
- Arrival spread (cells with cell.yaml `row_load_ff`, ubs/char/spread.py; the recoder in wip/ is the first): every ordered pair of input states,
  kit inv_2 drivers, the outputs at their row load; per transition the latest minus the earliest 50 % crossing
  of the outputs that change, and the glitches (at most 10 % of VDD on a single-input change), at typ, slow and
  fast, against the kit composite and a second bench of its own on the hand-written CDL.
- Chaining cells (cell.yaml `chain`, ubs/char/chain.py; the full adders ubs_fa_1 and ubs_fa_2): four in ripple on the
  extracted netlist, kit inv_1 drivers and loads, 64 pseudo-random vectors (fixed seed) and the full carry
  propagation at typ, slow and fast, every sum and carry settled to a + b + ci within 5 % of its rails; the
  chain's CI0 -> CO4 delay and slowest carry edge; the carry's glitch on every input change that leaves it; the
  chain timed two ways (OpenSTA with our Liberty against ngspice, typ and slow); a copy with the carry node cut
  must fail. The kit composition they are compared with is what Yosys and ABC make of a one-bit adder
  (tests/fixtures/full_adder_abc_sg13g2.v).
- A path, timed two ways (ubs/char/path.py): kit inv_2 -> cell -> kit inv_1 + 10 fF, every arc at typ and slow,
  OpenSTA with our Liberty against ngspice on the extracted cell; a disagreement over 5 % is a figure in UNMET.md.
- Block: `make block` places and routes a row slice of six decoders between kit flip-flops
  (`ubs/block/`) with lib/orfs.mk, then runs the kit's DRC and LVS on the merged GDS and OpenSTA at typ (nom RC),
  slow (max RC) and fast (min RC), as spec/ubs.yaml pairs them.

## Packages

The Python packages the project imports are in requirements.txt (PyPI): gdstk, klayout, numpy, PyYAML, pytest,
matplotlib (the delay-versus-load plots) and pillow (the picture tests read the PNGs). Every tool is the chip
machine's or Debian's.
