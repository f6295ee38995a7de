# Model: gain to VBP read before the ring settled

Each offset of VBP in the fit of the ring's answer to VBP ran in a deck of
its own, started from its operating point and read over the second half of
16 periods of the guess. A ring started that way drifts for 20 to 30 periods
while its bias settles. In band 3 at 0.525 V (tt) the four frequencies were
read 0.03 to 0.26 % above those of runs of 48 periods read over their last
quarter, and more so the further VBP was forced from its DC value. The gain
comes from frequencies only 4 to 16 % apart, so the fitted gain was 0.5 to
3.5 % low, most at the slow end of the window (band 3 at 0.65 V, tt: -2.890 /V
against -2.987 /V from the long runs).

Fix: one run a point holds VBP at the four offsets in turn. The ring runs for
20 periods of the guess at the first offset before it is read, and each later
offset is read after a step of VBP, which a running ring follows within two
periods. The gains now lie within 0.3 % of the long runs (-2.995 /V at that
point), and a point costs about half of the four separate runs. The model's
crossover and damping in band 3 rose by up to 1.9 % and its peaking at N = 20
fell by 2.9 % (model bench at tt, signoff sim).
