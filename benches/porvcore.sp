porvcore: por's core-rail detector, VCORE ramped slowly after VDDA, with bias, a shifter and leveldn
.param tup=10m tvc=300u

* SUPPLIES
* VDDA and VIN are up first. VCORE then rises to its corner value in 10 ms (0.11-0.13 V/ms, so por's
* timer, 50 us at tt, adds about 6 mV there), rests for 1 ms, and falls to 0.85 V in 4 ms for the
* re-assertion.
vdd vdda 0 pwl(0 0 100u {vdd})
vsrc vsrc 0 pwl(0 0 50u 1.2)
rsrc vsrc vin 10k
vcc vcore 0 pwl(0 0 {tvc} 0 {tvc+tup} {vcore} {tvc+tup+1m} {vcore} {tvc+tup+5m} 0.85)

* BIAS AND POR
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
* vpa and vpc read por's own supply currents.
vpa vdda vdda_por 0
vpc vcore vcore_por 0
xpor vdda_por vcore_por 0 bias_ok vin ib_por por por_n_hv por
xdn_por vcore 0 por_n_hv por_n leveldn
xrst rst_in por_n vcore 0 sg13g2_buf_1
cw_por_n por_n 0 5f
* The other bias outputs into PMOS diodes, as in the amplifier and the DAC.
xdo ib_ota ib_ota vdda vdda sg13_hv_pmos w=2u l=4u
xdd ib_dac ib_dac vdda vdda sg13_hv_pmos w=2u l=4u

* ONE SHIFTER AS IN THE BUFFER
* The cal line, asking for the run mode through the stock buffer that drives it, into the shifter,
* whose outputs drive the input switch: it changes state at the release and at the re-assertion.
* A line toggled at 20 kHz stopped the run at 12.35 ms (timestep too small at vin, tt).
vcal cal_src 0 1.2
rcal cal_src cal_in 1k
xocal cal_n cal_in vcore 0 sg13g2_buf_1
cw_cal cal_n 0 20f
xup_cal vdda vcore 0 cal_n calb cal por levelup
xmux vdda 0 vin fb inn cal calb inmux
vfb fb_src 0 1.2
rfb fb_src fb 1k
cw_inn inn 0 10f
* the amplifier's input gate
cinn inn 0 20f

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 {tvc+tup+5m}
rstop tstop 0 1meg
vtvc ttvc 0 {tvc}
rtvc ttvc 0 1meg
vttop tttop 0 {tvc+tup}
rttop tttop 0 1meg
.save v(ttvc) v(tttop) v(tstop) v(vdda) v(vcore) v(por) v(por_n) v(cal) i(vpa) i(vpc)
.tran 1u {tvc+tup+5m}
.control
run
let tfin = v(tstop)[0]
let tvc = v(ttvc)[0]
let ttop = v(tttop)[0]
let tdn = ttop + 1e-3
let tq = tdn - 100e-6
let tlast = tfin - 1e-6
let vrel = 9.99
let vass = -9.99
let vsh = 9.99
let idd_ua = 9999
let icc_na = 9999
if time[length(time)-1] > 0.999*tfin

* RELEASE ON THE WAY UP
* por must be high when VCORE starts, fall on the way up and stay low while VCORE rests.
  meas tran p_start find v(por) at=$&tvc
  meas tran p_rest max v(por) from=$&ttop to=$&tdn
  if p_start > 1.0
    if p_rest < 1.0
      meas tran t_rel when v(por)=1.0 fall=1 from=$&tvc
      meas tran vcore_rel find v(vcore) at=$&t_rel
      let vrel = vcore_rel
    end
  end

* THE SHIFTER LEAVES ITS SAFE STATE (cal high) ONLY WITH THE RELEASE
  meas tran c_start find v(cal) at=$&tvc
  meas tran c_rest max v(cal) from=$&ttop to=$&tdn
  if c_start > 1.0
    if c_rest < 1.0
      meas tran t_cal when v(cal)=1.0 fall=1 from=$&tvc
      meas tran vcore_cal find v(vcore) at=$&t_cal
      let vsh = vcore_cal
    end
  end

* RE-ASSERTION ON THE WAY DOWN
  meas tran p_end find v(por) at=$&tlast
  if p_end > 1.0
    meas tran t_ass when v(por)=1.0 rise=1 from=$&tdn
    meas tran vcore_ass find v(vcore) at=$&t_ass
    let vass = vcore_ass
  end

* POR'S OWN SUPPLY CURRENTS WHILE VCORE RESTS
  meas tran idd avg i(vpa) from=$&tq to=$&tdn
  meas tran icc avg i(vpc) from=$&tq to=$&tdn
  let idd_ua = idd*1e6
  let icc_na = icc*1e9
end
echo "vcore_release_v = $&vrel"
echo "vcore_reassert_v = $&vass"
echo "vcore_shifter_run_v = $&vsh"
echo "ipor_vdda_ua = $&idd_ua"
echo "ipor_vcore_na = $&icc_na"
.endc
.end
