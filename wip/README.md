# Work in progress, not in the catalogue

Parked here so it is not lost; nothing here is built by `make` or CI (the catalogue is cells/).

- ubs_mberec_1/ (issue 7): the glitch-free MBE recoder. Schematic (28 transistors, DESIGN.md: the circuit, its
  sizing search and schematic-level spread), layout recipe (29 sites, DRC clean in every arrangement, LVS match,
  its damage probes checked), cell.yaml (row loads, two ratioed blocks), and the views one build made. Its
  extracted spread is 115 / 306 / 57 ps (typ / slow / fast) against 20 / 40 ps targets; the path check 27.5 %.
  To finish: move the folder to cells/, put test_spread.py back in tests/ and test_booth_recoder.py's test back
  into tests/test_booth.py, and settle the second bench: on the hand-written CDL it reads the schematic's spread
  (61 ps at typ), over 10 ps from the extracted one, so issue 7's "within 10 ps" cannot hold for this layout.
- ubs_pttff_1/ (issue 8, groundwork): the pulse-triggered flip-flop, a pulse generator (three starved inverters,
  NAND2, driver) and a static pulsed latch as subcircuits of their own (30 transistors, 37 sites). Hand-written
  CDL; a schematic-level study (study.py, DESIGN.md, study.json: an 8-stage shift register of 64 seeded bits and
  the level-latch test pass at typ / slow / fast; hold 39 ps or more under CK->Q at every corner; CK->Q about
  dfrbpq_1's and clock energy 1.39x it on the same bench, both issue targets missed); a layout recipe, DRC clean
  in every arrangement, LVS match, no equal kit cell, its three damage probes caught by LVS. Not done: extraction,
  the pulse over mismatch, retention, the sequential Liberty and checks the project does not have yet (DESIGN.md,
  "What the project needs").
