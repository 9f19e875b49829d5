Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan, and a second set of cases was raised later from a reading of both. Each fault was
worked as a concrete case. The table keeps the failing case, its severity, the fix, and the bench
or run that covers it. A case marked open has a row in ``signoff/pending``.

Two departures from the reviewed plan came from simulation rather than review, and each has a note
in ``doc/failures``. The plain integrating preamplifier reached a gain of only 4.1 to 4.9 at the
fast corner with 0.02 V input common mode, so a cross-coupled NMOS pair was added on its outputs
and the latch input devices shrank to 2 µm². This change has had no review of its own and stands
in the pending list. The MSB bottom plate settles in 1.0 to 1.36 ns, not 0.6 ns, because the 50 Ω
reference source must recharge the array after each step, so the ready delay covers less than
twice the settling time.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A threshold error was priced as the cube of the offset. An input within δ of a threshold
       lands a whole code away, so each threshold costs δ²/1024 LSB² and ten latches about
       0.67 σ². A 2 LSB spread then gives about 57 dB.
     - serious
     - SNDR budget recomputed, threshold σ held to 0.15 LSB at the fast corner, worst sample
       counted.
     - ``mismatch`` bench, rows threshold_spread and sndr
   * - DR2
     - A gain of 8 at trigger cannot be had at the fast corner with 0.02 V input common mode,
       where the pair leaves saturation near 0.35 V. A switched tail gives about 3, and a small
       NMOS latch pair then gives 2.9 LSB of spread in the worst of 20 samples.
     - serious
     - metered tail, latch trigger below the saturation edge, about 10 µm² per latch input device
     - ``preamp_gain`` bench (gain at trigger of latches 1 and 10, every corner), ``mismatch``
   * - DR3
     - At the fast corner and 125 C an off sampling switch leaks 0.2 to 1 µA into a plate near
       0.02 V, 0.6 to 3 LSB over a conversion, and no row would see it.
     - serious
     - an equal dummy off-switch from the other input on each plate; droop measured and given to
       the model
     - ``boost_hold`` bench (droop at fast), ``staircase`` at fast
   * - DR4
     - The CI budget assumed too few time points per decision.
     - serious
     - CPU table rebuilt from measured time points, staircase in eight parallel decks, threshold
       search in shared sequences
     - CPU table in the README
   * - DR5
     - A nominal model run reads 1.5 to 3 dB high, so the sndr row could pass with no mismatch.
     - serious
     - sndr taken in the mismatch bench, every parameter from the same sample
     - row sndr
   * - DR6
     - With 4 fF units the top-plate parasitic reached 30 units and the full scale ±0.943 V, inside
       the staircase's ±0.95 V.
     - minor, fails a row
     - 8 fF unit, Cp budgeted with the integrating pair
     - ``staircase`` at fast (cap_bcs)
   * - DR7
     - The timing budget missed the 40 ns stretch and had no 125 C column.
     - minor
     - budget at both temperatures, designed for 45 ns
     - row conversion_time
   * - DR8
     - Latches 4 and 5 were searched at the wrong common mode.
     - minor
     - latches 1 to 5 each at their own common mode, from the measured Cp
     - ``mismatch`` bench
   * - DR9
     - A CLK held high at 125 C lets the boost node leak until the switch opens by itself.
     - minor
     - the datasheet gives the longest CLK-high and the shortest CLK-low time
     - ``boost_hold`` bench at fast
   * - DR10
     - DONE and D[0] came from latch 10 through separate gates, so a code read at DONE could catch
       D[0] mid-swing.
     - minor
     - DONE taken from the buffered D[0] through one more gate, codes read 1 ns after DONE
     - ``staircase`` at fast_cold
   * - DR11
     - Converting ±0.25 LSB from the MSB threshold misses the slowest input, which is the
       threshold itself.
     - minor
     - bisect to 0.01 LSB, convert there and at ±0.25 LSB, report the slowest
     - ``conversion`` bench
   * - DR12
     - At RELTOL 1e-3 numerical error could pass for distortion in a 66 dB SFDR bench.
     - minor
     - RELTOL 1e-5, and the spur must fall about 12 dB at half amplitude
     - ``sample_hold`` bench
   * - DR13
     - The PMOS input pair inverts, so a latch output driving the same-named array would widen
       the difference and stick the codes near midscale.
     - minor
     - the quantizer's port table states which latch output drives the P array and D
     - ``staircase`` rows
   * - DR14
     - With a held input every earlier latch decides alike, so a threshold bench cannot see a
       preamplifier load that depends on decisions already taken.
     - minor
     - every latch loads both preamplifier outputs equally in any state
     - ``latch_load`` bench
   * - DR15
     - Second reading. At the fast corner and 125 C, with both inputs near 0.5 V, the plate that
       falls at the first step sits near 0.02 V while its main switch and its dummy both see
       about 0.5 V across them. Both leak into it, so before the plates converge the dummy doubles
       the droop instead of cancelling it, and the sign follows the first decision. A droop read
       in sample_hold, where the DAC never steps, misses it.
     - serious
     - still open. The droop is now measured through zero-volt probes in whole fast-corner
       conversions for both first decisions. It is 0.80 LSB against the plan's 0.1 LSB hold
       budget, so the switches need a lower off leakage (a stacked or gate-underdriven off
       switch), and the model must take a droop that follows the first decision.
     - ``hold_droop`` bench at fast (row hold_droop, pending)
   * - DR16
     - Second reading. With top-plate sampling the code follows the charge on Cp at the sampled
       voltage, and most of Cp was planned as PMOS gate, whose capacitance moves with voltage. A
       150/90 fF step would give a third harmonic near -60 dBc, which neither sfdr nor a model
       with a constant Cp would see.
     - serious as planned
     - the case does not hold for the built preamplifier, whose input pair adds about 50 fF to
       each plate. The charge of each plate against its voltage while tracking, with the real
       switches, DAC and preamplifier, gives an HD3 of -107.6 dBc at typical. The model, not
       built yet, must still take this curve rather than a constant Cp.
     - ``topplate_charge`` bench (row topplate_hd3, typical, slow and fast)
