# Preset above mid-window

The preset still set 0.486 VDD, 0.583 V at 1.2 V, which was mid-window of the
first cut's control window. Once the window became 0.35 V to VDD - 0.50 V,
that point lay 58 mV above the new mid-window. The model's cold start with the
band search then counted every band at that VCTRL. At about 5 GHz/V band 3
read more than 20 % below 1 GHz, so the search raised CAL_FAIL and never
released the preset.

Fix: the two dividers were retrimmed to 0.438 VDD, which is 0.526 V at 1.2 V,
0.501 V at 1.14 V and 0.551 V at 1.26 V. This lies within 6 mV of
(VDD - 0.15 V)/2 over the supply range (DC runs of the preset alone at tt).
