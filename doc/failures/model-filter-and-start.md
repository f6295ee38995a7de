# Model: filter current and initial supply

The first Verilog-A filter returned the VBP replica's current into C1, which
moved VCTRL with every proportional pulse. The replica's current now returns
to VDD, as it does in the bias generator. With uic, C1 and Cp to VDD also
took VDD as 0 V at time 0, and VCTRL jumped by 1.2 V when the supply came
up. Every model deck now sets the initial VDD with its other initial nodes.
