# Extracted ring missed the temperature hold at slow

The first extracted oscillator ran every band slower than the schematic with
its estimated wire loads, because each ring node carries 27 to 30 fF of
drawn wiring where the schematic had estimated 3 to 5 fF. The oscillator
bench at tt gave these mid-window frequencies.

| Band | Schematic, wire loads (MHz) | Extracted (MHz) | Ratio |
|---|---|---|---|
| 0 | 413.6 | 397.4 | 0.961 |
| 1 | 512.3 | 482.8 | 0.942 |
| 2 | 738.9 | 674.2 | 0.912 |
| 3 | 1086.6 | 938.8 | 0.864 |

The fastest band lost most, because its node carries the least capacitance.
At slow, band 3 fell from 807 to 693 MHz at mid-window, the lock point of
N = 20 moved towards the window's bottom, and the band that the search picks
at -40 C left its target 24.7 mV inside the window at 125 C, against 50 mV
(band_temperature_hold). The lock span fell from 96 to 61 mV.

Fix: the fixed band capacitor of each stage output went from 5.0 by 5.05 um
(38 fF) to 2.4 by 2.4 um (9 fF), which takes back about the wiring that the
layout added on every band alike. Runs of the oscillator bench with the
extracted netlist and that capacitor changed in both views gave 57.2 mV of
temperature hold and 99.4 mV of lock span at slow, and 70.9 and 141.9 mV at
fast. A 3.0 by 3.1 um capacitor held the row by 0.9 mV at slow and was not
taken.
