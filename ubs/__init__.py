"""urboothslice: standard cells for IHP SG13G2 and the Booth multiplier built from them.

Floors (no import runs back up):
  1 ubs.kit                      rule values, layers, corners, devices read from $PDK_ROOT
  2 ubs.layout, ubs.signoff, ubs.spice   primitives and cell frame; kit DRC/LVS/PEX wrappers; ngspice runner
  3 cells/<cell>/recipe.py, ubs.char, ubs.block   cell recipes; characterization; the block flow
  4 ubs.views                    LEF, Liberty, Verilog, datasheet
  5 ubs.build                    the entry that `make` calls
"""
