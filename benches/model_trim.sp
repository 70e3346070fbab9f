model_trim: raw offset at code 64 and the step of each trim bit, for the model's parameters
* Run by benches/model.py (command bench model) with the corner's header and netlist in front.
* The follower's signal path as in the trim bench, on 1 nF; the code is held at 64 until {tlead}
* (power-up and settling, the trim bench's lead), then each bit is set alone for {tcode}, and last
* the top bit is cleared (code 0):
*   slot 0: 64, slot k+1: 64 + 2^k (k = 0..5), slot 7: 0
* so w_k = vos(64) - vos(64 + 2^k) and w_6 = vos(0) - vos(64): the model's
* vos = vos_raw - sum_k (b_k - b_k(64)) w_k.

* SUPPLIES AND INPUT
vdd vdda 0 pwl(0 0 20u {vdd})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* FOLLOWER, SIGNAL PATH ONLY (as in the trim bench)
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k

* CODE SLOTS, AT THE SHIFTERS' OUTPUT LEVELS (THE RAILS), 100 ns edges
.param tcode=10u tedge=100n tlead=350u
vb6 b6 0 pwl(0 0 20u {vdd} {tlead+7*tcode} {vdd} {tlead+7*tcode+tedge} 0)
vbb6 bb6 0 pwl(0 0 {tlead+7*tcode} 0 {tlead+7*tcode+tedge} {vdd})
vb5 b5 0 pulse(0 {vdd} {tlead+6*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb5 bb5 0 pulse({vdd} 0 {tlead+6*tcode} {tedge} {tedge} {tcode-tedge} 1)
vb4 b4 0 pulse(0 {vdd} {tlead+5*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb4 bb4 0 pulse({vdd} 0 {tlead+5*tcode} {tedge} {tedge} {tcode-tedge} 1)
vb3 b3 0 pulse(0 {vdd} {tlead+4*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb3 bb3 0 pulse({vdd} 0 {tlead+4*tcode} {tedge} {tedge} {tcode-tedge} 1)
vb2 b2 0 pulse(0 {vdd} {tlead+3*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb2 bb2 0 pulse({vdd} 0 {tlead+3*tcode} {tedge} {tedge} {tcode-tedge} 1)
vb1 b1 0 pulse(0 {vdd} {tlead+2*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb1 bb1 0 pulse({vdd} 0 {tlead+2*tcode} {tedge} {tedge} {tcode-tedge} 1)
vb0 b0 0 pulse(0 {vdd} {tlead+1*tcode} {tedge} {tedge} {tcode-tedge} 1)
vbb0 bb0 0 pulse({vdd} 0 {tlead+1*tcode} {tedge} {tedge} {tcode-tedge} 1)
vcal cal 0 0
vcalb calb 0 pwl(0 0 20u {vdd})
vpark park 0 0
vparkb parkb 0 pwl(0 0 20u {vdd})

* END OF THE RUN, read back so that an aborted run prints no figure
vstop tstop 0 {tlead+8*tcode}
rstop tstop 0 1meg
.save v(tstop) v(vout) v(vin)
* Steps of at most 0.2 us, as in the trim bench
.tran 0.2u {tlead+8*tcode}
.control
run
let n = length(time)
if time[n-1] > 0.999*v(tstop)[0]
* offset at the end of each slot, averaged over its last 1 us
  let vos = vector(8)
  let s = 0
  while s < 8
    let t1 = 350u + (s + 0.9)*10u
    let t2 = 350u + (s + 0.99)*10u
    meas tran vo avg v(vout) from=$&t1 to=$&t2
    meas tran vi avg v(vin) from=$&t1 to=$&t2
    let vos[s] = (vo - vi)*1e3
    let s = s + 1
  end
  let w0 = vos[0] - vos[1]
  let w1 = vos[0] - vos[2]
  let w2 = vos[0] - vos[3]
  let w3 = vos[0] - vos[4]
  let w4 = vos[0] - vos[5]
  let w5 = vos[0] - vos[6]
  let w6 = vos[7] - vos[0]
  let v64 = vos[0]
  echo "vos_raw_mv = $&v64"
  echo "w0_mv = $&w0"
  echo "w1_mv = $&w1"
  echo "w2_mv = $&w2"
  echo "w3_mv = $&w3"
  echo "w4_mv = $&w4"
  echo "w5_mv = $&w5"
  echo "w6_mv = $&w6"
end
.endc
.end
