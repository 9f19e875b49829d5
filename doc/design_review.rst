Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan, and a second set of cases was raised later from a reading of both. Each fault was
worked as a concrete case. The table keeps the failing case, its severity, the fix, and the bench
or run that covers it. A case marked open has a row in ``signoff/pending``.

Four departures from the reviewed plan came from simulation rather than review, and each has a
note in ``doc/failures``. The plain integrating preamplifier reached a gain of only 4.1 to 4.9 at
the fast corner with 0.02 V input common mode, so a cross-coupled NMOS pair was added on its
outputs and the latch input devices shrank to 2 µm². An equaliser between the preamplifier's
outputs now clears the previous decision in reset. The off sampling switches have their gates
kicked below VSS in hold. The MSB bottom plate settles in 1.0 to 1.36 ns, not 0.6 ns, because the
50 Ω reference source must recharge the array after each step, so the ready delay capacitor grew
to 4.5 µm square. These changes had a review of their own, whose findings follow the table of the
first cut.

Cases DR16 to DR24 came from a reading of the first cut, its netlists, benches and notes, and DR34
and DR35 from later readings. DR25 to DR33 are in the section after the drawing.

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
       the model. Since the first cut the gates of both off switches are kicked below VSS in hold
       (DR15).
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
     - the gates of both off switches are kicked below VSS in hold by a capacitor whose bottom
       swings from VDD to VREF, so no off switch sees more than VDD. The droop at fast fell from
       0.796 to 0.054 LSB (0.033 LSB at typical). The model must still take a droop that follows
       the first decision.
     - ``hold_droop`` bench at fast (row hold_droop, met)
   * - DR16
     - The mismatch bench took each threshold as the zero of the line through a latch's early
       imbalance at ±3 LSB. Behind the regenerative stage both probes are large signals. At
       typical, sample 1, the bench gave 0.50 to 1.10 LSB while direct decisions every 0.06 LSB
       put the flips between 0.0 and 0.48 LSB in another order.
     - serious
     - thresholds from decisions alone. Each round converts once, and a capacitor stepped with
       the common mode moves the difference that the next latch sees, so every latch is bisected
       on its own to a bracket of 0.08 LSB in five rounds. Checked against plain conversions at
       the found threshold ±0.05 LSB: at typical, samples 1 and 2, every latch decided 0 below
       and 1 above (20 of 20). Fast: see the threshold check below.
     - ``mismatch`` bench (row threshold_spread), ``make threshold-check``
   * - DR17
     - After each decision XP and XN stood a full swing apart and one 1 µm reset a side had only
       the ready delay to clear it. At fast, XP − XN when the reset ended reached 2.8 mV, with the
       sign of the previous decision.
     - serious at fast
     - equaliser XMEQ (4 µm / 0.13 µm) between XP and XN while PRE is high. Residue at fast
       2.71 mV before, 0.380 mV after, 0.049 LSB referred to the input through an integrating
       gain of 4. Checked by decisions: latch 2's threshold after a first decision of 1 and of 0
       is ±249.640 LSB, centred to 0.001 LSB, and it moved 0.055 LSB for 0.467 mV less residue
       (gain 4.4, so the divisor of 4 is about 10% conservative).
     - row reset_residue (fast), ``carry_over`` study
   * - DR18
     - The gain rows drive 1 mV, where the stage has regenerated, so they do not bound how far a
       latch's own offset is divided.
     - serious, margin unknown
     - 10 mV in series with one input device of latch 10 at fast, 0.02 V common mode, moved its
       threshold by ±0.0041 LSB, within the bisection step: a division of at least 1,000
       against 13 needed.
     - row latch_offset_division (fast)
   * - DR19
     - The cross pair's offset is divided by the integrating gain at each decision's common mode,
       so it differs between latch 1 and latch 10.
     - erodes threshold_spread
     - one sigma of the cross pair's threshold mismatch moves latch 1 by 0.57 to 0.64 mV and
       latch 10 by 0.89 mV at fast, about 0.15 LSB apart. No change needed while the spread holds.
     - ``preamp_offset`` study, ``mismatch`` bench
   * - DR20
     - A latch 6 input device at half width moves that latch by far less than 0.4 LSB behind the
       regenerative stage, so the planned fault would not move the model's SNDR.
     - fault without effect
     - the fault is one unit capacitor of one bit left unconnected in one array, built with the
       model
     - pending (fault_unit_capacitor)
   * - DR21
     - signoff runs one bench per core and each command bench started eight ngspice processes,
       so up to 64 shared 8 cores and CI took 82 minutes.
     - serious for CI's 120 minutes
     - one worker count, FOYSAR_WORKERS, set to 1 by ``make check``; every core when a bench runs
       alone. The CI run of commit 7edf94c still passed 120 minutes. Converter decks stall now and
       then at node VREF and were run again at RELTOL 1e-4 at three times their cost, and each
       staircase was one deck of 65 conversions (failure note on the stall). The staircase now
       runs as eight decks whatever the worker count, a stalled deck is first run again with pivrel
       1e-2, the conversion bench's bisection decks stop 14 ns after the sampling edge, and
       latch_division bisects to 0.1 LSB. A clean-clone ``make check`` of commit f40012e then took
       100 minutes, with 43 deck runs stalled, and commit c4ed9f3 keeps the conversions a stalled
       staircase deck finished. The CI run of commit b397944 took 109 minutes. The quantizer's
       configuration now runs two at a time under ``make check``, and the clean-clone ``make check``
       of commit 222b767, with the latch change and the settling bench at RELTOL 1e-4, took 94
       minutes with 39 deck runs stalled. The CI run of commit b88b6b7 passed 120 minutes. With
       the mismatch search's first step at 0.45 LSB and the staircase in four decks, the
       clean-clone ``make check`` of commit 8aa4c03 took 95 minutes with 37 deck runs stalled. A
       whole typical staircase at RELTOL 1e-3 differs from RELTOL 1e-4 by one code at 3 of 64
       levels, so the rule for a looser tolerance is not met (failure note on loose-tolerance
       codes, pending loose_tolerance). The stalls' cause is not found, and 45 minutes is not met:
       one staircase alone takes 49 to 74 CPU-minutes with its decks one at a time.
     - CI wall time in the README
   * - DR22
     - The typical staircase has 524.2 codes a volt, about 1.95 V peak to peak, so a nominal
       2 Vpp sine clips the model's record.
     - minor
     - the staircase bench prints full_scale_vpp at every corner
     - ``staircase`` bench
   * - DR23
     - The ready delay is an RC of rppd and cap_cmim while the settling it covers is set by
       transistors and the 50 Ω reference, so at fast the MSB step can still be settling when the
       next latch fires.
     - serious
     - the settling error at every enable is extrapolated from the plates' tail over the last
       0.2 ns before it, while the preamplifier is still in reset (its integration kicks the
       plates by several LSB). At fast the first step left 0.32 LSB (0.26 at fast_cold) against
       0.25 with the 4 µm delay capacitor, so the capacitor grew to 4.5 µm square. After that the
       settling bench gave 0.016 LSB at fast and 0.067 at fast_cold, and the typical staircase
       0.055 LSB over its 64 conversions, but that staircase ran on a netlist that still had the
       4 µm capacitor, and which netlist the settling runs took was not recorded. With 4.5 µm the
       typical staircase read 0.342 LSB, because in the last 0.2 ns before an enable the plates
       turned back by about 0.1 LSB, and such tails are bounded high. The settling check at RELTOL
       1e-4 showed that turn-back to be integration error (direct 0.0172 LSB, estimate 0.0209 LSB,
       after the latch change), so the row now reads the settling bench at RELTOL 1e-4 at every
       corner: 0.0209 (typical), 0.0065 (slow), 0.0602 (fast), 0.0397 LSB (fast_cold) in ``signoff sim`` runs
       (failure note on the settling estimate). Checked at typical, before the change, against the same
       conversions with every ready delay stretched so that the plates settle fully: the largest
       direct error was 0.047 LSB, the largest estimate 0.058 LSB, and no estimate fell short of
       its direct error by more than 0.009 LSB. An earlier 0.4 ns window read the MSB tail twice
       too high (0.109 LSB for the same edge).
     - row settle_error (every corner, settling bench), ``settling_check`` study, crossings
       below
   * - DR24
     - The mean of the ten thresholds varied between samples with σ 2.8 LSB at fast and 0.36 at
       slow.
     - serious for the datasheet
     - traced by direct decisions with one sigma of each mismatch on one device. The input pair's
       length mismatch (2 nm on l=0.13 µm) moves latch 1 by 3.70 mV at fast, 1.61 mV at typical
       and 0.80 mV at slow, and dominates. The stage does not regenerate before it integrates, so
       the cross pair is not the cause. Not reduced: a longer input pair (120 µm / 0.26 µm cut the
       term to 0.48 mV in one scratch run) adds top-plate capacitance and moves range, timing and
       gain together. Offset σ estimate 2.8 LSB fast, 1.9 fast_cold, 1.3 typical, 0.8 slow; four
       fast samples gave 3.0 LSB rms. The mismatch bench prints each sample's offset.
     - ``preamp_offset`` and ``latch1_threshold`` studies, ``mismatch`` bench (offset_lsb)
   * - DR34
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
   * - DR35
     - Third reading. The README and datasheet called staircase and conversion_time met, but the
       drawn quantizer misses them at slow, and the known limits named only the link devices above
       1.32 V.
     - minor
     - documents corrected
     - README results table, datasheet

After the drawing
-----------------

The drawn quantizer failed at slow and CI grew to 93 to 109 minutes. A reading of the netlists,
the layout notes and the benches, runs on scratch copies of the code of commit 8aa4c03 and one
reviewer of the revised plan gave the cases below. The decision chain was then rebuilt on the
schematic. Figures named sim are ``signoff sim`` runs of this commit's benches on the schematic with
estimated wire loads, and CI is the clean-clone ``make check`` of commit 0e686bd.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - At slow and 0.5 V common mode a decision step took 7.0 ns with estimated wire loads against
       4 ns. The ready delay took 2.89 ns of it: sized for the MSB at fast, used for every bit,
       behind a 0.15 µm inverter in weak inversion at slow, so each fF on its node cost 127 ps.
     - serious
     - a resistor per bit in the quantizer (50 µm for bit 1, 45 µm for bits 2 to 4, 38 µm for bits
       5 to 9), a 6.4 µm capacitor, a 1/1 µm first inverter and latch inputs of 2/0.5 µm. An input
       pair of 60/0.2 µm saved only 0.5 ns a conversion at slow and raised the residue at latches 7
       to 10 to 0.048 LSB at slow and 0.050 at fast_cold (sim), so the pair stays 60/0.13 µm. The
       step is 5.3 to 5.6 ns with wire loads (sim), latch 10 decides 53 ns
       after START at 0.5 V and 36 ns at 0.03 V, and the conversion takes 37.8 ns at -40 C and
       40.5 ns at 125 C (sim). The ready delays of 1.6 to 2.1 ns at slow are set by the reset kick
       (DR26), so about 4 ns is not reached (pending chain_step).
     - ``quantizer`` and ``conversion`` benches, settling rows at every corner
   * - DR26
     - When PRE rises XP and XN collapse through the input pair and kick the plate difference by
       about 4 LSB, decaying in about 0.3 ns. With later delays of 0.9 to 1.2 ns at slow the kick
       fell on the next enable: 10.9 LSB at slow, 5.7 at fast (sim).
     - serious
     - not removed. Most of the kick is the input pair's gate charge leaving both plates as the
       tail turns off, which sags VREF behind its 50 Ω source and turns into a difference because
       the two arrays hold different numbers of units on VREF. A follower of PRE driving 38 fF onto
       each plate with a second equaliser on IDLE held slow but left 0.076 LSB at latches 7 to 10 at
       fast, so it was not kept. The delays
       outlast the kick, and the IDLE pull-up has the next enable on the IDLE side so that the reset
       starts 0.6 to 0.8 ns after the ready at slow (failure note on short ready delays and the
       reset kick).
     - rows settle_error and settle_error_late at every corner
   * - DR27
     - The ready gate read the pin D, which carries 35 fF, so one sign took 0.83 ns and the other
       0.36 ns from A or B to RDYB at slow.
     - minor
     - the ready is a NAND of A and B with a strong pull-up and one inverter to RDYB: 0.50 ns for
       either sign at slow (sim), latch 10's at 0.78 ns. D is a buffer of P (review of the leaner
       chain, CR-L1). DONE is the enable that ready cell 10 would give an eleventh latch, through a
       10 µm resistor, and comes 0.73 ns after D0 crosses VDD/2 at slow and 0.39 ns at fast_cold
       (a copy of the quantizer bench at 0.5 V and +1 mV, schematic; the review's 0.52 and 0.26 ns
       were with a 4 µm resistor and D on B).
     - ``quantizer`` bench, both signs; DONE against D0 in the review
   * - DR28
     - The first drawing placed rows of generated devices, each in its own guard ring, and a
       procedure assigned tracks and trunks to nets: 58,884 µm², 137 fF on XP, 110 fF on IDLE,
       16 fF on each latch's A, and every decision step 1.9 times the schematic's at slow.
     - serious
     - the quantizer is drawn again by hand (doc/layout.md): one procedure a cell that places
       generated devices and draws each wire at explicit coordinates, one tap strip a row, ten
       abutted slices under Metal4 buses. 8,774 µm², zero DRC errors and an LVS match; every
       internal latch and ready node at most 4.99 fF; XP 62.4 and XN 62.5 fF, above the 40 fF aimed
       at (pending quantizer_wiring). At slow and 0.5 V common mode latch 10 decides 58.7 ns after
       START on the extracted quantizer and 47.7 ns on the bare schematic, so a step takes 1.23
       times the schematic's (1.16 at 0.03 V), within the 1.3 aimed at (``signoff sim
       signoff/quantizer.toml quantizer --corner slow``, with and without ``--schematic``)
     - row quantizer_area; ``quantizer`` bench on the extracted quantizer at every corner; every
       converter bench but staircase_schematic
   * - DR29
     - A conversion costs about 1,000 time points, 89% of the time in 730 PSP evaluations a point,
       600 of them in the latches and ready cells.
     - serious for CI
     - latch 36 and ready cell 7 devices (were 39 and 16), 583 in the converter (pending
       transistor_count). A mismatch bench that keeps every converter instance in its order, runs
       a sample's rounds in one ngspice session and stops each at DONE took 7 to 11% fewer time
       points a round, but left 12 of 20 samples unbracketed at slow in CI, so the previous bench
       stays (failure note on the mismatch bench in one session, pending mismatch_harness).
     - CI wall time and CPU-minutes in the README
   * - DR30
     - The stall note and the pending row said the cause of the stalls at VREF was not found.
     - minor
     - both now give it: Newton divergence inside PSP 103, which has no voltage limiting, retried
       from the NaN iterate. The fallback runs stay and are counted.
     - stalled_decks figures, pending integrator_stall
   * - DR32
     - 2/0.5 µm latch inputs have half the area of 2/1 µm, so the division needed grows from 13 to
       19.
     - serious if the division falls
     - the row's limit is 19; latch_division gives at least 51 at fast (bounded by its 0.1 LSB
       bisection, sim)
     - row latch_offset_division
   * - DR33
     - A residue at a late enable shifts every threshold of that latch with the previous decision's
       sign, and latches 7 to 10 hold 94% of the thresholds.
     - serious
     - row settle_error_late, 0.04 LSB at latches 7 to 10 at every corner; the model is to take
       the residue with the previous decision's sign
     - row settle_error_late

Review of the leaner decision chain
-----------------------------------

The rebuilt latch and ready cell were reviewed by one reviewer who had the specification, the
plan, the leaf netlists and the quantizer netlist before and after the change, and a description
of it. The reviewer ran the quantizer bench at slow and fast_cold, latch_load at typical and fast,
and a harness of one latch set up as latch 10 behind the real preamplifier, nine waiting latches
and the pin loads, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR-L1
     - Node B drove the D inverter and node A had no matching load, and the ready NAND is not
       symmetric. At fast and 0.02 V common mode, +0.1 and +0.2 mV both decided the wrong sign,
       so the threshold sat 0.10 to 0.15 LSB from that of latch 1 with no mismatch.
     - minor
     - D is now a buffer of P, so A and B carry the same inverter. The NAND's stack order is kept;
       with a matching load on A the reviewer found its share below 10 µV.
     - ``mismatch`` bench (threshold_spread at fast)
   * - CR-L2
     - For about 0.1 ns at each enable the input device sees 1.387 V from drain to gate at
       fast_cold and 1.384 V at fast, and S parked at VDD gives 1.358 V to XP.
     - observation
     - open
     - pending review_latch_input_stress

Cases that did not fail, each from the reviewer's runs: every decision right at slow and fast_cold;
D0 settled 0.15 to 0.52 ns before DONE, also 1 µV from the threshold; a false ready on the
common-mode dip at fast_cold still ended with the preamplifier's sign; XP and XN within 2 mV of VSS
and PRE high at every enable; a conversion abandoned by RST read 0 for its undecided bits, every
node was reset within 1.7 ns and the next conversion of the other sign was right; the last enable
fell 0.99 ns after RST at slow; the load imbalance was 1.3e-4 fF at typical and 1.1e-4 fF at fast.
The reviewer did not run the converter benches, mismatch samples, crossed corners or the first
conversion after power-up.

Crossed corners
---------------

The locked corners do not cross process, supply, temperature and passives against each other. Each
block's shortest bench ran once at the corners below, on the schematic, from
``studies/studies.toml`` by ``make crossings`` (benches settling, preamp_gain, quantizer,
driver_settling, latch_load and boost_hold). The rows they print are the project's rows, read
here, and the settling errors are read from the same runs with the final estimate (the last
0.2 ns before each enable). Every row held as at the locked corners (driver_settling and switch_stress are open there
too), except the settling run at fast_long_delay, whose first run gave wrong codes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 10 10 10 10 18

   * - corner
     - preamp gain, latch 1 / 10
     - quantizer wrong / missing
     - driver settling (ns)
     - switch Ron (Ω)
     - switch stress (V)
     - boost track (µs)
     - settle error at enable (LSB)
   * - slow_hot (ss, 1.08 V, 125 C, wcs)
     - 89.5 / 86.3
     - 0 / 0
     - 1.38
     - 29.6
     - 1.52
     - 40, the whole run
     - 0.189
   * - fast_low_hot (ff, 1.08 V, 125 C, bcs)
     - 118.6 / 40.2
     - 0 / 0
     - 1.06
     - 25.4
     - 1.44
     - 6.60
     - 0.056
   * - fast_low_cold (ff, 1.08 V, -40 C, bcs)
     - 90.3 / 71.4
     - 0 / 0
     - 1.05
     - 21.9
     - 1.54
     - 40
     - 0.067
   * - slow_fast (sf, 1.2 V, 27 C)
     - 136.9 / 32.3
     - 0 / 0
     - 1.14
     - 19.9
     - 1.63
     - 40
     - 0.105
   * - fast_slow (fs, 1.2 V, 27 C)
     - 138.8 / 146.6
     - 0 / 0
     - 1.19
     - 18.5
     - 1.58
     - 40
     - 0.181
   * - slow_short_delay (ss, 1.08 V, -40 C, bcs)
     - 69.9 / 112.7
     - 0 / 0
     - 1.20
     - 28.7
     - 1.60
     - 40
     - 0.016
   * - fast_long_delay (ff, 1.32 V, -40 C, wcs)
     - 130.6 / 83.7
     - 0 / 0
     - 1.13
     - 14.3
     - 1.67
     - 40
     - wrong codes at first; 0.0091 after the latch change, RELTOL 1e-4

latch_load balance stayed under 0.036 fF everywhere. The switch resistance at slow_hot, 29.6 Ω, is
within 0.4 Ω of the 30 Ω budget, which the project row checks only at fast.

The crossing of DR23, slow transistors with the shortest RC delay (slow_short_delay), settles to
0.016 LSB when each latch fires. At fast_long_delay the settling bench first converted +0.93, -0.93
and +0.31 V to 959, 23 and 567 instead of 999, 24 and 674, with a later latch deciding against a
residue of +70 LSB after an earlier step had partly reversed. The same deck at RELTOL 1e-4 gave 997,
26 and 673, so the wrong codes were the integrator's. A latch that waited long for its enable had its
regenerative nodes floating, and at RELTOL 1e-3 the solver let it decide by itself (failure note on
latch nodes floating before the enable). With the latch's precharge held until its enable, the
settling bench at fast_long_delay gives 997, 26 and 673 at RELTOL 1e-3 too. At RELTOL 1e-3 its
settling estimate read 2.0 LSB at one enable, an integration error (DR23); the settling bench, now at
RELTOL 1e-4, gives the same codes and 0.0091 LSB there. The case is closed. The other runs of the
table predate the latch change and were not repeated.

The leaner decision chain and its drawing were run again at the same crossings, each block's
shortest bench once, with the converter benches on the extracted quantizer and 42 µm resistors for
bits 5 to 9 (the benches and corners of ``make crossings``, run by ``signoff sim`` on the files of
commit c88d68b, outside CI). driver_settling and switch_stress
gave the same figures as above, since their benches did not change. The settling errors are those
that the settling rows print.

.. list-table::
   :header-rows: 1
   :widths: 30 18 16 18 18

   * - corner
     - preamp gain, latch 1 / 10
     - quantizer wrong / missing
     - settle_error (LSB)
     - settle_error_late (LSB)
   * - slow_hot (ss, 1.08 V, 125 C, wcs)
     - 52.5 / 51.2
     - 0 / 0
     - 0.053
     - 0.0445, missed
   * - fast_low_hot (ff, 1.08 V, 125 C, bcs)
     - 52.0 / 27.1
     - 0 / 0
     - 0.157
     - 0.0349
   * - fast_low_cold (ff, 1.08 V, -40 C, bcs)
     - 64.4 / 53.4
     - 0 / 0
     - 0.204
     - 0.0398
   * - slow_fast (sf, 1.2 V, 27 C)
     - 92.1 / 30.2
     - 0 / 0
     - 0.022
     - 0.0127
   * - fast_slow (fs, 1.2 V, 27 C)
     - 74.4 / 74.9
     - 0 / 0
     - 0.074
     - 0.0154
   * - slow_short_delay (ss, 1.08 V, -40 C, bcs)
     - 62.2 / 91.3
     - 0 / 0
     - 0.681, missed
     - 0.681, missed
   * - fast_long_delay (ff, 1.32 V, -40 C, wcs)
     - 89.9 / 56.0
     - 0 / 0
     - 0.038
     - 0.0231

latch_load balance stayed under 0.0003 fF. Two crossings miss a settling row, and both are listed
in ``signoff/pending`` (crossing_slow_short_delay, crossing_slow_hot). At slow_hot one enable of
latch 10, in one of the three conversions, reads 0.0445 LSB, and every other enable 0.023 LSB or
less. At slow_short_delay the ready delays are a third shorter than at the slow corner, because
rppd and cap_cmim are both at their low end, while the DAC and the reset kick follow the slow
transistors. The estimate there reads 0.20 to 0.68 LSB at latches 2 to 10, with eight tails that are
not exponential. ``settling_check`` on the schematic before the drawing, which compares the plates
at each enable with those of a run whose delay capacitors have 2.25 times the area, gave 0.62 LSB
at latch 2 and 0.23 to 0.30 LSB at latches 6 to 10, so the miss is real even where the estimate
reads high. Every code of the settling bench and every decision of the quantizer bench was right
there. A delay that tracks the transistors rather than the passives is needed to close it.

The same crossings on the schematic of the leaner chain, before the drawing and with 38 µm
resistors, missed settle_error_late at fast_low_hot (0.058 LSB) and fast_low_cold (0.056 LSB), and
settle_error at fast_low_cold (0.299 LSB); the 42 µm resistors, which the drawn chain needed at slow
(failure note on late settling on the drawn chain), brought both within their limits. On the first
hand drawing, before XP and XN were coupled alike to the enables (failure note on unequal coupling
of XP and XN), the quantizer bench took 5 wrong decisions at slow_fast and 1 at fast_low_hot.

Review of the changes
---------------------

The four changes to the plan (the cross-coupled pair, the equaliser, the hold underdrive and the
longer ready delay) were reviewed by one reviewer who had only the specification, the plan, a
description of the changes and the leaf netlists before and after them. The reviewer simulated the
cases with stand-ins for the DAC, its drivers and the wire loads, which were not part of the
material, so whole-converter figures of the review leave those out.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - Hold underdrive, fast corner, full-scale input (INP 0.975 V, INN 0.025 V). In hold the switch
       gate floats at its kicked level of -0.24 V. The MSB step pulls TOPP from 0.98 to 0.42 V and
       couples into the floating gate, which falls to -0.426 V. XMSWITCH then has 1.40 V from gate
       to input and XMUNDERPROTECT 1.33 V from gate to drain, for 0.37 ns in every conversion,
       against the 1.32 V supply. The steady hold level is 1.28 V.
     - minor
     - open: limit the kick (smaller CKICK1 and CKICK2) or clamp UNDER so that the gate stays
       above about -0.30 V through the step, then repeat the case. boost_hold does not see it,
       because its plates never step.
     - pending (review_switch_gate_step)

Cases worked that did not fail, each a whole-converter or switch deck of the review: the boost held
in track at slow and fast (gate 1.991 and 2.172 V, against 1.988 and 2.200 V before); the kick
reaching -0.24 V within 1 ns of the clock edge on both plates alike; hold drift at fast over 60 ns
of 0.01 mV against 3.2 mV before; static sampled nonlinearity at fast of 0.025 mV at most against
0.145 mV; HD3 of a -0.5 dBFS sine at 63/128 of the rate of -84.8 dBc at fast and -82.9 dBc at
fast_cold; junction forward bias on the kicked node moving it 20 mV in 64 ns at 125 C; the
latch 5 offset divided by more than 50 at fast with 0.02 V common mode; XP and XN within 1 mV at
each integration start at typical; conversion time at slow of 44.5 ns at -40 C and 44.9 ns at
125 C; correct codes at typical, fast and fast_cold; the MSB step moving the plates by 0.05 LSB in
the last 0.2 ns before latch 2 fires at fast_cold. At fast_cold the preamplifier's integration moves
the plates by up to 0.78 LSB for latch 2, depending on the DAC state. That disturbance is part of
each latch's threshold as the mismatch bench measures it, and of the staircase. No mismatch run,
staircase or spectrum was part of the review.

Withdrawn change: the hold circuit's own branch of VREF
--------------------------------------------------------

To end the integrator stalls at node VREF (failure note on the stall at VREF), the hold circuit of
each bootswitch (XMUNDERPROTECT, XMUNDERSTACK, XMKICKDOWN, XMHOLDREFP and XMLINKONP) was moved to a
node HOLD_SUPPLY, fed from VREF through an rppd resistor of 1.16 kΩ and held by a 1.02 pF
cap_cmim to VSS. The project's rows at their corners held with it (boost_track_time 4.86 µs,
switch_ron 18.7 Ω and switch_stress 1.575 V at fast, hold_droop 0.0696 LSB at fast, sfdr 77.06 and
78.24 dB at typical, -40 and 125 C). A whole staircase at typical still stalled in three of its first
six decks, so the change did not remove the stalls, and it was withdrawn. One reviewer, who had only
the specification, the plan, a description of the change and the bootswitch netlists before and after
it, simulated it at the same time on whole-converter and block decks, each run before and after the
change on the same deck.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - HR1
     - Full-scale input (INP 0.975 V, INN 0.025 V), whole converter at RELTOL 1e-4, fast and
       fast_cold. With HOLD_SUPPLY filtered it no longer falls with the VREF pin (0.87 V) at the
       MSB step, while UNDER_STACK is still pulled down by the plate step. XMUNDERSTACK and the gate of
       XMUNDERPROTECT went from 1.300 V to 1.327 V (fast) and 1.337 V (fast_cold), XMUNDERPULL from
       1.299 to 1.336 V and XMLINKONP to 1.322 V, against the 1.32 V limit. The same runs show, with or
       without the change, XMSWITCH at 1.384 to 1.395 V from input to gate and XMDUMMY at 1.322 to
       1.328 V before the change.
     - low
     - change withdrawn. The excess on XMSWITCH before the change is the case of CR1, and XMDUMMY at
       up to 1.328 V is added to it.
     - pending (review_switch_gate_step)
   * - HR2
     - The change was said to keep the kick's charge off the drivers' reference. XRHOLD is the only
       way out of HOLD_SUPPLY, so the charge still reaches the VREF pin, 5 to 7 ns after the sampling
       edge instead of about 1 ns, during the first integration (+0.89 mV on VREF at 2 ns at fast). The
       common-mode drift of the plates in hold doubled (0.78 to 1.68 mV at fast), with no differential
       effect found.
     - none
     - change withdrawn
     - this record

The reviewer also found that the project's hold_droop bench, at RELTOL 1e-3, reads 0.0548 LSB
before and 0.0696 LSB after the change, while the same decks at RELTOL 1e-4 give 0.0203 and 0.0188
LSB, so the bench's numerical error is about 0.03 to 0.05 LSB against its 0.1 LSB limit and it reads
high. At ff, 1.08 V and 125 C, which the specification allows, the underdrive reaches only about
-31 mV, and the block's differential droop there was 0.066 LSB before the change. Cases that did not
fail, before and after: the underdrive level at typical, slow, fast, fast with wcs passives,
fast_cold and ss at 1.32 V and -40 C (-58 to -247 mV, within 0.7 mV of each other), the hold droop of
the block (0.0005 to 0.034 LSB), a reference stepped by 50 mV in hold, the first conversion after
power-up, and codes and conversion times at fast and fast_cold. The reviewer did not run the
sample_hold, staircase, conversion, mismatch, boost_hold or power benches, the sf and fs corners, a
negative full-scale input, or the layout.

Review of the latch change
--------------------------

The latch's precharge devices XMR1 and XMR2 took their gates from EN instead of RSTB, so that A and
B stay at VDD until the latch is enabled instead of floating from the sampling edge (failure note on
latch nodes floating before the enable). One reviewer, who had only the specification, the plan, a
description of the change and the latch netlists before and after it, ran the same decks before and
after it at RELTOL 1e-4 and found no fault.

.. list-table::
   :header-rows: 1
   :widths: 50 25 12 13

   * - case
     - deck, corner
     - before
     - after
   * - quantizer, wrong and missing decisions
     - quantizer bench, slow
     - 0 and 0
     - 0 and 0
   * - quantizer, latch 10 decision time at 0.03 V and 0.5 V common mode
     - quantizer bench, slow
     - 45.065, 67.809 ns
     - 45.170, 67.876 ns
   * - conversion time, input +0.3 LSB
     - converter, ss, 1.08 V, 125 C
     - 47.405 ns
     - 47.531 ns
   * - conversion times, periods 1 and 2
     - converter, fast
     - 27.772, 28.917 ns
     - 27.848, 28.993 ns
   * - reset residue (XP - XN when PRE falls, over 4)
     - converter, fast and ss 1.08 V 125 C
     - 0.0430, 0.0459 LSB
     - 0.0429, 0.0457 LSB
   * - top-plate step over an EN edge, worst latch
     - converter, fast
     - 982 µV
     - 926 µV
   * - charge through XMR1 and XMR2 at each EN edge
     - converter, fast
     - -0.005 fC
     - -1.26 to -1.32 fC
   * - A and B while waiting for EN (latch 10 waits 26 ns at fast, 45 ns at ss 125 C)
     - converter, fast and ss 1.08 V 125 C
     - 7 to 26 mV above VDD
     - within 1.6 mV below VDD
   * - converter power
     - converter, fast
     - 229.29 µW
     - 230.02 µW

Codes were identical in every converter run, including the first conversion after the supply ramp.
The charge at the EN edge is the turn-off charge of XMR, equal on both sides, and no current flows
through XMR while FIRE is high. Each decision is 10 to 14 ps slower. Because A and B sat above VDD
while floating, the reviewer read the change's benefit as a better-conditioned simulation, not a fix
to the silicon. The reviewer did not run typical or fast_cold, the conversion, latch_division,
mismatch or staircase benches, slow at -40 C on the whole converter, power-up with CLK held for long,
or the layout, and did not try to reproduce the false decisions or stalls at RELTOL 1e-3.
