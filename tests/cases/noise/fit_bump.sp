* Source into tank_p with a bump at 46 MHz only, over a 10 pA/rtHz floor
let white = 1e-22
let level = 1e-23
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
    let pair_s[k*count+m] = white + level*amplitude_k^2*(m eq 5)
    let m = m + 1
  end
  let k = k + 1
end
let expected_flicker = 2*offsets[5]*0.25^2*level
