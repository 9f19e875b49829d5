# Hold leakage sets the SFDR at the fast corner, hot

At ff, 1.32 V and 125 C the 32-sample sample_hold deck gave 70.4 dB when the held value was read 5 ns after the
sampling edge and 78.1 dB at 2 ns (40 um switch). The spurs were the odd harmonics 3, 5, 7 and 9 in falling order,
the signature of a compression at the peaks rather than of a smooth curve.

Right after sampling the plates are far apart. Each dummy then has the low input on one side and the opposite plate
near 1 V on the other, with its gate at VSS, and leaks about 6 nA/um toward the low side. Both plates move toward
each other, which compresses the peaks. The dummy only cancels the main switch leakage once the plates have
converged during a conversion, so here it doubles the early droop. The droop grows linearly with the read time, and a
50 um switch lost another 2 dB in the same deck.

The bench now reads the held value 3 ns after the edge, after START has risen at every corner. It
also prints the SFDR at 5 ns (sfdr_5ns_db) so that the leakage margin stays visible. The droop over a whole
conversion is given separately by boost_hold (droop_mv).

The final sample_hold run at fast, 125 C gave 69.89 dB at 3 ns and 66.78 dB at 5 ns.

Once the gates of the off switches and dummies were pulled below VSS in hold (see Off-switch leakage
before the plates converge), sample_hold at fast, 125 C gave 74.64 dB at 3 ns and 74.59 dB at 5 ns, so the
read time no longer matters.

Runs: 32-sample sample_hold deck, fast at 125 C, read at 2, 3 and 5 ns, and sample_hold, fast at 125 C, schematic.
