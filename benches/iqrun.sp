iqrun: supply current and the output stage's currents in run mode, code 64, ADC load, settled after power-up

* SUPPLIES AND INPUT
* The supplies and VIN's source ramp up in 20 us and the follower charges 1 nF and settles well
* before the end. The figures are read at the end of the transient, after the circuit has done its
* job, so that no operating point search (which stalls with mismatch at slow) decides the state.
vdd vdda 0 pwl(0 0 20u {vdd})
vcc vcore 0 pwl(0 0 20u {vcore})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* EVERY BLOCK ON VDDA, SIGNAL PATH AS IN RUN MODE
* Bias, amplifier, trim DAC and input switch carry the state. por and the comparator are in place
* for their supply currents, but the control lines come from sources at the shifters' output
* levels (the rails), as in the mismatch bench: with some mismatch seeds por's headroom detector
* holds reset (design notes), and that must not decide the output stage's figures. The shifters
* draw no static current.
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xpor vdda vcore 0 bias_ok vin ib_por por por_n por
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
xcmp vdda 0 vref_cal n2 ck q qb comparator
cw_inn inn 0 10f
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f
cw_trimp trimp 0 10f
cw_trimn trimn 0 10f
cw_ck ck 0 10f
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
vck ck 0 0

* END OF THE RUN, read back so that an aborted run prints no figure
vstop tstop 0 400u
rstop tstop 0 1meg
.save v(tstop) v(vout) v(vin) i(vdd)
.save @n.xota.xm13.nsg13_hv_nmos[ids] @n.xota.xm14.nsg13_hv_pmos[ids]
* Steps of at most 1 us (the print step); see the trim bench
.tran 1u 400u
.control
run
let n = length(time)
if time[n-1] > 0.999*v(tstop)[0]
  meas tran vo avg v(vout) from=380u to=400u
  meas tran vi avg v(vin) from=380u to=400u
  meas tran iq avg i(vdd) from=380u to=400u
* M13's and M14's drain currents as vectors first: on the drawn OTA each is a sum over its fingers
  let i13_t = @n.xota.xm13.nsg13_hv_nmos[ids]
  let i14_t = @n.xota.xm14.nsg13_hv_pmos[ids]
  meas tran i13 avg i13_t from=380u to=400u
  meas tran i14 avg i14_t from=380u to=400u
* The whole VDDA current, nothing subtracted: the ADC's 20 uA comes out of M13's share.
  let iq_ua = -iq*1e6
  let i13_ua = abs(i13)*1e6
  let i14_ua = abs(i14)*1e6
* A follower that does not hold VIN is in a wrong state, whose currents are no figures.
  if abs(vo - vi) > 10m
    let iq_ua = 999
    let i13_ua = 0
    let i14_ua = 0
  end
  echo "iq_ua = $&iq_ua"
  echo "i_m13_ua = $&i13_ua"
  echo "i_m14_ua = $&i14_ua"
end
.endc
.end
