* ============================================================================
* resample.inc    rotated curves from two transfer sweeps
* ============================================================================
* Control lines only, included inside a .control block. Expects the DC plot
* of a sweep of Vin (x from -0.3 to 1.3) with QL of xa and QR of xb driven
* to x * VDD, and v(vdd). Curve B is interpolated to the s of curve A, and
* leaves the vectors that lobes.inc reads, with resample_ok at 0 when the
* sweep is short or the two curves share no s.

let rail  = v(vdd)[0]
let qla_t = v(xa.ql)
let qra_t = v(xa.qr)
let qlb_t = v(xb.ql)
let qrb_t = v(xb.qr)
let s_a   = (qla_t - qra_t) / rail
let s_b   = (qlb_t - qrb_t) / rail
let w_b   = qlb_t + qrb_t
let count = length(s_a)
let resample_ok = 1
if count < 600
  let resample_ok = 0
end

* s of curve A rises with x and s of curve B falls, so one pass of a
* pointer down curve B brackets every point of curve A
let w_at  = vector(count)
let first = -1
let final = -1
let upper = count - 1
let index = 0
while index < count
  let here = s_a[index]
  if here ge s_b[count - 1] and here le s_b[0]
    while upper > 0 and s_b[upper - 1] < here
      let upper = upper - 1
    end
    if upper > 0
      let part = (here - s_b[upper]) / (s_b[upper - 1] - s_b[upper])
      let w_at[index] = w_b[upper] + part * (w_b[upper - 1] - w_b[upper])
    else
      let w_at[index] = w_b[0]
    end
    if first < 0
      let first = index
    end
    let final = index
  end
  let index = index + 1
end

if first < 0
  let resample_ok = 0
  let sweep = vector(1)
  let qla   = vector(1)
  let qra   = vector(1)
  let qlb   = vector(1)
  let qrb   = vector(1)
else
  let sweep = s_a[$&first,$&final]
  let qla   = qla_t[$&first,$&final]
  let qra   = qra_t[$&first,$&final]
  let w_in  = w_at[$&first,$&final]
  let qlb   = (w_in + sweep * rail) / 2
  let qrb   = (w_in - sweep * rail) / 2
end
