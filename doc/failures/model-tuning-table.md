# Model: tuning table read low

The tuning runs read about 1 % low while the bias generator settled, and at
the slow corner the first run was too short to see the ring start. Runs now
last 16 periods, are read over their second half, and are retried once at
full length. The table was then read against the ring's running mean VBP,
about 7 mV below its DC value, which made the fitted oscillator run 1.7 %
slow beside the transistor bias generator. The table is now read against the
DC VBP that the bias generator sets.
