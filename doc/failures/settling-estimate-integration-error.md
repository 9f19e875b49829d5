# Settling estimate read from loose integration

The settle_error row first took its figure from the staircase, whose 64 conversions run at RELTOL
1e-3. Its estimate extrapolates the plates' tail over the 0.2 ns before each enable. At typical it read
0.342 LSB (0.333 after the latch change) against 0.25, with about half of the 576 tails turning back
instead of decaying, which the estimator charges high.

The settling check runs the same conversions twice, as built and with every ready delay stretched
2.25 times so that the plates have settled when each latch fires, and takes the difference of the
plates at each enable as the direct error. At RELTOL 1e-4 at typical the direct error was 0.0172 LSB
at worst and the estimate 0.0209 LSB, and no estimate missed its direct error by more than 0.0046
LSB. The turning tails of the staircase were integration error of about 0.1 LSB at RELTOL 1e-3, not
settling.

The row now reads the settling bench, which converts +0.93, -0.93 and +0.31 V after a discarded
conversion and runs at RELTOL 1e-4, at every corner. The staircase no longer prints a settling
figure.

| corner, settling bench, schematic | settle_error |
|---|---|
| typical | 0.0209 LSB |
| slow | 0.0065 LSB |
| fast | 0.0602 LSB |
| fast_cold | 0.0397 LSB |
| fast_long_delay (crossing, ff, 1.32 V, -40 C, wcs) | 0.0091 LSB |

The settling check at fast_long_delay stalled at RELTOL 1e-4 in its stretched run (259.6 ns), so
decks that start at RELTOL 1e-4 now run again with pivrel 1e-2 when they stall.

Runs: `signoff sim` of the settling bench at each corner and at fast_long_delay, and of the settling
check at typical (`studies/studies.toml`), after the latch change.
