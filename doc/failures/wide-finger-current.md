# Wide single fingers lose their current

A first sizing of the preamplifier input pair used one finger per device (sg13_lv_pmos, w=100u, l=0.13u, ng=1).
At the fast corner with the gate at 0.02 V and the source at 0.42 V it carried 68 nA, where ten fingers of the same
total width (w=100u, ng=10) carry 90 uA. A sweep of finger width showed the current per micron falling from 10 um
per finger upwards (20 um gives half, 40 um a fortieth), so the kit's model is not meant for fingers that wide.

Fix: every device in the quantizer keeps its fingers at 10 um or less.

Run: a DC operating point of one device at the fast corner, finger widths 1 to 100 um, schematic.
