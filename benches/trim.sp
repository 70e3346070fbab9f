trim: offset of the follower at each of the 128 codes, DC

* SUPPLIES AND INPUT
* The supplies ramp up in 20 us and code 0 is held until {tlead}: at slow the operating point of
* this loop is not found by gmin or source stepping, and the transient one left codes 0-7 unsettled.
* At slow the follower takes about 250 us from power-up to settle at code 0 (the trim DAC starts
* with VIN, and stage 2 then climbs on Cm): a lead of 150 us read steps of 0.9 mV at codes 0-10.
vdd vdda 0 pwl(0 0 20u {vdd})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* FOLLOWER, SIGNAL PATH ONLY
* The blocks of the analog level that carry the offset: bias, amplifier, trim DAC and input switch.
* The comparator, por and shifters draw no DC current from them, so the comparator's inputs are
* loaded by their wires alone.
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k

* CODE COUNTER
* The codes 0 to 127 are stepped in time, {tcode} each, as a binary counter at vdda levels (the
* shifters' outputs sit at the rails): bit k is a pulse of period 2^(k+1) tcode with 100 ns edges.
* A DC sweep over the codes needs gmin stepping at every point in this 120 dB loop and stalls at
* some, so the follower settles on its 1 nF instead (about 0.6 us a time constant).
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
* output is released. Both are low through the supply ramp: raised there, they stopped some seeds
* at 14-23 us (timestep too small at vin).
vcal cal 0 pwl(0 0 25u 0 25.1u {vdd} 60u {vdd} 60.1u 0)
vcalb calb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 60u 0 60.1u {vdd})
vpark park 0 pwl(0 0 25u 0 25.1u {vdd} 62u {vdd} 62.1u 0)
vparkb parkb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 62u 0 62.1u {vdd})


.save v(vout) v(vin)
* Steps of at most 0.5 us, read on a 0.2 us grid. With 1 us steps an earlier circuit stalled at
* 540 us (trouble at vin, tt and slow; design notes).
.tran 0.2u {tlead+128*tcode} 0 0.5u
.control
run
* OFFSET AT THE END OF EACH CODE'S SLOT
* On the 0.2 us grid of the run, 23.75 points into each 5 us slot (tcode and tlead above), eight
* time constants of the follower on 1 nF at slow after the code changes.
linearize v(vout) v(vin)
let vos = vector(128)
let c = 0
while c < 128
  let k = floor((350u + (c + 0.95)*5u)/0.2u)
  let vos[c] = (v(vout)[k] - v(vin)[k])*1e3
  let c = c + 1
end
* STEPS BETWEEN ADJACENT CODES
let d = vos[1,127] - vos[0,126]
let dmax = vecmax(abs(d))
let dmin = vecmin(abs(d))
let nonmono = 0
let c = 0
while c < 127
  if d[c]*d[63] le 0
    let nonmono = nonmono + 1
  end
  let c = c + 1
end
let up = abs(vos[127]-vos[64])
let dn = abs(vos[0]-vos[64])
let range = up
if dn < up
  let range = dn
end
let v0 = vos[0]
let v64 = vos[64]
let v127 = vos[127]
echo "step_max_mv = $&dmax"
echo "step_min_mv = $&dmin"
echo "range_mv = $&range"
echo "nonmonotonic_steps = $&nonmono"
echo "vos_code0_mv = $&v0"
echo "vos_code64_mv = $&v64"
echo "vos_code127_mv = $&v127"

* CURVE FOR THE DATASHEET, after the figures: the offset against the trim code, in a plot of its
* own with the code as its scale, into trim.dat in the run's folder (scripts/datasheet_plots.py)
set vosplot = $curplot
setplot new
let code = vector(128)
let vos_mv = {$vosplot}.vos
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.dat vos_mv
.endc
.end
