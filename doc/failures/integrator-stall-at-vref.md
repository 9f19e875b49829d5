# Converter decks stall at node VREF

The CI run of commit 7edf94c did not finish within its 120 minutes. Runs here of the staircase showed a likely
cause. Decks of about nine conversions at RELTOL 1e-3 (gear) stopped now and then with 'Timestep too small ...
trouble with node "vref"', each time as a latch's output started to switch its driver: one of eight at fast
in each of two runs, two of eight at typical. The bench then ran the deck again at RELTOL 1e-4, which takes
about three times the points. Under `make check` each staircase was one deck of 65 conversions, so a stall
late in it cost that staircase three times over, about 130 CPU-minutes more. The conversion bench at fast and
-40 C reran four of its decks in the same way.

A clean-clone `make check` of the next commit showed a second kind. At slow and -40 C every deck stalled at
6.26 ns, while VDD was still ramping, and two mismatch decks at typical stalled at 10.6 and 15.8 ns, while the
quantizer toggled before the first clock edge. The supplies had ramped as one straight segment, over which
the integrator took 125 ps steps as devices turned on. Written with a corner every 0.5 ns, which is the same
ramp with a breakpoint at each corner, the slow deck and the two mismatch decks ran
through. The converter decks now ramp that way.

The stalls later in a deck are not understood. Five decks that had stalled (one at fast, four at
typical) ran past their stall times when the bootswitches' VREF pin was put on a separate ideal
1.0 V source, the drivers keeping the 50 ohm reference, and this was first read as the hold
circuit's kick on VREF causing them. A circuit change built on that reading did not hold up. The
hold circuit (XMUNDERPROTECT, XMUNDERSTACK, XMKICKDOWN, XMHOLDREFP and XMLINKONP) was given its own
branch of VREF through an rppd resistor of 1.16 kohm and a 1.02 pF cap_cmim to VSS. Three stalled
decks of the clean-clone run (fast deck 0 at 74.4 ns, slow deck 1 at 279.5 ns and typical deck 2 at
754.3 ns) then ran past their stall times, but a whole staircase at typical with the branch stalled
in three of its first six decks (at 257, 868 and 170 ns), against two of eight without it. The
change was withdrawn. A deck that runs past its stall after a change shows only that the change
moved the time steps, so a cause must be judged on the stall count of whole staircases.

Runs made on single decks to look for the cause, each on the deck named:

| change, on a copy of the deck | result |
|---|---|
| KLU in place of Sparse 1.3, the solver ngspice picks here (typical deck 1, stalled at 257 ns) | stalled at 13.1 ns, in the power-up |
| the kit's cap_cmim without its 55 milliohm series resistor (a renamed copy, diagnosis only) | stalled at 157 ns, at the same cost per point |
| 1 pF from VREF to ground outside the macro (diagnosis only) | stalled at 181 ns |
| pivrel 1e-2 on every deck from the start (a whole staircase at typical) | two of seven decks stalled |

A profile of a deck of the power-up and two conversions at typical (rusage all) puts 87 to 89 percent
of the time in loading the device equations, with 4.7 Newton iterations for each time point and 28
percent of the time points rejected. itl4 at 5 or at 20 left the 10,066 iterations unchanged, and
trtol 14 took 1,391 time points against 2,133 but 18,814 iterations against 10,066, twice the time.

Options tried earlier on stalled decks of the unchanged circuit:

| option beside gear, RELTOL 1e-3 | stalled deck | whole staircase |
|---|---|---|
| rshunt 1e12 | passed | another deck of the eight stalled at fast |
| vntol 1e-5 | two decks passed | one deck at fast still running after 11 minutes against 5.5 for the others |
| pivrel 1e-2 | passed | two of eight stalled at typical, with the first CLK edge at 12 ns |
| abstol 1e-10 | passed | not run |
| itl4 100, gmin 1e-15, option sparse (the solver that ngspice uses here anyway) | stalled at the same time | not run |
| method trap instead of gear | passed with half the points | 9 of 48 codes differed from gear and the settling estimate read -44 LSB, so trap rings |
| RELTOL 2e-3 | | 2 of 6 decks stalled at typical |
| first CLK edge at 12 ns instead of 20, which shortens the quantizer's toggling at power-up and saves a fifth of a one-conversion deck's points | | 4 of 8 stalled at typical, so the edge stayed at 20 ns |

Holding each latch's precharge until its enable (failure note on latch nodes floating before the
enable) removed the false decisions of floating latches but not the stalls: the clean-clone `make
check` of that change had 39 stalled deck runs against 43 before. Not fixed. The staircase runs as eight decks, and a deck that stalls keeps the conversions it finished while its other
levels go to a new deck. Typical deck 2 of the clean-clone run stalled at 754 ns, and its last two levels,
converted again in a new deck, gave the same codes as the rerun at RELTOL 1e-4, in 10,466 time points
against 33,833 for the stalled run, its stall again with pivrel 1e-2 and the rerun. A deck of the other benches that stalls, or a staircase deck that stalls before it
finishes a conversion, is run again with pivrel 1e-2, which takes another path through the same circuit at
the same RELTOL, and at 1e-4 only if that stalls too. Stalled logs are kept as `.stalledN.log`, and the
staircase, conversion and mismatch benches print the count as stalled_decks.

Later runs narrowed it further without finding it. A whole staircase at typical with KLU gave the
same 64 codes as the clean-clone run with Sparse 1.3 and stalled in three of its eight decks, so
the solver is not the cause. The kit's PSP 103 source has no $limit, so no device limiting keeps
Newton from converging. Round 0 of mismatch sample 15 at fast stalls at 13.78 ns every time it is
run at RELTOL 1e-3 (30 seconds a run), while latch 3 toggles before the first clock edge and VREF
sits at 0.998 V. With the 50 ohm reference resistor at 1 milliohm or shorted, that deck ran
through, but with 1 milliohm and a shorter stop time it stalled at 13.98 ns, so this too only moved
the time steps.

A stalled run cuts its step to 1.25e-21 s and still does not go on, which at first pointed at a node
with next to no capacitance, since at such a step C/dt holds every other node. ngspice's cshunt
option, a capacitor from every node to ground, was tried on the repeatable cases: four decks of the
mismatch bench at fast that stalled at the same time each time they were run, round 0 of sample 15
without cshunt, and round 0 of samples 12 and 19 and round 2 of sample 20 with 1 aF. All four ran
through with 10 aF. On sample 15, gmin 1e-10, pivtol 1e-11 and no gmin stepping stalled at the same
time as before. Whole staircases at typical are the test that counts. Without cshunt none of eight
decks stalled, with 1 aF none, and with 10 aF two of eight (at 656 and 778 ns), while the run at
RELTOL 1e-4 with 10 aF stalled in none. Over the 20 mismatch samples at fast, 3 of 72 decks stalled
with 1 aF, and 5 deck runs of 65 without it (the search with its 0.45 LSB first step). So cshunt only
moves the time steps, as the other changes did, and it was not kept. trtol 14, which takes about a
fifth fewer time points, stalled one deck of eight at typical and gave codes 2 to 84 away from those
at RELTOL 1e-4 at seven levels, so it is not usable either. The staircase in four decks at typical
stalled in two of them. The stalls repeat: the slow staircase in four decks, run alone after the
clean-clone run of commit 8aa4c03, stalled 7 times with error_lsb 0.577, as in that run, and with
abstol 1e-11 (which had let sample 15's deck run through) it stalled 9 times before it was stopped.

A `stop when time > t` in a deck makes ngspice put a breakpoint at t, which restarts the step control
there as any source corner does. With `stop when time > 50.3n when v(done) > 0.6` added, the mismatch
bench's guess deck of typical sample 2 stalled at 55.0 ns every time, and the same deck without the line
ran through. A condition that reads the time from a PWL source (v(timer), 0 V at 0 s to 1 V at 1 s)
leaves the time steps as they were.

The cause was found by tracing one stalled deck through the simulator's Newton iterations (design
review, DR30). In a step of about 130 ps while a latch regenerates, the iterates flip sign and grow,
with plate nodes past 100 V and an internal gate near 4,500 V, until most unknowns are NaN. PSP 103
has no voltage limiting to stop that. ngspice 45 then starts every retry, at dt/8 down to 1e-20 s,
from the NaN iterate, with 100 iterations each whatever itl4 says, so no retry can succeed. VREF is
named only because it is the first free unknown. This is why every change above only moved the
stall: each changed the time steps. A simulator that restores the last accepted solution before a
retry ran both stalling decks through, but it cannot be built here, since the simulator's source is
not served to CI. The benches keep their fallback runs and count them.

The case stands in the pending list as integrator_stall.

Runs: staircase bench at fast and typical, the stalled decks with the option variants, with the separate
reference and with the hold circuit's own branch, and whole staircases at typical with that branch and,
without it, with pivrel 1e-2 from the start, schematic. `signoff sim signoff/foysar.toml
staircase_schematic --corner typical` with KLU on every deck, and copies of round 0 of mismatch
sample 15 at fast from the clean-clone run of commit 222b767, schematic.
