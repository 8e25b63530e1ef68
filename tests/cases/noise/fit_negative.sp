* Deliberately garbled spectra: the low-passed source with one bias point negative at 100 MHz
let white = 1e-22
let level = 1e-20
let pole = 0.44e6
let count = 7
let offsets = vector(count)*0
let pair_s = vector(24*count)*0
let tail_s = vector(8*count)*0 + white
let coil_loss = 0
let bank_loss = 0
let m = 0
while m < count
  let offsets[m] = 1e6*10^(m/3)
  let m = m + 1
end
let k = 0
while k < 24
  let amplitude_k = 1 + cos(2*pi*kick_phase[k])
  let m = 0
  while m < count
    let pair_s[k*count+m] = white + level*amplitude_k^2/(1+(offsets[m]/pole)^2)
    let m = m + 1
  end
  let k = k + 1
end
let pair_s[5*count+6] = -white
let expected_flicker = 1
