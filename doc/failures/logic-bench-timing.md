# Logic bench: checks that ran too early or in the wrong unit

Right after a CTRL write, LOCK and TCLK_EN had not yet changed, so the hop and
RECAL checks returned at once and counted tile cycles before the request took
effect. The bench now waits for LOCK to fall, and samples RECAL 400 ns after
the write. The reference-loss check was first written in nanoseconds. On a
steep tuning curve FB slows as VCTRL climbs, and the check failed at 920 ns,
so it now counts FB edges (REF_FLAG within 8 to 12). In the d_cosim start
case BUSY was read in the same step as LOCK and was still high. A 1 ns wait
fixed it.
