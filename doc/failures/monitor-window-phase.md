# Model: the band fault split across two windows

With every hop run through the preset and the monitor's window restarted at
HOLD's fall, the model bench at tt (`signoff sim` of the model bench on the
hop sequence's branch, fitted model with the logic) gave monitor_window_flag
0 against at least 1: FREQ_FLAG did not rise within 2.64 us of the band
fault. Slow (1.485 us) and fast (0.205 us) still tripped.

Cause: at tt the loop absorbs the fault into band 0 within about 0.4 us (the
cycle frequency dips to 763 MHz and is back above 1000 MHz 0.4 us later), a
deficit of about 3.3 counts of FB in all. The windows now start three REF
edges after the release edge (0.665 us), so the fault at 8.2 us lands
0.145 us before a window ends, and the deficit falls 1.97 counts in that
window and 1.32 in the next (counted from the model's phase over
7.065 to 8.345 us and 8.345 to 9.625 us), each inside the tolerance of 2.
Before the restart the windows ran from reset, the fault landed 0.885 us
before a window's end, and one window held the whole deficit. The monitor
measured the frequency right both times.

Fix: the model bench's case now forces the band as LOCK first rises, which
is one reference cycle into a window, so the whole deficit lands in one
window whatever the logic's latency. FREQ_FLAG then rose 1.26 us after the
fault at tt, at the end of that window (model bench at tt, fitted model with
the logic's hop sequence). A fault at another phase of the window can still
go unflagged at tt, because even the farthest band costs the monitor's
tolerance and only about one count more.
