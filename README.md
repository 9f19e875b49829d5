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

The converter benches simulate the extracted quantizer (Magic, capacitance only) with the rest of
the converter on its schematic, and no figure comes from the model, which is not built. Each figure
names its run and says where it comes from. `CI` is the whole `.ci/run` of commit 70fe395 in a
clean clone with an empty HOME on this 8-core machine, with nothing else running. It ended SIGNOFF
PASS on the quantizer configuration and SIGNOFF OPEN on the converter's, with every failure listed
in `signoff/pending`. `sim` is a `signoff sim` run of the quantizer bench.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| staircase_typical | 2 LSB | 0.531 LSB | typical, schematic | CI | met |
| staircase | 4 LSB | 0.549 (typical), 0.561 (slow), 0.682 (fast), 0.591 LSB (fast_cold) | every corner, extracted quantizer | CI | met |
| conversion_time | 60 ns | 40.5 ns at -40 C, 43.0 ns at 125 C | slow, extracted quantizer | CI | met |
| conversion_time_stretch | 40 ns | 43.0 ns at 125 C | slow, extracted quantizer | CI | missed (stretch, gates nothing) |
| threshold_spread | 2 LSB | 0.45 to 1.79 LSB (1.79 at fast, 1.14 at slow, 0.92 at typical), bounds from brackets of at most 0.5 LSB | typical, slow, fast, 20 samples each, extracted quantizer | CI | met |
| sfdr | 66 dB | 72.4 dB (fast, -40 C) to 83.5 dB (slow, -40 C) | typical, slow, fast at -40 and 125 C, sample-and-hold on its schematic | CI | met |
| sndr | 58 dB | none | | the model is not built | open |
| power | 250 µW | 194.0 µW | typical, extracted quantizer | CI | met |
| model_agreement | 1 LSB | none | | the model is not built | open |

The typical staircase on the extracted quantizer has 522.8 codes a volt, a full scale of 1.959 V
peak to peak, and its slowest conversion takes 29.1 ns (26.5 ns on the bare schematic). The full
scale is 1.961, 1.955 and 1.956 V at slow, fast and fast_cold. The thresholds of the mismatch bench
come from decisions (design review, DR16), each bracketed to 0.5 LSB or less with first steps of
0.45 LSB, and the spread is bounded from the brackets' outer ends, so the figure can only read
high. The mean of the ten thresholds, the untrimmed offset, has an rms over the 20 samples of 0.71
LSB at typical, 0.76 at slow and 0.96 at fast (CI).

The project's own rows hold the plan's block budgets and the cases of the design review. A row
marked schematic runs on the leaf schematics or without the quantizer, and every other row on the
extracted quantizer.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| preamp_gain_latch1, _latch10 | at least 6 | 33.0 (fast, latch 10) to 91.6 (slow, latch 10) | every corner | CI | met |
| latch_load_balance | 0.1 fF | 0.0010 fF at most | every corner, schematic | CI | met |
| quantizer_wrong, _missing | 0 | 0 and 0 | every corner, and slow_fast in the quantizer configuration | CI | met |
| quantizer_area | 15,000 µm² | 8,774 µm² | layout | CI | met |
| reset_residue | 0.1 LSB | 0.0998 LSB | fast | CI | met |
| latch_offset_division | at least 19 | at least 51 (the shift stayed within the 0.1 LSB bisection) | fast, schematic | CI | met |
| settle_error | 0.25 LSB | 0.040 (typical), 0.061 (slow), 0.051 (fast), 0.090 LSB (fast_cold) | every corner | CI | met |
| settle_error_late | 0.04 LSB | 0.010 (typical), 0.023 (slow), 0.009 (fast), 0.013 LSB (fast_cold) | every corner | CI | met |
| driver_settling | 0.6 ns | 1.00 to 1.36 ns | every corner, schematic | CI | open |
| hold_droop | 0.1 LSB | 0.023 LSB | fast | CI | met |
| topplate_hd3 | -72 dBc | -108.8 dBc (slow) at worst | typical, slow, fast | CI | met |
| boost_track_time | 1 µs | 4.82 µs | fast, schematic | CI | met |
| switch_ron | 30 Ω | 18.7 Ω | fast, schematic | CI | met |
| switch_stress | 1.32 V | 1.573 V for about 60 ps | fast, schematic | CI | open |

The latch inputs are 2/0.5 µm, so the offset division must be 19, not 13.

The settle_error row reads the settling bench, three conversions with large early steps at RELTOL
1e-4. Read from the staircase at RELTOL 1e-3 it had been 0.342 LSB at typical, because the plates'
tails there carry about 0.1 LSB of integration error. At RELTOL 1e-4 the estimate agreed with a
direct comparison against fully settled plates within 0.005 LSB (failure note on the settling
estimate; design review, DR23). The hold_droop bench runs at RELTOL 1e-4 too, since at 1e-3 it read
0.129 LSB on the extracted quantizer (failure note on the hold droop at the loose tolerance). The
reset residue meets its row by 0.0002 LSB; it was 0.180 LSB before XP and XN were coupled alike in
the drawing (failure note on unequal coupling of XP and XN).

The quantizer is drawn by hand (doc/layout.md): the preamplifier, ten latches and ten ready cells
with their delay resistors in 8,774 µm², zero DRC errors and an LVS match against its schematic,
and the common-centroid fault caught by LVS (CI). Every converter bench but staircase_schematic
simulates its extracted netlist, and so do the quantizer, preamp_gain and reset_residue benches;
latch_division and latch_load keep the leaf schematics. The preamplifier, latch and ready cells
have no estimated wire loads any more. XP and XN carry 62.4 and 62.5 fF of wiring, above the 40 fF
aimed at (pending quantizer_wiring), and no internal node of a latch or ready cell carries more than
4.99 fF.

The decision chain was rebuilt on the schematic before it was drawn (design review, after the
drawing). Each latch reads its own nodes for ready, takes the pin D from a buffer of P, and parks
its input drains and tail node the same way in every state, and each ready cell's delay resistor
is chosen for its bit (50 µm for bit 1, 45 µm for bits 2 to 4, 42 µm for bits 5 to 9, 10 µm for
latch 10, which gives DONE). The latch has 36 devices and the ready cell 7 (39 and 16 before), 583
in the converter's schematic against 703. At slow and 0.5 V common mode latch 10 decides 58.7 ns
after START on the extracted quantizer and 47.7 ns on the bare schematic, a step of 6.06 and 4.95
ns, so a drawn step takes 1.23 times a bare one (sim). The delays must outlast the preamplifier's
reset kick, so the step is above the 4 ns aimed at (pending chain_step).

Each block's shortest bench also ran once on the drawn chain at seven corners that cross process,
supply, temperature and passives (`make crossings`, outside CI; design review, crossed corners).
Every row held there as at the locked corners, apart from driver_settling and switch_stress, which
are open everywhere, and two settling rows. With slow transistors and both passives at their low
end (slow_short_delay), the ready delays are a third shorter than at slow and the plates are 0.2 to
0.7 LSB from settled when latches 2 to 10 fire. At slow_hot one enable reads 0.0445 LSB against the
0.04 of settle_error_late. Both are listed in `signoff/pending`.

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
last typical staircase run, and `make layout-plot` redraws `doc/quantizer_layout.png` and
`doc/quantizer_slice.png`. The command
benches run their decks on every core when run alone and one at a time under `make check`
(`FOYSAR_WORKERS`).

| folder | contents |
|---|---|
| `xschem/` | leaf cells: clkbuf, bootswitch, dac, driver, preamp, latch, ready |
| `spice/` | `quantizer.spice` and `foysar.spice` above the leaf cells, and `wires/`, the estimated wire loads of the blocks that are not drawn |
| `layout/` | the Magic scripts of the preamplifier, latch and ready cells and of the quantizer that places them, and the GDS fix-up they need |
| `benches/` | ngspice decks and the command benches that run several decks |
| `tools/` | measurement code: waveform reading, least-squares fit, coherent FFT, threshold and bracket search, settling estimate, offsets |
| `signoff/` | the locked limits, the configurations `foysar.toml` and `quantizer.toml`, and the open items in `pending` |
| `studies/` | the configuration of the runs outside CI: crossed corners, checks of the threshold search and of the settling estimate, offset studies |
| `doc/` | the design review, the datasheet, the layout, and the notes on design failures met |

## Simulation cost

A conversion of the whole converter on the extracted quantizer takes about 810 to 1,180 time points
at RELTOL 1e-3 (CI, 817 at typical, 837 at slow, 809 at fast and 1,181 at fast_cold, stalled runs
included), with 583 PSP 103 transistors in the schematic and 631 evaluated at every point, because
Magic extracts each finger of a multi-finger device as a device of its own. The figures below are
from CI. Where a bench prints its CPU time the table gives it, and otherwise the minutes from the
run's first file to its last, each run being one ngspice process on a core of its own.

| bench | runs in `make check` | minutes of one run |
|---|---|---|
| staircase (four decks, one at a time) | 5 | 21.2 (fast) to 28.0 (fast_cold), CPU |
| mismatch (one converter conversion, then 2 or 3 harness rounds) | 60 | 1.1 to 4.3, CPU, 119 for the 60 samples |
| conversion (one first decision a round, then 3 conversions) | 2 | 5.1 (-40 C) and 3.2 (125 C), CPU |
| latch_division | 1 | 3.9, CPU |
| quantizer, in each configuration | 4 and 5 | under 3 each |
| settling, hold_droop, sample_hold and the other block benches | 1 to 6 each | under 7 each |

Under `make check` the two configurations run side by side, `signoff/quantizer.toml` with two runs
at a time and `signoff/foysar.toml` on the remaining cores, so no more ngspice processes run than
there are cores. The whole `.ci/run` of commit 70fe395 took 51 minutes 27 seconds. The run of
commit 270ca58, which differs only in the hold_droop bench's tolerance, took 52 minutes 9 seconds,
gave the same figure in every other row and failed on hold_droop (0.129 LSB at RELTOL 1e-3).

Converter decks stall now and then with 'Timestep too small ... trouble with node "vref"' (17 of
the staircase decks and no conversion deck in CI). The cause is Newton divergence
inside PSP 103, which has no voltage limiting, retried by ngspice from the NaN iterate (design
review, DR30, and the failure note on the stall at VREF). A stalled staircase deck keeps the
conversions it finished and converts only the rest in a new deck. Any other deck that stalls is run
again with wider pivoting, then at RELTOL 1e-4, and a deck that starts at RELTOL 1e-4 is run again
with wider pivoting. Each staircase, conversion,
mismatch and settling run prints its count as stalled_decks.
