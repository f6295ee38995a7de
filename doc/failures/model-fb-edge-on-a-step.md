# Model: FB edges placed on time steps

The fitted oscillator drives FB from its divided phase, and the detector
reads it through an adc_bridge. The bridge sees an edge only at a time point,
so each FB edge came up to one step late, and the loop read blips of about
500 ppm in every reference cycle. FB also sat exactly at threshold at time 0,
which the bridge took for a rising edge, so the loop started off lock.

Fix: the oscillator bounds its own step as FB's edge approaches, closing in
to 0.5 ps, and the first reference edge comes at 5 ns, so FB starts low.
