# Work in progress, not in the catalogue

Parked here so it is not lost; nothing here is built or tested by `make` or CI (the catalogue is cells/).

- ubs_mberec_1/ (issue 7): the glitch-free MBE recoder. Schematic (28 transistors, DESIGN.md: the circuit, its
  sizing search and schematic-level spread), layout recipe (29 sites, DRC clean in every arrangement, LVS match,
  its damage probes checked), cell.yaml (row loads, two ratioed blocks), and the views one build made. Its
  extracted spread is 115 / 306 / 57 ps (typ / slow / fast) against 20 / 40 ps targets; the path check 27.5 %.
  To finish: move the folder to cells/, put test_spread.py back in tests/ and test_booth_recoder.py's test back
  into tests/test_booth.py, and settle the second bench: on the hand-written CDL it reads the schematic's spread
  (61 ps at typ), over 10 ps from the extracted one, so issue 7's "within 10 ps" cannot hold for this layout.
