# Quantizer layout

The quantizer (preamplifier, ten latches and ten ready cells) is drawn by one Magic Tcl script,
layout/quantizer.tcl, from the kit's device generators. The DAC drivers and the rest of the
converter stay schematic. `make layout` runs the script in batch and writes
build/layout/quantizer.gds, and `make layout-plot` draws doc/quantizer_layout.png from it.

![preamplifier, latch 1 and ready cell 1](quantizer_layout.png)

## Floorplan

The cells stand in one row on a common baseline: the preamplifier, then latch k and ready cell k
side by side for k from 1 to 10. The Metal5 buses cross the cells low down, under the ready cells'
capacitors, and meet the cells' port trunks through Via4.

| cell | copies | size (µm) | rows, from the bottom |
|---|---|---|---|
| preamp | 1 | 24.7 × 64.2 | NMOS (resets, cross pair, equaliser, IDLE buffer), PMOS (tail, START and IDLE buffer), two PMOS rows of the input pair |
| latch | 10 | 33.0 × 39.5 | NMOS core (input pair, switches, hold and tail devices), NMOS output and ready logic, PMOS core, PMOS output and ready logic |
| ready | 10 | 24.6 × 30.5 | NMOS, PMOS, delay resistor and capacitor |
| quantizer | 1 | 619.5 × 63.9 | all of the above |

The sizes are those drawn with the 4 µm delay capacitor and the 2 µm equaliser. With the 4.5 µm
capacitor and the 4 µm equaliser the quantizer covers 39,894 µm².

## Wiring

Every cell is built from rows of generated devices, each with its own guard ring. NMOS gates face up
and PMOS gates face down, and each row has a channel of Metal3 tracks below and above it. Metal2
stubs take each drain, source, gate and bulk rail to a track of its net, and Metal4 trunks join the
tracks of one net across channels. A trunk stands over the middle of its net's stubs, wherever no
other trunk runs at the same height, and a port's trunk continues down to its bus. Tracks whose
extents do not overlap share a channel row.

| layer | use |
|---|---|
| Metal1 | device contacts, and the bulk rail along the guard rings of each row |
| Metal2 | vertical stubs from the devices into the channels, resistor links |
| Metal3 | horizontal tracks in the channels |
| Metal4 | vertical trunks, one per net and cell, and the capacitor's drops |
| Metal5 | buses and pins of the assembly, and the capacitor's bottom plate |
| TopMetal1 | the capacitor's top plate and its lead to Via4 |

The buses, from the bottom up, are the pins, VDD, RST, RDYB1 to RDYB10, the enable chain (START, EN2
to EN10) and IDLE, 1.2 µm apart, then VSS, XP, VSS, XN and VSS, 1.8 µm apart. Every port is labelled
on Metal5 in the top cell. The bench's probes XP, XN, IDLE, EN2 to EN10 and RDYB1 to RDYB10 are
labelled there too.

## Matching

The input pair XMP1 and XMP2 is a two-by-two common centroid of 30 µm units (three fingers of
10 µm), A B in one row and B A in the row above, with a shorted 10 µm dummy at each end of both
rows. The cross pair XMC1 and XMC2 is interleaved A B B A in 6 µm units. Each latch's input pair
XMI1 and XMI2 is interleaved A B B A in 1 µm units.

XP and XN run between VSS shields on Metal5 and meet the preamplifier and every latch at a pair of
trunks 1 µm apart, so both buses have equal length and equal neighbours. Inside the preamplifier and
each latch the two trunks have equal length over the middle of their devices, with no other trunk
within 3 µm, and in every channel the two nets' tracks have equal extent between three VSS shield
tracks.

## Kit workarounds

| item | reason |
|---|---|
| every MOS device is generated with set_y_to_guard 0.55 | with one gate contact the guard ring's pSD comes within 0.3 µm of the gate |
| devices under 0.7 µm wide or with l of 0.5 µm or more are generated without vias, and the script adds Via1 beside their contacts | the generator's vias there break the Metal1 and Metal2 spacing rules |
| the 100 µm rppd is ten straight 10 µm segments in series | the generator's snake fails the Rppd rules at its last bend |
| layout/extblock.py adds EXTBlock (111/0) over each group of rppd segments | Magic does not write it |
| the capacitor's top plate is led out on TopMetal1 to a Via5 and Via4 stack | its bottom plate covers the Metal5 under it |

The ten rppd segments are extracted as ten devices, each with its own contact resistance, where the
schematic has one. LVS merges them.

## Equaliser and delay capacitor

The preamplifier carries the NMOS equaliser XMEQ between XP and XN, gate on PRE, w=4 µm and
l=0.13 µm, and each ready cell's delay capacitor is 4.5 µm square. Both sizes are set once at the
top of the script and must follow the schematics.

## Sign-off

signoff/quantizer.toml signs the quantizer off alone, on the corners of the converter. Its schematic,
build/netlist/quantizer.spice, is made by `make netlists` from spice/quantizer.spice without the
estimated wire loads, followed by the preamplifier, latch and ready netlists. The bench's DAC drivers
come in as a SPICE include, so they stay schematic.

| check | result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match |
| area | 39,894 µm² |
| planted fault (centroid strap crossed to TOPN) | caught by LVS |

The quantizer bench on the extracted netlist, 40 decisions a corner, in the clean-clone `make check`
of commit 222b767 (the latch's precharge held until its enable):

| corner | wrong | missing | first decision | last decision, +1 mV at 0.5 V | VDD power |
|---|---|---|---|---|---|
| typical | 1 | 1 | 4.11 ns | latch 9 at 62.2 ns | 248 µW |
| slow | 13 | 15 | 8.44 ns | latch 5 at 61.9 ns | 142 µW |
| fast | 0 | 0 | 3.21 ns | 54.0 ns | 345 µW |
| fast_cold | 0 | 0 | 2.45 ns | 45.9 ns | 294 µW |

On the schematic at typical the same bench decides first at 1.81 ns and last at 32.8 ns with 110 µW.
The wiring of the drawn cells doubles each decision step, and at slow only latches 1 to 5 decide
within the 69 ns window, so the slow corner fails. At typical, in the clean-clone run of commit
f40012e before the latch change, latch 9 decided at 59.6 ns and latch 10 at 66.6 ns. With the change
latch 9 decides at 62.2 ns and latch 10 not within the window. On the drawn wiring each decision step
grew by about 0.3 ns, far more than the 10 to 14 ps that the change costs on the schematic, and this
has not been looked into.
