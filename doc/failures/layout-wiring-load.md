# Wiring load of the drawn quantizer

The first DRC-clean and LVS-matched quantizer took every port's Metal4 trunk over the whole cell
height, ran the Metal5 buses 0.6 µm apart with XP and XN at minimum spacing from their VSS shields,
put every trunk at the left end of its cell and ordered each channel's tracks by name. On the
extracted netlist the quantizer bench at typical decided only latches 1 to 6 within each 69 ns
window, each decision about 12 ns after the one before, and every decision at +1 mV took the wrong
sign.

| net | extracted wiring capacitance | estimate in the schematic's wire loads |
|---|---|---|
| XP | 537 fF | 25 fF |
| XN | 558 fF | 25 fF |
| IDLE | 515 fF | 25 fF |

Once the trunks were shortened, XN still carried 6.8 fF more than XP (152 and 159 fF), and all 40
decisions took the sign of a negative input. Adding 6.8 fF from XP to VSS in that extracted deck
alone restored the right signs, so the imbalance, not the latches, set the offset.

Fix: each port trunk runs only from its tracks to its bus, and the buses cross the cells low down.
Every other trunk stands over the middle of its own stubs, and tracks that do not overlap share a
channel row. XP and XN get tracks of equal extent between three VSS shield tracks in every channel,
and trunks of equal length with no other trunk within 3 µm. XP and XN then differ by 1 to 2.5 fF.

The wiring that remains still slows each decision step about twofold against the schematic. Timed
from START in the first conversion at typical, on the schematic and on the extracted netlist of the
committed layout:

| event | schematic | extracted |
|---|---|---|
| XP reaches 0.3 V | 0.73 ns | 1.41 ns |
| RDYB1 falls | 1.81 ns | 3.84 ns |
| EN2 rises | 3.47 ns | 6.57 ns |
| RDYB2 falls | 5.20 ns | 10.45 ns |

Removing the extracted capacitance of the ready cells, IDLE and the enable chain from that deck
brought RDYB2 to 8.41 ns, and the rest comes from the latches' internal nodes (A and B carry about
30 fF each) and from XP and XN (about 175 fF each). The quantizer bench passes at typical, fast and fast_cold on the
extracted netlist (at typical the last decision comes 63.5 ns after START, in a 69 ns window), but at
slow each step takes about 12.3 ns, only latches 1 to 5 decide in time, and the bench counts 11 wrong
and 14 missing decisions. This stays open: the latch and ready cells need denser wiring than
the row-and-channel scheme gives, with A, B, DA, DB, IDLE and the ready delay nodes kept to a few fF.

Runs: `signoff sim signoff/quantizer.toml quantizer --corner typical` on each layout,
`signoff extract signoff/quantizer.toml quantizer` for the capacitances, and copies of the extracted
deck run to 45 ns with the events measured.

## Where each decision step goes

To find which nets set the step, copies of the extracted deck were run at typical to 100 ns with
groups of the extracted wiring capacitances removed, timing the falls of RDYB1 to RDYB10 from START
in the first conversion (0.5 V, +1 mV). The first rework below (reordered latch and ready rows, bus
band below the cells) was the base of the group rows, and the rework with the latch's lower row
turned over was the base of the single-net rows.

| wiring removed from the extracted deck | base step | step |
|---|---|---|
| none, committed layout of 15130a4 | | 7.25 ns |
| all of it, committed layout | 7.25 ns | 3.43 ns |
| XP and XN | 6.76 ns | 5.54 ns |
| IDLE, START, EN2 to EN10 and RDYB1 to RDYB10 | 6.76 ns | 5.93 ns |
| inside the ready cells | 6.76 ns | 5.97 ns |
| inside the latches | 6.76 ns | 6.24 ns |
| inside the preamplifier | 6.76 ns | 6.49 ns |
| R2 of every ready cell (4.9 fF each) | 6.36 ns | 5.83 ns |
| RC of every ready cell (5.2 fF each) | 6.36 ns | 6.00 ns |
| R3 of every ready cell (4.4 fF each) | 6.36 ns | 6.20 ns |

With all wiring removed the step equals the schematic's, so the whole excess is wiring, and it
grows about linearly with it. Per femtofarad, the ready cell's delay nodes cost far more than
anything else: about 110 ps a step for R2, which the 0.15 µm XMD2N discharges, and 70 ps for RC,
which adds to the delay capacitor behind 52 kΩ, against about 4 ps for XP or XN.

At slow, the same deck with all wiring removed decides first at 3.2 ns and then every 5.95 ns, and
latch 10 falls 56.8 ns after START, while the window closes about 68.4 ns after it. The wiring may
therefore add at most about 1.2 ns to a step at slow, a sixth of the 7.4 ns that the committed
layout adds (13.4 ns steps). A step of 1.3 times the schematic's would already put latch 10 past
the window at slow.

## Denser wiring on the row-and-channel scheme

Each attempt below was measured with a Magic extraction of the assembled GDS (per-net totals of
all coupling capacitances), and the kept ones with `signoff extract signoff/quantizer.toml
quantizer`, whose totals run a few femtofarads higher.

Wider pitches, tracks 0.6 µm and trunks 0.8 µm apart instead of 0.45 and 0.5 µm, took XP from
175 to 150 fF and A from 35 to 25 fF. The wider trunk pitch first failed LVS: the preamplifier's
VSS trunk, which also reaches the shields of XP and XN, was placed at the x of the TAIL trunk,
because its placement looked only at the channels where VSS has stubs. It now clears every
channel of the matched nets. Kept.

Moving the buses into a band below the cells, so that they pass over no cell wiring, made XP
slightly worse (157 fF) and IDLE worse (136 fF), since every port trunk now runs the whole band.
It was kept because it frees the bus order and spacing, which the later attempts use.

Reordering the latch rows so that the devices of A stand left of those of B, with the hold pair
XMH1 and XMH2 moved next to the output inverters, took A to 16.4 fF but left B at 21.0 fF. A second
order, symmetric about the cross-coupled devices, gives A 20.1 fF and B 20.3 fF and lowered RDY
from 13 to 5 fF. Kept. Reordering the ready rows to put the delay stages under the resistor took
R1 from 7.8 to 5.0 fF and R3 from 7.3 to 4.9 fF. Kept. With both, the first conversion at typical
stepped 6.76 ns (7.25 ns before) and at slow 12.3 ns (13.4 ns), and only latches 1 to 5 decided in
time at slow.

Running the enable chain on two bus levels in turn, so that the ready cell's trunks need no fixed
order at its left end, narrowed the ready cell from 26.3 to 23.6 µm and took RST from 197 to 145 fF.
Putting IDLE, the enable chain and RDYB nearest the cells and XP and XN at the bottom of the band
took IDLE from 133 to 100 fF and EN2 from 35 to 30 fF, for 4 fF more on XP. Kept. Step at typical
6.68 ns.

Turning the latch's lower row over, so that the input pair's gates face the buses, took XP from
159 to 153 fF, A to 17.9 fF, B to 16.1 fF, DA to 9.7 fF and DB to 10.2 fF. Moving XMD2 and XMD3
next to the capacitor took RC from 6.4 to 5.2 fF. Both kept, and DRC clean. The first conversion
stepped 6.36 ns at typical (latch 10 at 60.7 ns) and 11.6 ns at slow (latch 6 at 64.9 ns, latches
7 to 10 missing).

Spacing the XP and XN buses 3 µm from their shields instead of 1.8 µm took XP from 153 to 141 fF.
At 4.5 and 6 µm XP fell to 133 fF, but XN stayed at 141 fF, and an imbalance of 7 to 8 fF is
more than the 6.8 fF that once flipped every decision, so 3 µm was kept. Spacing the ready cell's tracks 0.9 µm and trunks 1.2 µm apart took
R2 from 4.85 to 4.48 fF, RC from 5.24 to 4.81 fF and EN2 from 26.8 to 24.5 fF. Kept.

With these, `signoff sim signoff/quantizer.toml quantizer` on the extracted netlist gave 0 wrong
and 0 missing decisions at typical (first decision 3.37 ns, latch 10 at 59.6 ns at 0.5 V and
+1 mV) and 8 wrong and 10 missing at slow, where at 0.5 V only latches 1 to 6 decided in time,
every 11.3 ns, and at 0.03 V latches 1 to 9, every 8 ns. Spacing the tracks of the latch and the
preamplifier 0.75 µm and their trunks 1 µm apart then took XP from 146 to 137 fF (flat extraction)
and A, B, FIRE and RDYB down by 1 to 3 fF each, with XP and XN still 2.8 fF apart. At 0.9 and 1.2 µm
XP fell 5 fF further, but the two differed by 3.7 fF. Kept at 0.75 and 1 µm.

Two more attempts were not kept. Moving the preamplifier's PMOS row of the tail and buffers above
the input pair saved 1 fF on XP and added 5 fF to IDLEB and 4 fF to PRE. A mixed row for the ready
cell's delay chain, NMOS and PMOS side by side with all gates up, so that R2 and R3 would cross only
one row, made R2 6.6 to 7.0 fF and R3 7.5 to 8.5 fF, because of the gap and the bulk ties between
the two groups, and made the cell 9 µm taller.

The kept layout, against the committed one, from `signoff extract signoff/quantizer.toml
quantizer`:

| net | committed layout | kept layout |
|---|---|---|
| XP | 176.5 fF | 136.7 fF |
| XN | 179.0 fF | 139.5 fF |
| IDLE | 125.5 fF | 110.4 fF |
| A, each latch | 34.8 fF | 16.4 fF |
| B, each latch | 34.9 fF | 15.0 fF |
| DA and DB, each latch | 14.8 and 18.1 fF | 9.1 and 9.2 fF |
| FIRE, each latch | 24.8 fF | 18.3 fF |
| EN2 | 42.4 fF | 25.2 fF |
| RDYB1 | 31.1 fF | 26.9 fF |
| R2, R3 and RC, each ready cell | 4.9, 9.8 and 7.7 fF | 4.5, 4.3 and 4.8 fF |

In the sign-off run `signoff run signoff/quantizer.toml` of commit 96f9659 the kept layout passes
DRC and LVS, and the planted centroid fault is still caught by LVS. The quantizer bench on the
extracted netlist:

| corner | wrong | missing | first decision | last decision, +1 mV at 0.5 V |
|---|---|---|---|---|
| typical | 0 | 0 | 3.26 ns | 58.7 ns |
| slow | 8 | 10 | 6.60 ns | latch 6 at 62.2 ns |
| fast | 0 | 0 | 2.61 ns | 46.3 ns |
| fast_cold | 0 | 0 | 1.96 ns | 39.1 ns |

Typical now passes with about 9 ns to spare, but at slow each step still takes 11.1 ns at 0.5 V
common mode against the 6.9 ns that would let latch 10 decide in the window. This stays open. The
remaining wiring is spread over every group of nets, and on this row-and-channel scheme, where every
device has its own guard ring and every net crosses at least one row and two channels, the attempts
above cut what the wiring adds to a step at slow from 7.4 to 5.2 ns, where the slow corner needs
about 1.2 ns. The delay nodes of the ready cell (R2, RC and R3, about 1 ns of the 2.8 ns excess
at typical) and XP and XN are where a compact cell style would pay most.
