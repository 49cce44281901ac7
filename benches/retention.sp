olax retention bench
* ============================================================================
* retention.sp    data retention voltage of the bit cell
* ============================================================================
* VDD, VDD2 and both bitlines share one supply, and the wordlines are low.
* The supply is bisected to 10 mV for the lowest value at which both hold
* lobes exceed 10 mV, once at gmin 1e-17 S and again at 1e-18 S. At the
* default gmin the lobes close near 0.9 V at sf and -40 C because of the
* simulator's conductance, so the figure stands only if the tenfold smaller
* gmin moves it by less than one step.
* A trial passes only when the pair shows a bistable butterfly with lobes
* of the right orientation and the smaller lobe exceeds 10 mV. Near closure
* the curves nearly coincide and may cross many times, and such a trial
* counts as closed, which can only raise the figure.

* ----------------------------------------------------------------------------
* Retention mode
* ----------------------------------------------------------------------------
* Each half-cell is swept open loop with its input driven, and the butterfly
* is built from the two transfer curves. The loop of the hold bench, which
* drives one node from the other, leaves points off by millivolts here,
* where the node currents are femtoamperes.
Vvdd   vdd   0  {vdd}
Vvss   vss   0  0
Vwl    wl    0  0
Vin    in    0  0

* curve A, QR from QL
xa  vdd vdd wl wl vdd vdd vss olax_bitcell
Ba  xa.ql 0 V = v(in)*v(vdd)

* curve B, QL from QR
xb  vdd vdd wl wl vdd vdd vss olax_bitcell
Bb  xb.qr 0 V = v(in)*v(vdd)

.option gmin=1e-17

.control
* State that outlives one DC plot is kept in shell variables, because a
* vector made by let belongs to the plot that is current and vanishes when
* the next analysis starts one.
set floor = 0.010
set resolve = 0.010
set drv_ok = 1
set low_0 = 0

* the full supply, from the source as the deck sets it
op
let full = v(vdd)
set full = "$&full"

foreach pass 0 1
  if $pass = 0
    set gmin_now = 1e-17
  else
    set gmin_now = 1e-18
  end
  option gmin = $gmin_now

* the full supply must hold
  set middle = $full
.include $ROOT/benches/retention_trial.inc
  if $trial < 1
    echo "Error: retention, the lobes are not open at the full supply"
    set drv_ok = 0
  end

  set low = 0
  set high = $full

* The second pass tries the first pass's last bracket first. When the
* smaller gmin leaves its upper end open and its lower end closed, a full
* bisection would end on the same bracket, so the search stops there.
* Otherwise it bisects from the full supply as the first pass did.
  if $pass = 1 and $low_0 > 0
    set middle = $drv_0
.include $ROOT/benches/retention_trial.inc
    if $trial = 1
      set middle = $low_0
.include $ROOT/benches/retention_trial.inc
      if $trial = 0
        set low = $low_0
        set high = $drv_0
      end
    end
  end

  let width = $high - $low
  while width > $resolve
    let middle = ($low + $high) / 2
    set middle = "$&middle"
.include $ROOT/benches/retention_trial.inc
    if $trial < 0
      set low = $high
    else
      if $trial = 1
        set high = $middle
      else
        set low = $middle
      end
    end
    let width = $high - $low
  end
  echo "retention at gmin $gmin_now: $high V"
  set drv_$pass = $high
  set low_$pass = $low
end

let moved = abs($drv_0 - $drv_1)
echo "retention moves by $&moved V at the smaller gmin"
if moved ge $resolve
  echo "Error: retention moves by $&moved V when gmin falls tenfold, one step or more"
  set drv_ok = 0
end
if $drv_ok > 0
  let drv_v = $drv_0
  print drv_v
end
.endc

.end
