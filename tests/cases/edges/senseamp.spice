* ============================================================================
* senseamp.spice    stand-in sense amplifier with a planted decision
* ============================================================================
* Before SAE both outputs sit at sa_q0. As SAE rises they move in step with
* it, Q to sa_high and QB to sa_low when V(BL) - V(BLB) exceeds sa_offset,
* and the other way otherwise.

.subckt olax_senseamp BL BLB SAE Q QB VDD VSS
Bq   Q    0 V = sa_q0 + v(sae) / vdd * ((v(bl) - v(blb) > sa_offset ? sa_high : sa_low) - sa_q0)
Bqb  QB   0 V = sa_q0 + v(sae) / vdd * ((v(bl) - v(blb) > sa_offset ? sa_low : sa_high) - sa_q0)
.ends olax_senseamp
