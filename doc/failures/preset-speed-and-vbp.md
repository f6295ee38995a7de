# Slow preset, and a preset that fought the bias generator

An NMOS-only preset switch was too slow: at mid-rail its body effect left it
little overdrive. A PMOS path was added with its own rppd divider, so both
switches reach 0.58 V from either rail within 0.1 us at tt and rest hard off
when PRESET is low.

The first switch on VBP was as strong as the one on VCTRL. It fought the bias
generator's VBP replica and pulled VCTRL to 0.68 V. That switch is now weak
(0.3 um by 2 um) and only helps VBP off the rail before the replica conducts.
