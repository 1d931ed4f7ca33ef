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
- ubs_fa_1/ and ubs_fa_2/ (issue 9): the 14-transistor full adder and its buffered drive (22 transistors). Both
  drawn (11 and 17 sites, ubs_fa_2 drawing ubs_fa_1's core), DRC clean in every arrangement, LVS match, and built
  and signed off once here with every check of the catalogue and the chain checks (ubs/char/chain.py; the views
  beside them are that build's). Measured: area 0.41x / 0.63x the Yosys-ABC kit composition, delay 1.74x / 1.32x
  of it; chain timed two ways 173 % / 9.4 %; carry glitch 88 % / 105 % of VDD; path check 342 % / 213 %.
  Parked for two reasons: CI time (their builds cost about 5,400 and 6,900 CPU s on this loaded 8-core machine,
  more than the 60-minute 2-core budget leaves), and ubs_fa_1's swing damage (the restoring pull-down or pull-up
  shrunk to 0.15 um) still passes the swing check: the outputs are formed by transmission gates, so the catalogue's
  damage for a ratioed cell does not reach them; the cell needs a damage of its own that the check catches.
  tests/test_chain.py and tests/test_kitref.py read their CDL and cell.yaml here; wip/test_chain_fa2.py holds a
  test of ubs_fa_2's carry node to restore when it lands. To land: move the folders to cells/, point those tests at
  cells/, and rebuild (the build runs the chain checks for a cell with cell.yaml `chain`).
