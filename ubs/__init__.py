"""urboothslice: standard cells for IHP SG13G2 and the Booth multiplier built from them.

Floors (no import runs back up):
  1 ubs.kit, ubs.spec, ubs.jobs, ubs.booth  rule values, layers, corners, devices read from $PDK_ROOT; the sign-off
                                 spec; the cores; the radix-4 recoding model
  2 ubs.layout, ubs.signoff, ubs.spice   primitives and cell frame; kit DRC/LVS/PEX wrappers; ngspice runner
  3 cells/<cell>/recipe.py, ubs.char      cell recipes; characterization, swing, path, second bench
  4 ubs.views                    LEF, Liberty, Verilog, datasheet, pictures; the merged library (lib/, lib/orfs.mk)
  5 ubs.build, ubs.block, ubs.release, ubs.bench   build and sign off cells; the demo block on the library
                                 files, as a user builds one; UNMET.md from spec/release.yaml; make bench
"""
