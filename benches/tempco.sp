tempco: offset of the follower with the trim code found at 27 C, held at -20 C and 85 C

* SUPPLIES AND INPUT
* As in the trim bench: the supplies ramp up in 20 us, and the follower settles on its 1 nF.
vdd vdda 0 pwl(0 0 20u {vdd})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* FOLLOWER, SIGNAL PATH ONLY
* The blocks that carry the offset (bias, amplifier, trim DAC, input switch), as in the trim bench.
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k

* THE SEARCH AT 27 C: CODE COUNTER
* Codes 0 to 127 stepped in time, {tcode} each, after a lead of {tlead}, at the shifters' output
* levels (the rails), exactly as in the trim bench. The code kept is the one whose offset is
* nearest zero, which is what the calibration's search converges to.
.param tcode=5u tedge=100n tlead=350u
vb0 b0 0 pulse(0 {vdd} {tlead+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vbb0 bb0 0 pulse({vdd} 0 {tlead+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vb1 b1 0 pulse(0 {vdd} {tlead+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vbb1 bb1 0 pulse({vdd} 0 {tlead+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vb2 b2 0 pulse(0 {vdd} {tlead+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vbb2 bb2 0 pulse({vdd} 0 {tlead+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vb3 b3 0 pulse(0 {vdd} {tlead+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vbb3 bb3 0 pulse({vdd} 0 {tlead+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vb4 b4 0 pulse(0 {vdd} {tlead+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vbb4 bb4 0 pulse({vdd} 0 {tlead+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vb5 b5 0 pulse(0 {vdd} {tlead+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vbb5 bb5 0 pulse({vdd} 0 {tlead+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vb6 b6 0 pulse(0 {vdd} {tlead+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
vbb6 bb6 0 pulse({vdd} 0 {tlead+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
* Calibrating and parked from 25 us to 60 us, as the logic holds them before it closes the loop: the
* OTA's mirror bias filter (about 33 us at tt) is bypassed while parked and has settled when the
* output is released. Both are low through the supply ramp: raised there, they stopped some of the
* trim bench's seeds at 14-23 us (timestep too small at vin).
vcal cal 0 pwl(0 0 25u 0 25.1u {vdd} 60u {vdd} 60.1u 0)
vcalb calb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 60u 0 60.1u {vdd})
vpark park 0 pwl(0 0 25u 0 25.1u {vdd} 62u {vdd} 62.1u 0)
vparkb parkb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 62u 0 62.1u {vdd})

.save v(vout) v(vin) v(vdda)
* Steps of at most 0.5 us, as in the trim bench (see there)
.tran 0.2u {tlead+128*tcode} 0 0.5u
.control
* SEARCH AT 27 C
* The offset at the end of each code's slot, on the run's 0.2 us grid (tlead 350 us, tcode 5 us).
* Values carried from one run to the next are kept as variables: each run makes a new plot.
option temp=27
run
set ok = 1
let n = length(time)
if time[n-1] < 0.999*(350u + 128*5u)
  set ok = 0
end
linearize v(vout) v(vin) v(vdda)
let vos = vector(128)
let c = 0
while c < 128
  let k = floor((350u + (c + 0.95)*5u)/0.2u)
  let vos[c] = (v(vout)[k] - v(vin)[k])*1e3
  let c = c + 1
end
let code = 0
let best = abs(vos[0])
let c = 1
while c < 128
  if abs(vos[c]) < best
    let best = abs(vos[c])
    let code = c
  end
  let c = c + 1
end
let vos27 = vos[code]
let vd = v(vdda)[length(time)-1]
set code = "$&code"
set vos27 = "$&vos27"

* HOLD THE CODE
* Each line steps from 0 to its level with the supply's 20 us ramp and stays there.
let lb = vector(7)
let lbb = vector(7)
let j = 0
while j < 7
  let bit = floor(code/2^j) - 2*floor(code/2^(j+1))
  let lb[j] = bit*vd
  let lbb[j] = (1 - bit)*vd
  let j = j + 1
end
let l = lb[0]
let lx = lbb[0]
alter @vb0[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb0[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[1]
let lx = lbb[1]
alter @vb1[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb1[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[2]
let lx = lbb[2]
alter @vb2[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb2[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[3]
let lx = lbb[3]
alter @vb3[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb3[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[4]
let lx = lbb[4]
alter @vb4[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb4[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[5]
let lx = lbb[5]
alter @vb5[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb5[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]
let l = lb[6]
let lx = lbb[6]
alter @vb6[pulse] = [ 0 $&l 0 20u 20u 1 2 ]
alter @vbb6[pulse] = [ 0 $&lx 0 20u 20u 1 2 ]

* OFFSET AT -20 C AND 85 C
* Each from power-up, as the buffer would meet that temperature, settled for 400 us (the search
* run's lead shows the follower settled by 250 us at slow); the mean of the last 20 us.
option temp=-20
tran 0.5u 400u
if time[length(time)-1] < 0.999*400u
  set ok = 0
end
let err = v(vout) - v(vin)
meas tran vcold avg err from=380u to=400u
let vcold = vcold*1e3
set vcold = "$&vcold"
option temp=85
tran 0.5u 400u
if time[length(time)-1] < 0.999*400u
  set ok = 0
end
let err = v(vout) - v(vin)
meas tran vhot avg err from=380u to=400u
let vhot = vhot*1e3
let vcold = $vcold
let vmax = abs(vcold)
if abs(vhot) > vmax
  let vmax = abs(vhot)
end
* An aborted run prints no figure.
if $ok > 0
  echo "code = $code"
  echo "vos27_mv = $vos27"
  echo "vos_cold_mv = $&vcold"
  echo "vos_hot_mv = $&vhot"
  echo "vos_max_mv = $&vmax"
end
.endc
.end
