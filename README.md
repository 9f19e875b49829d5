# foysar

foysar is a 10-bit, 10 MS/s differential SAR converter hard macro for IHP SG13G2, the
column-group converter of an automotive image sensor. It is built from sg13_lv devices only and
runs from 1.08 to 1.32 V and from -40 to 125 C. The input is sampled on the top plates of two
binary-weighted cap_cmim arrays by bootstrapped NMOS switches, and the arrays switch
monotonically, one bottom plate of the side that compared higher falling from VREF to VSS after
each decision.

The quantizer sets foysar apart. One dynamic integrating preamplifier with a PMOS input pair is
shared by ten regenerative latches. Latch k takes decision k, holds it until the next track phase,
and drives bit k of both arrays through its own pair of inverter drivers, so the latch is both the
data register and the DAC driver. When latch k has decided, a gate on its own latch nodes gives
ready, which resets the preamplifier and, after an RC delay whose resistor is chosen for each bit,
enables latch k+1. A cross-coupled
NMOS pair makes the preamplifier regenerate, and an equaliser clears its outputs in reset. There is
no synthesised logic anywhere in the macro. In hold the gates of the off sampling switches are
kicked below VSS, so they leak little into the plate that falls at the first step.

```
 INP --[bootswitch]--+-- TOPP --+------------------+
 INN --[dummy off]---+          |                  |
               [dac P: 256..1 + 1]<--[drivers P]<--+
                                |                  |
                            [preamp]==XP/XN==>[latch 1..10]--D[9:0]
                                |                  |    ^
               [dac N: 256..1 + 1]<--[drivers N]<--+    |
 INP --[dummy off]---+          |                  [ready 1..10]--DONE
 INN --[bootswitch]--+-- TOPN --+                       ^
 CLK --[clkbuf]--(track phase to the switches and latches, START to the ready chain)
```

## Results

No figure below comes from an extracted layout or from the model. Each names its run. `CI` is a
`make check` of commit 8aa4c03 in a clean clone with an empty HOME on this 8-core machine, which
ended `SIGNOFF OPEN` for both configurations in 95 minutes (5,711 s). `sim` is a `signoff sim` run of the
committed bench. Both simulate the schematic (leaf cells as xschem netlists with estimated wire
loads). The table of the last `signoff run` is `build/signoff/foysar/spec/table.md`.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| staircase_typical | 2 LSB | 0.508 LSB | typical | CI | met |
| staircase | 4 LSB | 0.508 (typical), 0.577 (slow), 0.527 (fast), 0.807 LSB (fast_cold) | every corner | CI | met |
| conversion_time | 60 ns | 49.6 ns at -40 C, 50.4 ns at 125 C | slow | CI | met |
| conversion_time_stretch | 40 ns | 50.4 ns | slow | CI | missed (stretch, gates nothing) |
| threshold_spread | 2 LSB | 0.45 to 0.91 LSB at each of typical, slow and fast, bounds from brackets of at most 0.5 LSB | typical, slow, fast, 20 samples each | CI | met |
| sfdr | 66 dB | 72.4 dB (fast, -40 C) to 83.5 dB (slow, -40 C) | typical, slow, fast at -40 and 125 C | CI | met |
| sndr | 58 dB | none | | the model is not built | open |
| power | 250 µW | 177.5 µW | typical | CI | met |
| model_agreement | 1 LSB | none | | the model is not built | open |

The typical staircase has 523.7 codes a volt, a full scale of 1.955 V peak to peak, and its slowest
conversion takes 33.4 ns. The full scale is 1.958, 1.952 and 1.952 V at slow, fast and fast_cold.
The thresholds of the mismatch bench come from decisions (design review, DR16). CI brackets each
one to 0.5 LSB or less, starting with steps of 0.45 LSB, and bounds the spread from the brackets'
outer ends, so the figure can only read high. At 0.08 LSB the same search agreed with direct
decisions at the found threshold ±0.05 LSB for every latch at typical (samples 1 and 2, before the
switch and equaliser changes and before the search's first step became 0.45 LSB) and at fast
(sample 1). The mean of the ten thresholds, the untrimmed offset, has an rms over the 20 samples of
1.28 LSB at typical, 0.86 at slow and 2.72 at fast (CI).

The project's own rows hold the plan's block budgets and the cases of the design review. All
figures are from CI.

| row | limit | figure | where | status |
|---|---|---|---|---|
| preamp_gain_latch1, _latch10 | at least 6 | 55.7 (fast, latch 10) to 200.9 (fast, latch 1) | every corner | met |
| latch_load_balance | 0.1 fF | 0.0043 fF at most | every corner | met |
| quantizer_wrong, _missing | 0 | 0 and 0 | every corner | met |
| reset_residue | 0.1 LSB | 0.043 LSB | fast | met |
| latch_offset_division | at least 13 | at least 51 (the shift stayed within the 0.1 LSB bisection; 1,244 when bisected to 0.005 LSB in a sim run before the latch change) | fast | met |
| settle_error | 0.25 LSB | 0.0209 (typical), 0.0065 (slow), 0.0602 (fast), 0.0397 LSB (fast_cold), settling bench at RELTOL 1e-4 | every corner | met |
| driver_settling | 0.6 ns | 1.00 to 1.36 ns | every corner | open |
| hold_droop | 0.1 LSB | 0.056 LSB | fast | met |
| topplate_hd3 | -72 dBc | -104.6 dBc (slow) at worst | typical, slow, fast | met |
| boost_track_time | 1 µs | 4.82 µs | fast | met |
| switch_ron | 30 Ω | 18.7 Ω | fast | met |
| switch_stress | 1.32 V | 1.573 V for about 60 ps | fast | open |

The settle_error row reads the settling bench, three conversions with large early steps at RELTOL
1e-4. Read from the staircase at RELTOL 1e-3 it had been 0.342 LSB at typical, because the plates'
tails there carry about 0.1 LSB of integration error. At RELTOL 1e-4 the estimate agreed with a
direct comparison against fully settled plates within 0.005 LSB (failure note on the settling
estimate; design review, DR23). The hold_droop bench also runs at RELTOL 1e-3 and reads high by
0.03 to 0.05 LSB (0.0203 LSB at 1e-4 in a review run).

The quantizer is drawn (doc/layout.md) and signed off alone by `signoff/quantizer.toml`: zero DRC
errors and an LVS match, 58,884 µm² (the clean-clone `make check` of commit 8aa4c03). In the same
run the quantizer bench on the extracted netlist decided all 40 decisions right at typical, fast and
fast_cold, but missed 10 and took 8 wrong at slow, because the drawn wiring still makes each
decision step about 1.9 times the schematic's there. The converter benches therefore still simulate
the quantizer's schematic with estimated wire loads: on the extracted quantizer the slow corner would
miss conversions that meet the staircase and conversion_time rows on the schematic, and the
specification fails a row once met when it is missed.

Every open row is listed with its reason in `signoff/pending`, which also lists the parts not built
yet (the real-number model and its planted fault), the review's open case and the integrator stalls
described below. The planted faults that are built are the boost
capacitor at a fifth of its area, caught by boost_track_time, and the common-centroid gate strap
crossed to the wrong input, caught by LVS (both in CI).

![staircase at typical](doc/staircase_typical.png)


## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VREF | input | 1.0 V reference, supplies the DAC drivers |
| INP, INN | input | differential input, 0.5 V common mode, 2 Vpp differential full scale |
| CLK | input | sample clock, high to track, the falling edge samples |
| D[9:0] | output | offset-binary code, D[9] is the first decision, 1 when INP was higher |
| DONE | output | rises after D[0] is valid, low while tracking |

D and DONE hold until CLK rises. A conversion that has not finished when CLK rises is abandoned
and its undecided bits read 0. The boost capacitors charge while CLK is low, so the first
conversion after power-up is invalid.

## Building and signing off

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice,
Magic, Python 3 with NumPy and pytest, a Python with the klayout module (`$PYTHON_EXE`), and
`signoff`, the project's sign-off command. `signoff` runs the benches at the typical, slow, fast and
fast_cold corners and holds every figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is printed after every run.

| command | what it does |
|---|---|
| `make staircase` | netlists the schematics, runs the 64-level staircase at the typical corner and prints its codes |
| `make check` | netlists, draws the quantizer, runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/`, side by side |
| `make layout` | draws the quantizer with Magic into `build/layout/quantizer.gds` |
| `make crossings` | each block's shortest bench at the corners that cross the locked ones, outside CI |
| `make threshold-check` | the threshold search at 0.08 LSB against direct decisions, two samples at typical and at fast, outside CI |

`.ci/run` installs what the project uses and calls `make check`. Netlists, GDS and every run stay
under `build/` and are never committed. `make plots` redraws `doc/staircase_typical.png` from the
last typical staircase run, and `make layout-plot` redraws `doc/quantizer_layout.png`. The command
benches run their decks on every core when run alone and one at a time under `make check`
(`FOYSAR_WORKERS`).

| folder | contents |
|---|---|
| `xschem/` | leaf cells: clkbuf, bootswitch, dac, driver, preamp, latch, ready |
| `spice/` | `quantizer.spice` and `foysar.spice` above the leaf cells, and `wires/`, the estimated wire loads of each block |
| `layout/` | the Magic script that draws the quantizer, and the GDS fix-up it needs |
| `benches/` | ngspice decks and the command benches that run several decks |
| `tools/` | measurement code: waveform reading, least-squares fit, coherent FFT, threshold and bracket search, settling estimate, offsets |
| `signoff/` | the locked limits, the configurations `foysar.toml` and `quantizer.toml`, and the open items in `pending` |
| `studies/` | the configuration of the runs outside CI: crossed corners, checks of the threshold search and of the settling estimate, offset studies |
| `doc/` | the design review, the datasheet, the layout, and the notes on design failures met |

## Simulation cost

A conversion of the whole converter takes about 1,000 to 1,500 time points at RELTOL 1e-3 (CI, 976
at typical, 1,024 at slow, 1,000 at fast and 1,484 at fast_cold, stalled runs included). A time
point costs about 45 ms, alone or with every core busy, 88% of it in the device equations (about
700 PSP 103 transistors at 4.7 Newton iterations a point; sim, a deck of three periods at typical).
The figures below are from CI unless marked sim.

| bench | runs in `make check` | CPU-minutes of one run |
|---|---|---|
| staircase (four decks, one at a time) | 5 | 48.7 (fast) to 73.8 (fast_cold) |
| mismatch (one converter conversion, then 2 or 3 harness rounds) | 60 | 2.5 to 6.2, 213 in all |
| conversion (one first decision a round, then 3 conversions) | 2 | 7.4 and 10.0 |
| latch_division | 1 | 14.8 |
| settling (four conversions at RELTOL 1e-4) | 4 | 6.5 to 7.2 minutes of analysis |
| sample_hold (RELTOL 1e-5, full amplitude) | 6 | about 6 (sim, typical) |
| quantizer, boost_hold and the other block benches | 4 each, or 1 to 3 | under 6 each |

Under `make check` the two configurations run side by side, `signoff/foysar.toml` with one bench per
core and `signoff/quantizer.toml` with two runs at a time, so at most ten ngspice processes share the
8 cores. The clean-clone `make check` of commit 8aa4c03 took 95 minutes, against 94 for commit
222b767 before it, within CI's 120 and far from the 45 minutes aimed at; CI's own run of commit
b88b6b7 did not finish within its 120 minutes. The mismatch bench took 213
CPU-minutes in place of about 240, since its search now starts with steps of 0.45 LSB and takes two
such steps before doubling (45 rounds at fast where 59 were taken), and the staircase discards four
conversions in place of eight. The stalls ate most of it: 37 stalled deck runs, 7 of them in the slow
staircase and 5 in fast_cold's, which took 73.8 CPU-minutes against 50.5 at typical. Signoff starts
the rows of the locked limits first, so sample_hold, latch_division, the settling bench and the
block benches start after the sixtieth mismatch sample, and the planted fault runs alone at the end.
Nothing was left out to shorten it.

45 minutes cannot be reached this way. About 700 CPU-minutes on 8 cores take at least 88 minutes,
and one staircase, whose decks run one at a time under `make check`, takes 49 to 74 CPU-minutes
alone. Looser tolerances do not help: at RELTOL 1e-3 a whole typical staircase already differs from
RELTOL 1e-4 by one code at 3 of 64 levels (failure note on loose-tolerance codes, pending
loose_tolerance), and trtol 14 gave codes up to 84 away.

Converter decks stall now and then with 'Timestep too small ... trouble with node "vref"' (37 runs
of a deck in that `make check`, 39 and 43 in the two before). Three causes were tried and ruled out:
a separate reference branch for the sampling switches' hold circuit (design review, withdrawn
change), the latch's regenerative nodes floating before its enable, whose fix removed false
decisions at RELTOL 1e-3 but not the stalls, and a node without capacitance, since 10 aF from every
node to ground (cshunt) made four repeatable stalls run through but stalled two of eight decks of a
typical staircase (failure notes on the stall at VREF and on latch nodes floating before the
enable). A stalled staircase deck keeps the conversions it finished and converts only the rest
in a new deck. Any other deck that stalls is run again with wider pivoting, then at RELTOL 1e-4, and
a deck that starts at RELTOL 1e-4 is run again with wider pivoting. Each staircase, conversion,
mismatch and settling run prints its count as stalled_decks.
