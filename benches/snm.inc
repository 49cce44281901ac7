* ============================================================================
* snm.inc    butterfly noise margin from rotated curves
* ============================================================================

.control
let sweep = v(s)
let qla   = v(xa.ql)
let qra   = v(xa.qr)
let qlb   = v(xb.ql)
let qrb   = v(xb.qr)
let rail  = v(vdd)[0]
.include $ROOT/benches/lobes.inc

echo "snm crossings $&ncross lobes $&nlobe"
if snm_ok > 0
  let snm_v = snm
  print snm_v
else
  echo "Error: snm undecided, $&ncross crossings with lobes of the wrong orientation or no gap"
end
.endc
