olax sense offset bench
* ============================================================================
* sense_offset.sp    input offset of the sense amplifier by bisection
* ============================================================================
* The input difference d = V(BL) - V(BLB) is bisected over -100 to +100 mV
* in 12 steps, which leaves an interval of 0.049 mV. The figure is the
* middle of that interval, positive when BL must exceed BLB before Q goes
* high. Each trial is one transient from its own operating point, so the
* latch nodes start settled to the bitlines through the isolation devices.
* A mismatch sample stays the same over all the trials of one run.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The higher bitline sits at VDD and the lower one a drop below it. The
* drops are set in volts near zero, where the six digits that a shell
* variable keeps are enough.
Vvdd   vdd   0    {vdd}
Vvss   vss   0    0
Vdropl vdd   bl   0
Vdropr vdd   blb  0
Vsae   sae   0    PULSE(0 {vdd} 0.5n 0.1n 0.1n 10n 20n)

xsa  bl blb sae q qb vdd vss olax_senseamp

.control
* State that outlives one transient is kept in shell variables, because a
* vector made by let belongs to the plot that is current and vanishes when
* the next analysis starts one.
* Differences are counted in steps of 100 mV / 2048, and the decision is
* read 3 ns after SAE crosses 50 %, at the end of the run.
set steps  = 12
set span   = 2048
set unit   = 4.8828125e-05
set read   = 3.55n
set low    = -$span
set high   = $span
set ok     = 1
set trial  = 0
let trials = $steps + 2
set trials = "$&trials"

repeat $trials
  if $ok gt 0

* trial difference: the two ends, then the middle of the interval
    if $trial eq 0
      set step = -$span
    else
      if $trial eq 1
        set step = $span
      else
        let middle = floor(($low + $high) / 2)
        set step = "$&middle"
      end
    end

    if $step lt 0
      let drop = -$step * $unit
      alter @vdropl[dc] = $&drop
      alter @vdropr[dc] = 0
    else
      let drop = $step * $unit
      alter @vdropl[dc] = 0
      alter @vdropr[dc] = $&drop
    end
    tran 2p $read

* outputs low before SAE, then apart by 0.8 VDD at the read time
    let rail  = v(vdd)[0]
    let last  = length(time) - 1
    let split = v(q)[last] - v(qb)[last]
    if v(q)[0] gt 0.1 * rail or v(qb)[0] gt 0.1 * rail
      echo "Error: sense offset, an output is high before SAE at step $step"
      set ok = 0
    end
    if abs(split) lt 0.8 * rail
      echo "Error: sense offset, undecided at step $step, Q - QB = $&split V"
      set ok = 0
    end
    if split gt 0
      set decision = 1
    else
      set decision = 0
    end
    echo "sense offset trial $trial: step $step, Q - QB $&split V, decision $decision"

* both ends of the range first, then the bisection
    if $ok gt 0
      if $trial eq 0 and $decision eq 1
        echo "Error: sense offset, Q is high at d = -100 mV, so the flip is outside the range"
        set ok = 0
      end
      if $trial eq 1 and $decision eq 0
        echo "Error: sense offset, Q is low at d = +100 mV, so the flip is outside the range"
        set ok = 0
      end
      if $trial gt 1
        if $decision eq 1
          set high = $step
        else
          set low = $step
        end
      end
    end
    let next = $trial + 1
    set trial = "$&next"
  end
end

if $ok gt 0
  let offset_mv = ($low + $high) / 2 * $unit * 1000
  print offset_mv
end
.endc

.end
