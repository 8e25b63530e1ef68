* Deliberately garbled spectra: offsets and the tail given, no pair spectrum
let white = 1e-22
let count = 7
let offsets = vector(count)*0
let tail_s = vector(8*count)*0 + white
let coil_loss = 0
let bank_loss = 0
let m = 0
while m < count
  let offsets[m] = 1e6*10^(m/3)
  let m = m + 1
end
let expected_flicker = 1
