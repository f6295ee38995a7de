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

## Release on a pulse and on the bounded count

The restart bench forces the held state with .ic on the synchroniser and
release latches (XS2, RST2, RST1 and XL0 high, XS1 low) with DRST low and
CLK stopped low. Its first restart is one DRST pulse from that state, and
FB then rose within one period of N periods after REF's edge at tt, slow
and fast. A second run raises DRST for good with REF stopped low, and the
bounded count released the divider 31 to 36 CLK periods after DRST's rise,
less N, with every FB period after it N periods (schematic divider).

The forced state holds only while CLK is still. From it with DRST low and
CLK running at 1 GHz, the old divider's first FB rose at 7.8 ns (by hand,
tt). Operating points of the divider alone and of the whole top level
(extracted oscillator, N = 20, band 2, VCTRL at 0.55 V) at slow and fast
found the latches released, so the state that the loop bench met is not
reproduced here.
