* Every block of the macro, for the whole-circuit benches
.include ../cells/af_model.spice
.include ../cells/otp_cell.spice
.include ../cells/otp_column.spice
.include ../cells/reference.spice
.include ../cells/row_decoder.spice
.include ../cells/gate_driver.spice
.include ../cells/gate_supply.spice
.include ../cells/column_driver.spice
.include ../cells/blocking_bias.spice
.include ../cells/vpp_clamp.spice
.include ../cells/supply_monitor.spice
.include ../cells/finbrak_array.spice
.include ../cells/finbrak.spice
