# Loop crossover above plan

With x = 0.047 and y = 16 (x·y = 0.75, the plan's product) the model's fit
gave a crossover of 4.1 to 4.7 MHz and a 3 dB bandwidth of 6.4 to 7.1 MHz at
every corner, over the 5 MHz row. The ring's measured gain is about 1.45
times what the plan's square-law relation assumes, so the product alone does
not set the crossover.

Fix: the pump's input mirror was cut to x = 0.033 (XMI 4.4 um). At x = 0.030
the fast corner's damping at N = 20 fell to 0.94 and its peaking to 1.49 dB,
so x was set between the two, which leaves 0.1 dB of peaking margin at fast
and 0.3 MHz of bandwidth margin at tt.
