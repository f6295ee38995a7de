# Preset bench read its settling time as a vector

The first hop run printed settle_up_ns as a long list of numbers, and the
run before it lost both leakage figures.

Cause: the deck gives its hop time to the control section as the constant
hop, and the common source node of the code bits was also named hop. In the
transient plot the name meant that node's waveform. The leakage figures
were made with let in the plot of an operating point, and the next run made
a new plot, as described in "Oscillator bench lost values between runs".

Fix: the node is now hopin, and every value that a later run reads is first
made in the constants plot.
