# Latch stuck with PMOS pass gates alone

The first cut of the leaner latch joined the input drains DA and DB to the latch nodes A and B
through PMOS pass gates only, on RDY, so that the NMOS gates and their RDYB drive could go. In the
quantizer bench at slow (ss, 1.08 V, -40 C) no latch decided. The falling node stopped at about
0.55 V, where the PMOS pass gate turns off with its drain near |Vtp| above VSS, and the ready gate
never tripped, so the hold pair was never enabled.

The pass gates became NMOS on RDYB, which pass the falling node down to VSS. The PMOS halves on RDY
came back later, for the load balance (failure note on the latch load in reset), where they carry
the precharge of A and B to the input drains.
