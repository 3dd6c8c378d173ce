* threshold_cells: the threshold deck with the monitor's leaf cells
.include $ROOT/cells/ref_core.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/deglitch.spice
.include $ROOT/cells/rst_out.spice
.include $ROOT/benches/threshold.sp
