* ============================================================================
* retention.spice    stand-in inverter pair on a shifted supply
* ============================================================================
* Two tanh inverters whose supply is VDD less the global node shift, so the
* supply at which the lobes close rises by exactly the shift. Each output
* is driven through 1 kohm, so the bench may force the other node.

.global shift
Vshift shift 0 0

.subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS
Bqr  nqr  0 V = (v(vdd) - v(shift)) / 2 * (1 - tanh(ret_gain * (v(ql) - (v(vdd) - v(shift)) / 2)))
Bql  nql  0 V = (v(vdd) - v(shift)) / 2 * (1 - tanh(ret_gain * (v(qr) - (v(vdd) - v(shift)) / 2)))
Rqr  nqr  qr  1k
Rql  nql  ql  1k
.ends olax_bitcell
