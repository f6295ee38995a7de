# Model: supply jitter from a transient left a residue

A transient run of the fitted loop with the 10 MHz supply sine showed about
14 ps of peak-to-peak jitter with no sine at all, from the model's own edge
placement. The figure now comes from an .ac run of the same Verilog-A with
the small signal on VDD, which reaches the loop through every model's supply
dependence.
