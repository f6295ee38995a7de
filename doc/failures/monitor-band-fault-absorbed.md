# Model: a wrong band that the loop absorbed

The first out-of-window case inverted the oscillator's B1 at 8.2 us, in lock
at N = 20, so at tt the ring went from band 3 to band 1 while the logic still
drove band 3. FREQ_FLAG never rose in the 2.64 us allowed (a run by hand on
the fit of the clean-clone run). The proportional pumps pulled VBP down by its
model's 0.1 V bound within 100 ns, which nearly made up the step, and the
integrating pump then carried VCTRL from 0.543 to 0.40 V at a cycle frequency
within 2 % of 1.0 GHz. No 64-cycle window lost more than two counts, and LOCK
stayed high in the wrong band.

Cause: the bands overlap by 215 to 496 %, so band 1 still holds 1.0 GHz inside
the control window and the loop relocks there before a window sees the error.
The monitor was right to stay quiet, because the frequency never left its
window.

Fix: the case forces the oscillator into the band whose frequency at the lock
point lies farthest from the target (band 0 at tt and slow, 0.38 of the
target, and band 3 at fast, 1.9 times it), which the loop cannot pull back
without a long slew of VCTRL.
