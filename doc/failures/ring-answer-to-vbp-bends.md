# Ring answers VBP unequally either way

With the ring's gain to VBP fitted, the loop bench's step comparison met
model_agreement at tt (10.8 %) and slow (14.9 %) but not at fast (28.7 %).
There the transistor loop took back about 210 ps of the 1 ns step in each of
its first four cycles, close to a slew, while the model took back 436 ps in
the first. The three proportional pumps deliver 108 fC for the step's 1 ns
pulse at fast (one pump gave 40.8 fC in a pump deck with its output held),
which lifts VBP by about 50 mV.

Charge steps on VBP of a ring with its bias generator at fast, band 1,
VCTRL = 0.522 V, show why. A 60 fC pulse that pulls VBP down 30 mV moves the
ring with 1.65 /V, one that lifts it 30 mV with 0.72 /V, and one that lifts it
60 mV leaves the ring's phase where it was, because the ring first slows and
then runs faster than before. The fitted model is linear in VBP, with
1.31 /V at that point.

Third attempt, not landed: four rings forced 10 and 30 mV either side of VBP's
DC value gave a quadratic bend of -15 to -112 /V, and the oscillator model
took ln f = ln f0 + g k (1 + c k). With it the model's hops no longer settled
within 3 us at any corner and the settling runs at tt and slow had not
settled at 2.8 us (189 and 781 ps), where the linear model's had (11 ps at
tt). The quadratic turns back beyond the 30 mV that the forced rings
reached, and no run has checked it there against the whole transistor lock,
so it was not landed. The fix is to keep VBP inside the
range where the ring answers evenly, with a smaller kick for each pulse (a
larger Cp or a smaller proportional current with a larger replica
resistance), and then to check the model again against the step and the
whole transistor lock.
