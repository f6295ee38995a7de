# Ring answers VBP unequally either way

With the ring's gain to VBP fitted as a straight line, the loop bench's step
comparison met model_agreement at tt (10.8 %) and slow (14.9 %) but not at
fast (28.7 %). There the transistor loop took back about 210 ps of the 1 ns
step in each of its first four cycles, close to a slew, while the model took
back 436 ps in the first. The three proportional pumps deliver 108 fC for the
step's 1 ns pulse at fast (one pump gave 40.8 fC in a pump deck with its
output held), which lifts VBP by about 50 mV.

Charge steps on VBP of a ring with its bias generator at fast, band 1,
VCTRL = 0.522 V, show why. A 60 fC pulse that pulls VBP down 30 mV moves the
ring with 1.65 /V, one that lifts it 30 mV with 0.72 /V, and one that lifts it
60 mV leaves the ring's phase where it was, because the ring first slows and
then runs faster than before. The straight-line model gave 1.31 /V there.

Fix to the model: four rings forced 10 and 30 mV either side of VBP's DC
value give a gain and a quadratic bend of -9 to -112 /V, and the oscillator
model takes ln f = ln f0 + g k (1 + c k) with each band's median bend, the
offset k held to 0.1 V.
Against the same transistor steps it gives 5.9 % at tt, 4.7 % at slow and
25.1 % at fast (model runs by hand), and in the clean-clone loop bench 5.8,
5.4 and 27.0 %.

The model now also shows what the bend does to the loop. A hop or a large
phase error lifts VBP far enough that the proportional path stops slowing
the ring, so the in-band hops no longer settle within 3 us at any corner and
the settling run from the preset needs more than 2.8 us at tt. The whole
transistor lock from the preset at tt (make lock) confirms it: it slips
cycles for 1.1 us and is still 710 ps off after 2.6 us, where the blocks
before this change had settled to 24.6 ps.

A larger Cp alone does not cure it: with Cp three and six times as large in
the model at tt and fast, the in-band hops still had not settled by 3 us,
and at six times peaking rose to 2.6 dB. A long pump pulse in a hop lifts VBP
by the pump current times R, about 0.3 V at fast, whatever Cp is. The fix is
to bound VBP's rise itself, for example with a clamp that holds it within
about 15 mV above its DC value, so that a large error slews on the integral
path instead of turning the proportional one round, and then to check the
model again against the step and the whole transistor lock.

The bound on the proportional charge was later tried in the model and did
not settle the hops either; the note on in-band hops limited by the band
plan gives the runs.
