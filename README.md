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

RESULTS_TABLE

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

CPU_TABLE
