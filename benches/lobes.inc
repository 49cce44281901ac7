* ============================================================================
* lobes.inc    butterfly lobes of two rotated curves
* ============================================================================
* Control lines only, included inside a .control block. Expects the vectors
* sweep (s = (QL - QR) / VDD), qla and qra (curve A, the right inverter),
* qlb and qrb (curve B, the left inverter), all at the same s, and rail.
* Leaves snm, snm_ok, ncross, nlobe and gapmax, the largest gap of either
* sign inside the supply square.
* gap is the rotated gap divided by sqrt(2), so it is already the side of
* the square. The lobe at low s (QL low) has gap > 0, the one at high s
* gap < 0, and the outer ends beyond the stable points flip sign again, so
* a bistable pair shows three crossings with one lobe between each pair.

let gap    = (qla + qra - qlb - qrb) / 2
let slack  = 1e-3
let npts   = length(gap)

* both points inside the supply square
let lo_in  = -slack
let hi_in  = rail + slack
let inside = (qla ge lo_in) * (qla le hi_in) * (qra ge lo_in) * (qra le hi_in)
let inside = inside * (qlb ge lo_in) * (qlb le hi_in) * (qrb ge lo_in) * (qrb le hi_in)

* crossings, lobe peaks and the largest gap of the wrong sign
let lobe    = vector(npts)
let nlobe   = 0
let ncross  = 0
let glast   = 0
let peak    = 0
let wrong   = -1
let gapmax  = 0
let index   = 0
while index < npts
  let here = gap[index]
  let gsense = 0
  if here > 0
    let gsense = 1
  end
  if here < 0
    let gsense = -1
  end
  if gsense ne 0
    if glast ne 0
      if gsense ne glast
        if ncross > 0
          let lobe[nlobe] = peak
          let nlobe = nlobe + 1
        end
        let ncross = ncross + 1
        let peak = 0
      end
    end
    let glast = gsense
  end
  if inside[index] > 0
    if abs(here) > abs(peak)
      let peak = here
    end
    if abs(here) > gapmax
      let gapmax = abs(here)
    end
    if sweep[index] * here > 0
      if abs(here) > wrong
        let wrong = abs(here)
      end
    end
  end
  let index = index + 1
end

* smaller lobe, or negative when monostable
let snm_ok = 1
if npts < 100
  let snm_ok = 0
else
  if sweep[0] > -1 or sweep[npts - 1] < 1
    let snm_ok = 0
  end
end
if ncross < 1
  let snm_ok = 0
end
if ncross >= 3
  let snm = 1e9
  let index = 0
  while index < nlobe
    let expect = 1 - 2 * (index % 2)
    if lobe[index] * expect le 0
      let snm_ok = 0
    end
    if abs(lobe[index]) < snm
      let snm = abs(lobe[index])
    end
    let index = index + 1
  end
else
  let snm = -wrong
  if wrong le 0
    let snm_ok = 0
  end
end
