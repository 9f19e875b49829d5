# Kit generators fail DRC as the quantizer uses them

The first quantizer layout placed every device from the kit's Magic generators with one gate contact
(topc 1 botc 0 for NMOS, topc 0 botc 1 for PMOS) so that gates and diffusions leave on opposite sides.
The kit's KLayout deck then found four faults of the generators themselves:

| rule | devices | cause |
|---|---|---|
| pSD.i, pSD.j | every device | the guard ring moves in on the side without a gate contact, so its pSD lies under 0.3 µm from the gate |
| M1.b, M1.d, M2.b, V1.b | w under 0.7 µm, or l of 0.5 µm and more | the generator's source, drain and gate vias sit too close, and their Metal1 pads are under the minimum area |
| Rppd.a, Rppd.b, Rppd.e, Sal.e, pSD.n | rppd drawn with snake 1 | the last bend of the snake ends in a poly stub shorter than the rules allow |
| Rppd.c, EXTB.b | rppd | EXTBlock added over a whole cell covers its guard ring's contacts, and blocks 0.2 µm apart break the spacing rule |

Fix: every MOS device is generated with set_y_to_guard 0.55. Devices narrower than 0.7 µm or with l of
0.5 µm or more are generated without vias, and the layout script grows their contact Metal1 away from
the gate and places its own Via1 there. The 100 µm rppd is ten straight 10 µm segments in series,
joined on Metal2, and EXTBlock is added as one block over each group of segments.

Run: `signoff run signoff/quantizer.toml --only drc`, then the kit's deck on single generated devices.
