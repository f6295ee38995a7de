# Model: an output edge after LOCK counted as a search edge

The model bench at fast gave search_tile_clock 1 against 0 (fitted model with
the logic's hop sequence). One output edge was counted as passing the tile
clock gate before LOCK.

Cause: LOCK and TCLK_EN rise together, and the count ended at the first
sample of the 1 ns waveform with LOCK high (28.686 us) rather than at LOCK's
crossing of half supply (28.68552 us). An output edge at 28.68560 us lies
between the two, after TCLK_EN had risen, so it counted. No edge passed the
gate before LOCK.

Fix: the count now ends at LOCK's interpolated crossing. The start run at
fast by hand on the same fit then gave 0 edges and LOCK 28.586 us after reset.
