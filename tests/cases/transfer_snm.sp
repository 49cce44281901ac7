olax transfer snm test deck
* ============================================================================
* transfer_snm.sp    butterfly of the retention bench at one supply
* ============================================================================
* The retention bench's stimulus and arithmetic at the deck's own supply,
* printing the smaller lobe where the retention bench would see an open
* pair, so the pairs of the hold bench tests are read by resample.inc and
* lobes.inc as well.

Vvdd   vdd   0  {vdd}
Vvss   vss   0  0
Vwl    wl    0  0
Vin    in    0  0

xa  vdd vdd wl wl vdd vdd vss olax_bitcell
Ba  xa.ql 0 V = v(in)*v(vdd)

xb  vdd vdd wl wl vdd vdd vss olax_bitcell
Bb  xb.qr 0 V = v(in)*v(vdd)

.control
dc Vin -0.3 1.3 0.0025
.include $ROOT/benches/resample.inc
.include $ROOT/benches/lobes.inc
echo "snm crossings $&ncross lobes $&nlobe"
if resample_ok > 0 and snm_ok > 0 and ncross >= 3
  let snm_v = snm
  print snm_v
else
  echo "Error: no open pair, $&ncross crossings"
end
.endc

.end
