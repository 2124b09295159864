* Blocks of the whole-circuit benches that signoff does not supply
* The listed cells (signoff/finbrak.toml, [library]) reach every run from signoff alone, so that each
* subcircuit has one definition.
.include ../cells/af_model.spice
.include ../cells/finbrak_array.spice
.include ../cells/finbrak.spice
