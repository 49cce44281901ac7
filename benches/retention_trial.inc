* ============================================================================
* retention_trial.inc    one supply trial of the retention bench
* ============================================================================
* Control lines only, included by retention.sp. Sets the shared supply to
* $middle, sweeps both half-cells and sets trial to 1 when both lobes are
* open by more than $floor, 0 when they are not, and -1 with an error line
* when the sweep gives no butterfly.

alter @vvdd[dc] = $middle
dc Vin -0.3 1.3 0.0025
.include $ROOT/benches/resample.inc
.include $ROOT/benches/lobes.inc
echo "retention trial $middle V: $&ncross crossings, smaller lobe $&snm V, largest gap $&gapmax V"
if resample_ok = 0
  echo "Error: retention, no butterfly at $middle V"
  set drv_ok = 0
  set trial = -1
else
  if snm_ok > 0 and ncross >= 3 and snm > $floor
    set trial = 1
  else
    set trial = 0
  end
end
