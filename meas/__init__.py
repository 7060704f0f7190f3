"""Post-processing of the receiver benches: one module per bench, shared measurements in lib."""
