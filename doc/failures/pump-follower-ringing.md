# Ringing in the pump's NMOS reference

The source follower that lifts the NMOS reference drain of the charge pump
rang after every switching event, and the pump's zero-offset drift changed from
cycle to cycle.

Cause: the follower loop through RN and ND had two poles of similar frequency.

Fix: 0.5 pF on RN makes it the dominant pole, and 1 pF on each cascode gate
holds the gates while the switched nodes jump.
