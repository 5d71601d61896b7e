* Trim search shared by the testbenches
.control
* TRIM SEARCH
* The bank code whose small-signal resonance with the coil lies nearest 500 MHz at
* 27 C and 1.8 V, as the trim at test sets it. The carrier at the lowest code sits
* 1.65 % below the small-signal resonance (freq's carrier_ratio, 0.983 to 0.984 at
* the three corners), so the resonance is scaled by that before it is compared. The
* deck names its supply VSUP and its I/O supply VIO, drives FTRIM from the parameter
* code, holds EN high at DC when en0 = 1, and has IAC across the coil. The corner's
* supplies and temperature return at the end.
save v(lg) v(lr)
let trim_vdd = @vsup[dc]
let trim_vddio = @vio[dc]
let trim_lo = 0
let trim_hi = 63
let trim_step = 0
let trim_mid = 0
let trim_flo = 0
let trim_fhi = 0
let trim_code = 0
while trim_step < 9
  if trim_step = 0
    let trim_mid = trim_lo
  else
    if trim_step = 1
      let trim_mid = trim_hi
    else
      let trim_mid = floor((trim_lo + trim_hi) / 2)
    end
  end
  alterparam code = $&trim_mid
  alterparam en0 = 1
  alterparam vdd = 1.8
  alterparam vddio = 3.3
  reset
  option temp = 27
  ac lin 201 350e6 650e6
  let trim_y = imag(1 / (v(lg) - v(lr)))
  meas ac trim_f when trim_y = 0 cross = 1
  let trim_f = trim_f / 1.0165
  if trim_step = 0
    let trim_flo = trim_f
  else
    if trim_step = 1
      let trim_fhi = trim_f
    else
      if trim_f > 500e6
        let trim_lo = trim_mid
        let trim_flo = trim_f
      else
        let trim_hi = trim_mid
        let trim_fhi = trim_f
      end
    end
  end
  let trim_step = trim_step + 1
  if trim_hi - trim_lo < 2
    if trim_step > 1
      let trim_step = 9
    end
  end
end
setplot const
let trim_code = trim_hi
if abs(trim_flo - 500e6) < abs(trim_fhi - 500e6)
  let trim_code = trim_lo
end
echo "trim_code = $&trim_code"
alterparam code = $&trim_code
alterparam en0 = 0
alterparam vdd = $&trim_vdd
alterparam vddio = $&trim_vddio
reset
.endc
