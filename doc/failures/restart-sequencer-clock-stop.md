# Restart sequencer stopping its own clock

The sequencer's local clock pair stops between restarts, so that its
latches are static. It was first stopped with CLKS low, as if CLK were high,
once RSTB0 rose. RSTB0 rises while latch 0 is open, so the stop shut latch 0
while its inner node was still falling. At the clamped top at tt RSTB0, the
enable of the gate, then rose a few ps after the CLK edge that it must
precede, and the first pulse into cell 0 was 193 ps wide instead of 203 ps.

Fix: the pair stops as if CLK were low, which leaves latch 0 open, and only
once RST0, RST1 and XS2 (the inner node of the synchroniser's second stage)
are all clear. A stop from RST0 alone would also stop the pair if a stage
open while CLK is high came up set at power-up with DRST low, and that stage
would then hold its cell in reset. At the clamped top RSTB0 now rises 64 ps
before the CLK edge at tt, 36 ps at fast and 94 ps at slow, and the first
pulse into cell 0 is as wide as the later ones.
