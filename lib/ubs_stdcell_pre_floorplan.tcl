# ubs_stdcell: keep our cells through OpenROAD-flow-scripts (lib/orfs.mk names this PRE_FLOORPLAN_TCL).
# Supplies first: dont_touch before global_connect leaves the instances unpowered.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells -hierarchical -filter "ref_name =~ ubs_*"]
