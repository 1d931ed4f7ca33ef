# Work in progress, not in the catalogue

Parked here so it is not lost; nothing here is built by `make` or CI (the catalogue is cells/); tests/test_chain.py
and tests/test_kitref.py read the full adders' CDL and cell.yaml from here.

- ubs_mberec_1/ (issue 7): the glitch-free MBE recoder. Schematic (28 transistors, DESIGN.md: the circuit, its
  sizing search and schematic-level spread), layout recipe (29 sites, DRC clean in every arrangement, LVS match,
  its damage probes checked), cell.yaml (row loads, two ratioed blocks), and the views one build made. Its
  extracted spread is 115 / 306 / 57 ps (typ / slow / fast) against 20 / 40 ps targets; the path check 27.5 %.
  To finish: move the folder to cells/, put test_spread.py back in tests/ and test_booth_recoder.py's test back
  into tests/test_booth.py, and settle the second bench: on the hand-written CDL it reads the schematic's spread
  (61 ps at typ), over 10 ps from the extracted one, so issue 7's "within 10 ps" cannot hold for this layout.
- ubs_fa_1/ and ubs_fa_2/ (issue 9): the 14-transistor full adder (11 sites) and its buffered drive (22
  transistors, 17 sites; its recipe draws ubs_fa_1's core). Both DRC clean in every arrangement, LVS match, built
  and signed off once here with every check of the catalogue and the chain checks (the views beside them are that
  build's). Measured: area 0.41x / 0.63x the Yosys-ABC kit composition, delay 1.74x / 1.32x of it; chain timed two
  ways 173 % / 9.4 % (ubs_fa_2 within its 10 % gate); carry glitch 88 % / 105 % of VDD (A rises with B = CI = 0:
  the carry node follows A until H flips); path check 342 % / 213 %.
  Why parked: (1) CI time: their builds cost about 5,400 and 6,900 CPU s on this loaded 8-core machine, and both
  do not fit the 60-minute 2-core budget; (2) ubs_fa_1's per-cell tests, run on its build here (pytest --cell
  ubs_fa_1 --built-from), first failed 8 checks. Six came from the checks' own function evaluator reading A^B^CI as
  a chain of != (fixed: libcheck.function_value), from the kit-composite miswiring test swapping two inputs of a
  symmetric function (it now swaps the outputs there) and from the mismatch probe (a settled output does not move
  with the draws; the probe is now the supply current). Left: the second bench disagrees on CI -> S cell_fall at
  the reference point under some side states, 0.528 vs 0.496 ns at typ (6.6 %), 0.770 vs 0.728 slow, 0.399 vs
  0.377 fast (5 items at typ): the characterizer or the second bench drives CI differently there; find which before
  the cell lands.
  A shrunk restoring device does not reach ubs_fa_1's outputs (they come from transmission gates): its cell.yaml
  `swing_damage` grows the pull-down to 3 um instead, which its swing check fails (stuck states), as measured here.
  tests/test_chain.py and tests/test_kitref.py read their CDL and cell.yaml here; wip/test_chain_fa2.py holds the
  tests to restore when they land. To land: move the folders to cells/, put those tests back, rebuild.
