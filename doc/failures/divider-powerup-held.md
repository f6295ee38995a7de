# Divider held at power-up with DRST low

In the clean-clone CI run the loop bench's first trim run (the whole
transistor loop at N = 20, from a DC solution with DRST tied low) gave no FB
edge at slow and at fast, and the bench stopped ("a frequency needs two edges
or more"); tt ran. The DC solution needed source stepping there, and it left
the divider's release latches holding the cells set with DRST already low, a
state that only a rise of DRST leaves. The restart's bench always raises
DRST first, so it never met this state.

Fix: DRST is high for the first 2 ns of every run of the top level, as the
logic must hold it at reset, like PRESET and HOLD. The same trim run at slow
by hand then gave FB edges every 20.03 ns from 22.7 ns. The divider itself
still does not leave the held state without a DRST pulse, so the logic's reset
must raise DRST; that belongs to the logic that drives DRST, which is not
built yet.
