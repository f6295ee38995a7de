# Loop trim wandering at fast

The loop bench trims VCTRL until the ring runs within 0.05 % of 1.0 GHz. It
read the ring's frequency from FB's edges over the whole FB periods between
20 and 70 ns. In one run of the bench at fast (`signoff sim`) the trim took
five runs of about 3 CPU-minutes each, and read -594, -863, -1844, +785 and
+411 ppm. The second run moved VCTRL 0.13 mV down, which should raise the
frequency by about 800 ppm, yet it read 270 ppm lower, and the secant
between the first two runs then pointed the wrong way.

Cause: FB's edges wander against CLK. At a 40 ps step the delay from the last
CLK edge to FB's edge varies by 10 to 15 ps between periods (450 to 466 ps at
fast, 602 to 622 ps at tt). At fast only one FB period lies within the
window, so a single edge reads up to 750 ppm off, which is more than the
limit. The mean CLK period over the same FB periods follows VCTRL as the
fit's slope predicts. For the five runs at fast it read -660, -71, -1833,
+1535 and +296 ppm, so the second run had already met the limit.

Fix: the trim reads CLK's mean frequency between the CLK edges just before
the first and the last FB edge of the window. FB's edges only mark the whole
periods, and the count between them must be 20 cycles a period. At fast the
trim then met the limit at its second run (-660, then -115 ppm, where FB's
edges read +445 ppm). The trim runs of three earlier whole runs of the bench
(seven corners in all) were read again both ways. The CLK reading met the
limit after as many runs as the FB reading at six of them. At the seventh
(fast) the first run read -437 ppm from FB and -620 ppm from CLK, so it
would have taken a second run.
