# Pump mismatch at the window's top when hot

The pfdcp bench gave a nominal pump mismatch of 2.63 % at ff, 1.14 V and
125 C and 2.51 % at ss, 1.14 V and 125 C with fast passives, against the
stretch row's 2 %. The slow corner already reads 2.51 %.

Sweeps of the bench's single pump output by hand put the worst point at the
window's top (VDD - 0.50 V) in every case, where the pump carries least and
the sourcing half exceeds the sinking half.

| Case (pump sweep by hand) | Current at the top (uA) | Difference (uA) | Mismatch (%) |
|---|---|---|---|
| ff, 1.14 V, -40 C | 4.5 | 0.04 | 0.96 |
| ff, 1.14 V, 125 C | 10.1 | 0.27 | 2.63 |
| ff, 1.26 V, 125 C | 10.0 | 0.33 | 3.23 |
| ss, 1.14 V, 125 C | 3.7 | 0.10 | 2.51 |

Cause: the difference between the halves grows about sevenfold from -40 C to
125 C at the same process and supply, while the current only doubles, so it
is set at the hot end and is largest in relative terms at the smallest
current. The last row but one lies at neither a corner nor a crossing that
the benches run.

Not fixed. The row is a stretch row and gates nothing. The worst of 10
mismatch samples already reaches 7.7 to 10.0 % at every corner and at both
crossings run with samples, and static phase error, which the mismatch
feeds, stays within its 60 ps row there (38.8 ps at most).
