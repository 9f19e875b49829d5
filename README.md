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
data register and the DAC driver. When latch k has decided, its ready output resets the
preamplifier and, after an RC delay that covers DAC settling, enables latch k+1. A cross-coupled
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

No figure below comes from an extracted layout or from the model. Each names its run: `sim` is a
`signoff sim` run of the committed bench on the schematic (leaf cells as xschem netlists with
estimated wire loads) on 2026-12-20, at the design of the last commit unless it says otherwise.
`make check` reruns every row, and the table of the last `signoff run` is
`build/signoff/foysar/spec/table.md`. No `make check` of the final commit finished in a clean clone
in this session (see Simulation cost), so no figure here is marked CI.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| staircase_typical | 2 LSB | 0.508 LSB (staircase bench, same decks) | typical | sim, staircase | met |
| staircase | 4 LSB | 0.508 LSB at typical; 0.49 to 0.75 LSB at the other corners before the switch, equaliser and delay changes | every corner | sim, staircase (typical); CI of commit 19a524b | met where run |
| conversion_time | 60 ns | 50.1 ns at -40 C, 50.3 ns at 125 C (45.7 and 47.0 ns before the delay capacitor grew) | slow | unfinished `make check` of commit bd0914b | met |
| conversion_time_stretch | 40 ns | 50.3 ns | slow | as above | missed (stretch, gates nothing) |
| threshold_spread | 2 LSB | 0.06 to 0.19 LSB (typical, samples 1 to 6, 0.08 LSB brackets); 0.25 and 0.39 LSB (fast, samples 1 and 2, bounds from 0.25 LSB brackets) | typical, fast | unfinished `make check` of commit 0c71f66 (typical); sim, mismatch (fast) | met where run |
| sfdr | 66 dB | 72.4 dB (fast, -40 C) to 83.5 dB (slow, -40 C) | typical, slow, fast at -40 and 125 C | sim, sample_hold | met |
| sndr | 58 dB | none | | the model is not built | open |
| power | 250 µW | 178.3 µW | typical | sim, staircase | met |
| model_agreement | 1 LSB | none | | the model is not built | open |

The typical staircase has 523.7 codes a volt, a full scale of 1.955 V peak to peak, and its slowest
conversion takes 31.0 ns. The thresholds of the mismatch bench come from decisions (design review,
DR16). CI brackets each one to 0.5 LSB and bounds the spread from the brackets' outer ends, so the
figure can only read high. At 0.08 LSB the same search agreed with direct decisions at the found
threshold ±0.05 LSB for every latch at typical (samples 1 and 2, before the switch and equaliser
changes) and at fast (sample 1).

The project's own rows hold the plan's block budgets and the cases of the design review.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| preamp_gain_latch1, _latch10 | at least 6 | 53.7 to 203 | every corner | sim, preamp_gain | met |
| latch_load_balance | 0.1 fF | 0.0086 fF at most | every corner | sim, latch_load | met |
| quantizer_wrong, _missing | 0 | 0 and 0 | every corner | sim, quantizer | met |
| reset_residue | 0.1 LSB | 0.049 LSB | fast | sim, reset_residue | met |
| latch_offset_division | at least 13 | 1,244 (bisected to 0.005 LSB; CI bisects to 0.02 LSB and prints at least 256) | fast | sim, latch_division | met |
| settle_error | 0.25 LSB | 0.055 LSB (typical staircase); 0.016 (fast) and 0.067 LSB (fast_cold) in the settling bench | every corner | sim, staircase and settling, read again with the final 0.2 ns estimate | met where run |
| driver_settling | 0.6 ns | 1.00 to 1.38 ns | every corner | sim, driver_settling | open |
| hold_droop | 0.1 LSB | 0.054 LSB | fast | sim, hold_droop | met |
| topplate_hd3 | -72 dBc | -104.4 dBc (slow) at worst, before the switch change | typical, slow, fast | CI of commit 19a524b | not rerun |
| boost_track_time | 1 µs | 4.82 µs | fast | sim, boost_hold | met |
| switch_ron | 30 Ω | 18.7 Ω | fast | sim, boost_hold | met |
| switch_stress | 1.32 V | 1.573 V for about 60 ps | fast | sim, boost_hold | open |

The quantizer is drawn (doc/layout.md) and signed off alone by `signoff/quantizer.toml`: zero DRC
errors and an LVS match, 39,894 µm² (the unfinished clean-clone `make check` of commit bd0914b).
In the same run the quantizer bench on the extracted netlist decided all 40 decisions right at
typical, fast and fast_cold, but missed 14 and took 12 wrong at slow, because the drawn wiring
doubles each decision step. The converter benches therefore still simulate the quantizer's
schematic with estimated wire loads.

Every open row is listed with its reason in `signoff/pending`, which also lists the parts not built
yet (the real-number model and its planted fault), the review's open case and the crossed corner
that fails. The planted faults that are built are the boost capacitor at a fifth of its area, caught
by boost_track_time, and the common-centroid gate strap crossed to the wrong input, caught by LVS.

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

A conversion of the whole converter takes about 960 time points at RELTOL 1e-3 (sim, typical
staircase), and with eight benches sharing the eight cores each time point costs about 50 ms, twice
what it costs alone. CPU figures below are from runs on this 8-core machine with it fully loaded.

| bench | runs in `make check` | CPU-minutes of one run | measured at |
|---|---|---|---|
| staircase (one deck of 65 conversions under `make check`) | 5 | about 55 | typical, 7 minutes a deck of 9 conversions |
| mismatch (one converter conversion, then 2 to 4 harness rounds) | 60 | 2.8 to 7.0 | typical, clean-clone run of bd0914b |
| sample_hold (RELTOL 1e-5, full amplitude) | 6 | about 15 alone | from the runs at both amplitudes |
| quantizer, on the schematic and extracted | 4 and 4 | 6 and about 15 | typical |
| conversion (one first decision a round, then 3 conversions) | 2 | not measured since the change | |
| latch_division, reset_residue, hold_droop, boost_hold, topplate_charge | 1, 1, 1, 1 and 3 | about 18, 5, 3, 4 and 2 | fast |

The clean-clone `make check` of commit 0c71f66 was stopped after 28 minutes, when its staircases
had finished three of eight decks each and 6 of 60 mismatch samples had finished. Its pace gave an
estimate above 120 minutes for the whole run, because the threshold search took 6 to 9 rounds a
sample at 0.08 LSB. The next commits cut the search to 0.5 LSB brackets from a centre found by one
conversion, run each staircase as one deck under `make check`, take the half-amplitude
sample-and-hold record out of CI (`sample_hold_half` in the studies) and run the two
configurations side by side. The estimate is then about 95 to 100 minutes on 8 cores, more than
the 45 minutes aimed at. A clean-clone `make check` of commit bd0914b (the later commits change
documents, a pending reason and the order of the benches in `signoff/foysar.toml`) was started
but had not finished when this session ended, so no CI wall time can be given yet. After 25
minutes its tests had passed, `signoff/quantizer.toml` had ended `SIGNOFF OPEN` (DRC, LVS and the
strap fault passed, the slow corner's decisions open), and its first mismatch samples had taken 2
to 4 rounds and 2.8 to 7.0 CPU-minutes each. Later commits list the mismatch bench last in
`signoff/foysar.toml`, so that signoff starts the long runs first.
