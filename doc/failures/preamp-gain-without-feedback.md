# Integrating preamplifier alone stops short of a gain of 6

The first preamplifier was a plain integrator: a PMOS input pair (60 to 100 um, l=0.13u to 0.5u), a current-limited
PMOS tail and NMOS resets, loaded by 0.55 to 0.7 pF per output. At the fast corner with 0.02 V input common mode the
differential gain peaked at 4.1 to 4.9 near 0.3 to 0.35 V of output common mode and then fell. The pair's source sits
only about 0.4 V above the gate there, so the outputs reach it quickly, and the output conductance of the pair at
the edge of saturation makes the integrator leak. Longer input devices and a saturated tail moved the peak by less
than 1.

Fix: a cross-coupled NMOS pair on the preamplifier outputs. It clamps the output common mode below the pair's source
and turns the integrated difference into regeneration, so the difference at the latch's trigger is many times the
input. Its own offset is shared by all ten latches.

Run: the preamplifier alone with ideal load capacitors and a 1 mV input, all four corners, schematic. The quantizer
with the feedback pair gives gain_latch10 of 56 at the fast corner (preamp_gain bench, schematic).
