# Threshold line read the latch asymmetry

The first mismatch bench took each latch's threshold as the zero of the line through its early
regeneration imbalance at +3 and -3 LSB. Behind the regenerative preamplifier both probes are large
signals, so the line read the latch's asymmetry rather than its threshold. At typical, sample 1, it gave
0.50 to 1.10 LSB, while a grid of direct decisions every 0.06 LSB in the same harness put the flips
between 0.0 and 0.48 LSB in another order (runs in the design review, DR16).

The same grid showed that no early analog figure predicts the decision. The imbalance at a fixed time after
enable crosses zero up to 0.25 LSB away from the flip (latch 8: imbalance zero near 0.27 LSB, decisions flip
between 0.00 and 0.06 LSB), and the decision time peaks by only 10 to 20% at the flip.

Fix: thresholds come from decisions alone. Each round is one conversion of the harness, and every latch is
bisected on its own. A capacitor stepped with the common mode after decision k moves the difference that
latch k+1 sees, and the difference at each enable is read from the plates, so the step sizes need not be
exact. Five rounds bring each bracket under 0.08 LSB.

Two faults were met on the way. A steering capacitor on one plate alone unbalanced the later common-mode
steps by about 0.06 LSB per fF, so every steering capacitor has a twin on the other plate whose bottom stays
at VREF. The harness had no wire loads on its drivers, unlike the converter; they were added.
