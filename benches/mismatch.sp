mismatch: offset before trim, at code 64, of the follower settled after power-up

* SUPPLIES AND INPUT
* The supplies ramp up in 20 us and the follower settles on 1 nF. The operating point with
* mismatch failed in 7 of 30 samples even from the run-mode nodesets, so it is not used.
vdd vdda 0 pwl(0 0 20u {vdd})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* FOLLOWER, SIGNAL PATH ONLY
* As in the trim bench: the blocks that carry the offset (bias, amplifier, trim DAC, input switch).
* The comparator, por and shifters draw no DC current from them; the comparator's inputs are
* loaded by their wires. The load plays no part in a DC offset; 1 nF settles sooner.
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k

* CODE 64 AND RUN MODE, AT THE SHIFTERS' OUTPUT LEVELS (THE RAILS)
vb6 b6 0 pwl(0 0 20u {vdd})
vbb6 bb6 0 0
vb5 b5 0 0
vbb5 bb5 0 pwl(0 0 20u {vdd})
vb4 b4 0 0
vbb4 bb4 0 pwl(0 0 20u {vdd})
vb3 b3 0 0
vbb3 bb3 0 pwl(0 0 20u {vdd})
vb2 b2 0 0
vbb2 bb2 0 pwl(0 0 20u {vdd})
vb1 b1 0 0
vbb1 bb1 0 pwl(0 0 20u {vdd})
vb0 b0 0 0
vbb0 bb0 0 pwl(0 0 20u {vdd})
* Calibrating and parked from 25 us to 60 us, as the logic holds them before it closes the loop: the
* OTA's mirror bias filter (about 33 us at tt) is bypassed while parked and has settled when the
* output is released. Both are low through the supply ramp: raised there, they stopped some of the
* trim bench's seeds at 14-23 us (timestep too small at vin).
vcal cal 0 pwl(0 0 25u 0 25.1u {vdd} 60u {vdd} 60.1u 0)
vcalb calb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 60u 0 60.1u {vdd})
vpark park 0 pwl(0 0 25u 0 25.1u {vdd} 62u {vdd} 62.1u 0)
vparkb parkb 0 pwl(0 0 20u {vdd} 25u {vdd} 25.1u 0 62u 0 62.1u {vdd})

* END OF THE RUN, read back so that an aborted run prints no figure
vstop tstop 0 300u
rstop tstop 0 1meg
.save v(tstop) v(vout) v(vin)
* Steps of at most 0.5 us (the print step); see the trim bench
.tran 0.5u 300u
.control
run
let n = length(time)
if time[n-1] > 0.999*v(tstop)[0]
  meas tran vo avg v(vout) from=280u to=300u
  meas tran vi avg v(vin) from=280u to=300u
  let vos = (vo - vi)*1e3
  echo "vos_mv = $&vos"
end
.endc
.end
