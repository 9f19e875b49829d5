# Quantizer layout

The quantizer (preamplifier, ten latches and ten ready cells) is drawn by one Magic Tcl script,
layout/quantizer.tcl, from the kit's device generators. The DAC drivers and the rest of the
converter stay schematic. `make layout` runs the script in batch and writes
build/layout/quantizer.gds, and `make layout-plot` draws doc/quantizer_layout.png from it.

![preamplifier, latch 1 and ready cell 1](quantizer_layout.png)

The drawing is that of the previous decision chain (latch of 39 devices, ready cell of 16 with its
own resistor). Its schematic is kept as layout/quantizer_drawn.spice, against which LVS and the
extraction run in `signoff/quantizer.toml`. The converter now uses a leaner chain (latch of 36
devices, ready cell of 7 with a resistor per bit in the quantizer), which is not drawn yet, so the
converter benches simulate its schematic.

## Floorplan

The cells stand in one row on a common baseline: the preamplifier, then latch k and ready cell k
side by side for k from 1 to 10. The Metal5 buses run in a band below the cells, clear of their
wiring, and the cells' port trunks come down to them through Via4.

| cell | copies | size (µm) | rows, from the bottom |
|---|---|---|---|
| preamp | 1 | 24.7 × 72.8 | NMOS (resets, cross pair, equaliser, IDLE buffer), PMOS (tail, START and IDLE buffer), two PMOS rows of the input pair |
| latch | 10 | 34.7 × 44.3 | NMOS core with its gates facing down (hold switches, switches, input pair, tail), NMOS output and ready logic around the hold pair, PMOS core, PMOS output and ready logic |
| ready | 10 | 23.6 × 30.9 | NMOS, PMOS, delay resistor and capacitor |
| quantizer | 1 | 625.2 × 94.2 | all of the above, and the bus band |

The sizes are those drawn with the 4.5 µm delay capacitor and the 4 µm equaliser. The quantizer
covers 58,884 µm², of which the bus band below the cells takes about 14,000 µm².

## Wiring

Every cell is built from rows of generated devices, each with its own guard ring. NMOS gates face up
and PMOS gates face down, except in the latch's lower row, whose gates face down towards the buses.
Each row has a channel of Metal3 tracks below and above it. Metal2 stubs take each drain, source,
gate and bulk rail to a track of its net, and Metal4 trunks join the tracks of one net across
channels. A trunk stands over the middle of its net's stubs, wherever no other trunk runs at the
same height, and a port's trunk continues down to its bus. Tracks whose extents do not overlap share
a channel row.

| item | latch and preamplifier | ready cell |
|---|---|---|
| track pitch | 0.75 µm | 0.9 µm |
| trunk pitch | 1.0 µm | 1.2 µm |

The ready cell's pitches are wider because its delay nodes R2 and RC are the most sensitive to
wiring in the whole quantizer (see the failure note on the wiring load). In the latch, the devices
of node A stand left of those of node B in every row, with the hold pair XMH1 and XMH2 and the
cross pair XMX1 and XMX2 in the middle, so that A and B stay short. In the ready cell the first
delay stage stands under the resistor's start and the later stages under its end and the
capacitor.

| layer | use |
|---|---|
| Metal1 | device contacts, and the bulk rail along the guard rings of each row |
| Metal2 | vertical stubs from the devices into the channels, resistor links |
| Metal3 | horizontal tracks in the channels |
| Metal4 | vertical trunks, one per net and cell, and the capacitor's drops |
| Metal5 | buses and pins of the assembly, and the capacitor's bottom plate |
| TopMetal1 | the capacitor's top plate and its lead to Via4 |

The buses, from the cells down, are IDLE, the enable chain on two levels, RDYB1 to RDYB10, RST,
VDD and the pins, 1.2 µm apart, then VSS, XN, VSS, XP and VSS, 3 µm apart. The enable chain (START,
EN2 to EN10) takes its two levels in turn, since each link overlaps the next one inside its ready
cell. Every port is labelled on Metal5 in the top cell. The bench's probes XP, XN, IDLE, EN2 to EN10
and RDYB1 to RDYB10 are labelled there too.

## Matching

The input pair XMP1 and XMP2 is a two-by-two common centroid of 30 µm units (three fingers of
10 µm), A B in one row and B A in the row above, with a shorted 10 µm dummy at each end of both
rows. The cross pair XMC1 and XMC2 is interleaved A B B A in 6 µm units. Each latch's input pair
XMI1 and XMI2 is interleaved A B B A in 1 µm units.

XP and XN run between VSS shields on Metal5 and meet the preamplifier and every latch at a pair of
trunks 2 µm apart, so both buses have equal length and equal neighbours. The XN trunk runs on past
its own bus to the depth of the XP bus, so that both trunks have the same length. Inside the
preamplifier and each latch the two trunks have equal length over the middle of their devices,
with no other trunk within 3 µm, and in every channel the two nets' tracks have equal extent
between three VSS shield tracks. On the extracted netlist XP carries 136.7 fF of wiring and XN
139.5 fF. Wider bus spacing or wider pitches lowered both but pulled them 4 to 8 fF apart, and an
imbalance of 6.8 fF once flipped every decision.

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
| area | 58,884 µm² |
| planted fault (centroid strap crossed to TOPN) | caught by LVS |

The quantizer bench on the extracted netlist, 40 decisions a corner, in the sign-off run
`signoff run signoff/quantizer.toml` of commit 96f9659. The clean-clone `make check` of commit
37679e2 gave the same counts and VDD powers at every corner.

| corner | wrong | missing | first decision | last decision, +1 mV at 0.5 V | VDD power |
|---|---|---|---|---|---|
| typical | 0 | 0 | 3.26 ns | 58.7 ns | 199 µW |
| slow | 8 | 10 | 6.60 ns | latch 6 at 62.2 ns | 136 µW |
| fast | 0 | 0 | 2.61 ns | 46.3 ns | 279 µW |
| fast_cold | 0 | 0 | 1.96 ns | 39.1 ns | 240 µW |

On the schematic at typical the same bench decides first at 1.81 ns and last at 32.8 ns with 110 µW.
The drawn wiring still makes each decision step about 1.8 times the schematic's at typical (6.2 ns
against 3.4 ns) and about 1.9 times at slow (11.1 ns at 0.5 V), so at slow only latches 1 to 6
decide within the 69 ns window at 0.5 V common mode, and latches 1 to 9 at 0.03 V. The failure note
on the wiring load gives the attempts and what each net costs. At slow the schematic itself leaves
only about 1.2 ns a step for wiring, so the slow corner needs a cell style with far less wiring than
rows of generated devices with their own guard rings.
