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
preamplifier and, after a delay that covers DAC settling, enables latch k+1. There is no
synthesised logic anywhere in the macro.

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

Every figure below comes from the schematic (leaf cells as xschem netlists with estimated wire
loads); nothing is drawn or extracted yet and the model is not built. "CI" marks a figure from the
`make check` run of commit 19a524b in a clean clone on 2026-12-20; the others name the
`signoff sim` run that made them on 2026-12-19. `make check` reruns all of them, and the full
table of the last `signoff run` is `build/signoff/foysar/spec/table.md`.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| staircase_typical | 2 LSB | 0.53 LSB | typical | CI, staircase_schematic | met |
| staircase | 4 LSB | 0.49 (slow), 0.53 (typical), 0.75 (fast), 0.65 LSB (fast_cold) | every corner | CI, staircase | met |
| conversion_time | 60 ns | 45.7 ns at -40 C, 47.0 ns at 125 C | slow | CI, conversion | met |
| conversion_time_stretch | 40 ns | 47.0 ns | slow | CI, conversion | missed (stretch, gates nothing) |
| threshold_spread | 2 LSB | 1.10 LSB, worst of 60 samples (fast, sample 19) | typical, slow, fast | CI, mismatch | met |
| sfdr | 66 dB | 69.9 dB (fast, 125 C) to 85.6 dB | typical, slow, fast at -40 and 125 C | CI, sample_hold | met |
| sndr | 58 dB | none | | the model is not built | open |
| power | 250 µW | 175.1 µW | typical | CI, staircase | met |
| model_agreement | 1 LSB | none | | the model is not built | open |

The project's own rows hold the plan's block budgets and the cases of the design review.

| row | limit | figure | where | run | status |
|---|---|---|---|---|---|
| preamp_gain_latch1, _latch10 | at least 6 | 55.6 to 207 | every corner | `preamp_gain` | met |
| latch_load_balance | 0.1 fF | 0.0086 fF at most | every corner | `latch_load` | met |
| quantizer_wrong, _missing | 0 | 0 and 0 | every corner | `quantizer` | met |
| driver_settling | 0.6 ns | 1.00 to 1.36 ns | every corner | `driver_settling` | open |
| hold_droop | 0.1 LSB | 0.80 LSB | fast | `hold_droop --corner fast` | open |
| topplate_hd3 | -72 dBc | -104.4 dBc (slow) at worst | typical, slow, fast | CI, topplate_charge | met |
| boost_track_time | 1 µs | 5.91 µs | fast | `boost_hold --corner fast` | met |
| switch_ron | 30 Ω | 18.2 Ω | fast | `boost_hold --corner fast` | met |
| switch_stress | 1.32 V | 1.61 V for about 30 ps | fast | `boost_hold --corner fast` | open |

Every open row is listed with its reason in `signoff/pending`, which also lists the parts not built
yet: the real-number model, the quantizer layout and the three planted faults.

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
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. `signoff` runs the
benches at the typical, slow, fast and fast_cold corners and holds every figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which is printed after every run.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make staircase` | netlists the schematics, runs the 64-level staircase at the typical corner and prints its codes |
| `make check` | netlists, runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the project uses and calls `make check`. The netlists under
`build/netlist` are made from the schematics by xschem and are never committed. `make plots`
redraws `doc/staircase_typical.png` from the last typical staircase run with
`tools/plot_staircase.py`, which needs matplotlib.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: clkbuf, bootswitch, dac, driver, preamp, latch, ready |
| `spice/` | `quantizer.spice` and `foysar.spice` above the leaf cells, and `wires/`, the estimated wire loads of each block |
| `benches/` | ngspice decks and the command benches that run several decks |
| `tools/` | measurement code: waveform reading, least-squares fit, coherent FFT, threshold search |
| `signoff/` | the locked limits, the configuration `foysar.toml` and the open items in `pending` |
| `doc/` | the design review table and the notes on design failures met |

## Simulation cost

A conversion of the whole converter takes 950 to 1,040 time points at RELTOL 1e-3 (CI, staircase),
of which about 100 fall in each decision, and about 45 CPU-seconds. The converter benches run at RELTOL 1e-3,
which gave the same codes as 1e-4 in less than half the time, and repeat a deck once at 1e-4 where
the integrator stalls. CPU figures are user time of `signoff sim` runs on this 8-core machine, taken
while other benches shared it.

| bench | runs in `make check` | CPU-minutes of one run | measured at |
|---|---|---|---|
| staircase (8 decks of 9 conversions) | 4 | 54 to 60 | every corner, CI |
| staircase_schematic | 1 | 54 | typical, same decks |
| conversion (4 search rounds of 8 first decisions, then 3 conversions) | 2 | 27 | slow, -40 C |
| mismatch (two probe runs, a second pair where the shared offset is large) | 60 | 2.3 | typical, mean of 20 samples |
| sample_hold (RELTOL 1e-5, full and half amplitude) | 6 | 14 | typical, -40 C and 125 C |
| quantizer (40 decisions, about 225 time points each at RELTOL 1e-4) | 4 | 6 | typical |
| hold_droop | 1 | 2.5 | fast |
| topplate_charge | 3 | 1.5 | typical |
| driver_settling, latch_load | 4 each | under 0.2 | typical |
| preamp_gain, boost_hold | 4 and 1 | not measured | |

The whole of `make check` needs about 600 CPU-minutes, 82 minutes of wall time in the clean-clone
run of commit 19a524b, which is more than the 55
minutes the plan allowed. The mismatch bench also takes more than its 1.5 CPU-minutes a sample.

The clean-clone run of commit 19a524b ended `SIGNOFF OPEN`: 14 of 19 rows met, and the five that
failed (sndr, model_agreement, driver_settling, hold_droop, switch_stress) are each in
`signoff/pending`.
