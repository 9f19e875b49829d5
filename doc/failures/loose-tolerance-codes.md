# Codes at RELTOL 1e-3 against RELTOL 1e-4

The converter decks of the staircase, conversion and mismatch benches run at RELTOL 1e-3 (gear), and
their decks said that the codes matched those at RELTOL 1e-4. That was shown on an early cut of the
converter and had not been run again since. The rule for a looser tolerance is that a whole staircase
gives the same codes as at RELTOL 1e-4.

Whole typical staircases (eight decks of nine conversions, schematic) run here:

| run | codes that differ from the RELTOL 1e-4 run |
|---|---|
| RELTOL 1e-3, 10 aF from every node to ground (cshunt), the RELTOL 1e-4 run's twin | 3 of 64 levels (10, 58 and 63), each by one code |
| RELTOL 1e-3, 1 aF (cshunt) | 14 of 64 levels, each by one code |
| RELTOL 1e-3, trtol 14, 10 aF | 17 of 64 levels, 10 by one code and 7 by 2 to 84 codes |

The RELTOL 1e-4 run had 10 aF on every node too. Its error_lsb was 0.5346 against 0.5995 and 0.5018 for
the two RELTOL 1e-3 runs. Its gain was 524.20 codes a volt, against 524.32 and 523.75. It took 111.7
CPU-minutes against 56.8 and 47.3, with 2,596 time points a conversion against 990 and 971. Most of
the difference is in the sampled value. In a deck of the power-up and two conversions at typical, the
plate difference 2 ns after the sampling edge was 0.15 to 0.19 LSB lower at RELTOL 1e-3 than at 1e-4.
At latch 10's enable the difference was 0.09 to 0.13 LSB. RELTOL 1e-3 of a 0.5 V node is 0.5 mV,
0.26 LSB, the same order. RELTOL 2e-4 with trtol 14 came within 0.07 LSB and 0.014 LSB, at 1.3 times
the cost of RELTOL 1e-3.

So at RELTOL 1e-3 a code near a transition moves by one between runs that differ only in their time
steps. The rule is not met: a whole staircase at RELTOL 1e-3 does not give the same codes as at
1e-4. Running every converter deck at RELTOL 1e-4 would take about 2.4 times the CPU time, which CI's
limit does not allow, so the benches stay at RELTOL 1e-3 and the case stands in the pending list as
loose_tolerance. The staircase row is judged after offset and gain removal with a limit of 4 LSB (2 LSB
for the schematic row), so a code that moves by one changes its figure by a few hundredths of an LSB
(0.50 to 0.60 LSB here). The settle_error row already runs at RELTOL 1e-4 for the same reason (design
review, DR23).

Runs: `signoff sim signoff/foysar.toml staircase --corner typical` with the bench's RELTOL 1e-3 option
replaced in copies of the project (RELTOL 1e-4, trtol 14, cshunt 1 and 10 aF), and the power-up and two
conversions of typical deck 0 with option variants, schematic.
