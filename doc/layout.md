# Quantizer layout

The quantizer (preamplifier, ten latches and ten ready cells with their delay resistors) is drawn
by hand in Magic from the kit's device generators. Each cell is a Tcl procedure that places its
devices and draws its wires at explicit coordinates: layout/preamp.tcl, layout/latch.tcl and
layout/ready.tcl, with the shared drawing procedures in layout/common.tcl. layout/quantizer.tcl
places the cells, draws the buses and labels the ports. `make layout` runs it in batch and writes
build/layout/quantizer.gds, and `make layout-plot` draws the two pictures below from it. The DAC
drivers and the rest of the converter stay schematic.

![the whole quantizer](quantizer_layout.png)

![preamplifier, latch 1 and ready cell 1](quantizer_slice.png)

## Floorplan

The preamplifier stands at the left end. Latch k and ready cell k follow as one slice, and the ten
slices abut left to right, so that the enable of latch k+1 leaves ready cell k at its right edge and
enters latch k+1 at its left edge. Every latch and ready cell is 24.0 µm tall, with the VSS rail and
its substrate tap along the bottom, the VDD rail and its n-tap along the top, and one n-well over
the upper half (y from 12.0 µm) that runs from edge to edge, so the rails and wells of neighbours
join by abutment.

| cell | copies | size (µm) |
|---|---|---|
| preamp | 1 | 14.5 × 35.9 |
| latch | 10 | 14.55 × 24.0 |
| ready_50, ready_45, ready_42, ready_10 | 1, 3, 5, 1 | 8.2 × 24.0 |
| quantizer | 1 | 244.4 × 35.9, 8,774 µm² |

The ready cells differ only in their delay resistor (50, 45, 42 and 10 µm of rppd), and ready_10
ties its NEXT input to VSS and gives DONE. Edge connections are Metal2 stubs that end exactly on
the cell edge: EN at y = 9.0 µm, RDY at 10.0 µm and RDYB at 11.0 µm.

## Buses

The global nets run on Metal4 across the bottom of every cell, and each cell reaches them through
a Via3 landing centred on the bus. Metal4 and above belong to the assembly, except the ready cell's
capacitor.

| net | y (µm) | width (µm) | runs over |
|---|---|---|---|
| VSS | 0.3 | 0.4 | the whole row |
| XP | 1.4 | 0.4 | preamplifier to latch 10 |
| VSS shield | 2.5 | 0.4 | as XP |
| XN | 3.6 | 0.4 | as XP |
| VSS shield | 4.7 | 0.4 | as XP |
| IDLE | 5.8 | 0.4 | the whole row |
| RST | 6.9 | 0.4 | latch 1 to ready cell 10 |
| VDD | 23.7 | 0.4 | the whole row |

The two shields are tied to the VSS bus by Metal5 straps at the left end and in the middle of every
latch, so XP and XN each have VSS on both sides over their whole length. START crosses the 2 µm
gap between the preamplifier and latch 1 on Metal2.

## Cells

**Preamplifier.** The input pair is a two-by-two common centroid of 30 µm units (three fingers of
10 µm): A B in the lower row and B A in the upper row, with a shorted dummy at both ends of both
rows. Every unit faces its source strips towards the centre line, on which XP, TAIL and XN run as
three Metal2 lines. The strips of the pair carry contacts over the middle 4 µm of each finger only
and no Metal2, because full strips beside TAIL put 34 fF on each of XP and XN. The cross pair is
interleaved A B B A in 6 µm fingers, the resets and the equaliser (two 2 µm halves) stand in mirror
positions, and the tail device sits on the centre line above the pair. The PRE bar and the
crossing of TOPP and TOPN are placed so that XP and XN each couple to PRE and to their own plate
within 0.05 fF of the other, because PRE swings the whole supply at every reset edge. Two extra n-taps between
the input rows keep every p+ active area within 20 µm of a tie (rule LU.a).

**Latch.** The seven matched pairs (input pair, switches, precharge, cross pairs and hold pair)
stand symmetric about one centre line, with A, B, DA and DB crossing straight from the NMOS row to
the PMOS row on Metal1. The output inverters, the D buffer and the ready NAND and inverter stand as
columns across the well edge with one poly gate each. The tail is drawn as XMT2 in two halves
around XMT1. RDYB has a second Metal2 track beside DB to match the one beside DA. The enable and
RDYB reach the tail gates through poly straps that cross the XP and XN risers alike, since a Metal1
strap that crossed only XP's riser left latches 1 to 5 deciding the wrong sign of a -1 mV input at
0.03 V common mode at slow_fast (quantizer bench, extracted).

**Ready cell.** The delay resistor is straight rppd segments of one length in series, joined on
Metal1 (6 × 8.335, 6 × 7.5, 6 × 7.0 and 2 × 5.0 µm), with both ends at the top beside the RDY
stub and the RC node. The capacitor sits over the PMOS row, and its top plate drops through a via
just below the bottom plate straight onto RC.

## Extracted wiring

Wiring capacitance of each net, coupling included, summed from the extracted netlist that
`signoff extract signoff/quantizer.toml quantizer` writes (Magic, capacitance only). Every latch
and every ready cell of one length gives the same figures within 0.02 fF.

| net | fF | net | fF |
|---|---|---|---|
| XP | 62.4 | XN | 62.5 |
| IDLE | 64.7 | RST | 32.5 |
| A, B (each latch) | 3.80, 3.67 | DA, DB | 2.03, 1.87 |
| S | 4.99 | other latch nodes (T, H, F, Y, DX, K) | 0.33 to 1.69 |
| RDY | 6.3 | RDYB | 9.6 |
| EN2 to EN10 | 8.9 | RC | 3.4 |
| ENB, U | 1.0 | preamplifier TAIL, PRE | 14.4, 10.5 |

XP and XN are within 0.1 fF of each other but above the 40 fF aimed at. Of each, 13.6 fF are in
the preamplifier, 1.01 fF in each latch and the rest on the 229 µm bus between its shields.
Thinner buses or one shield fewer lowered them to 48 to 56 fF but pulled them 2.1 fF apart, and a
spine on Metal5 gave 64.5 and 63.1 fF with shields and 45.0 and 41.9 fF without. Of RC's
3.4 fF, about 1.3 fF is the kit's capacitor cell itself (its top plate to substrate and to the
bottom plate), which Magic counts beside the capacitor device.

## Matching and checks

The input pair's common centroid, the mirrored latch pairs and the equal XP and XN buses are what
the quantizer's offset budget assumes. The planted fault of the quantizer configuration moves the
gate of one unit of XMP1 from TOPP to TOPN, and LVS must fail on it.

| check | result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS against build/netlist/quantizer.spice | match |
| area | 8,774 µm² (row quantizer_area, at most 15,000) |
| planted fault (unit of XMP1 on TOPN) | caught by LVS |

## Kit workarounds

| item | reason |
|---|---|
| devices are generated with guard 0, and every cell draws its own tap strips | one tap per row of a cell rather than a guard ring per device |
| landings carry 0.4 µm pads on Metal3 and Metal4 around the Via3 | a bare via fails the Metal4 minimum area until the bus covers it |
| rppd is generated with vias 0 and joined on Metal1 | the generator's Metal2 pads at the resistor ends fail the Metal2 minimum area |
| rppd is drawn as straight segments | the generator's snake fails the Rppd rules at its last bend |
| layout/extblock.py adds EXTBlock (111/0) over each group of rppd segments | Magic does not write it |
| the ready cell's XMD2P is two 1 µm fingers | one 2 µm finger beside XMD1P breaks the poly-to-diffusion spacing (Gat.d) |
