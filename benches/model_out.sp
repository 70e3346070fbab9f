model_out: the output stage and the high-gain path's node n2, for the model's currents and rates
* Run by benches/model.py (command bench model) with the corner's header and netlist in front.
* The follower's signal path as in the mismatch bench, code 64, run mode; VOUT (and with it the
* sense) is driven by a source through 100 Ohm that follows VIN up with the supplies, then holds
* VOUT 10 mV below VIN and 10 mV above (10 us each), 0.2 V below (as the rising 0.2 V step leaves it
* at first), 0.3 V below (the output resistance from the change of current) and 0.2 V above (100 us
* each). No ADC load: the figures are the amplifier's own.
* 10 mV below and above: n2 moves at the pair's linear rate, gm1 / Cm times the residual (a1).
* 0.2 V below: n2 falls to its low rail at its largest rate (srdn); then Cm, its n2 plate held at the
* rail, takes the pair's excess at trimn, which rises (srb) over vbst to the top of its range: while
* it rises M1 is off and M14 carries the boost (ibst above the sustained current, qbst in all);
* once trimn is at the top, M14 carries its sustained source current (isrc).
* 0.2 V above: trimn first returns, then n2 climbs from its low rail to its high rail at its
* largest rising rate (srup); M14 is off, so the current into VOUT is M13's, read against n2 on the
* way up (its square law: n2 at 10 and 50 uA) and at the top (the sustained sink current, isnk).

* SUPPLIES AND INPUT
vdd vdda 0 pwl(0 0 20u {vdd})
vsrc vsrc 0 pwl(0 0 20u 1.2)
rsrc vsrc vin 10k

* FOLLOWER, SIGNAL PATH ONLY (as in the mismatch bench)
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xota vdda 0 vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda 0 vin vout inn cal calb inmux
cw_n2 n2 0 15f
cw_vref vref_cal 0 15f

* THE OUTPUT HELD
vfrc vf 0 pwl(0 0 20u 1.2 300u 1.2 301u 1.19 310u 1.19 311u 1.21 320u 1.21 321u 1.0 420u 1.0
+ 421u 0.9 520u 0.9 521u 1.4)
rfrc vf vout 100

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
vcal cal 0 0
vcalb calb 0 pwl(0 0 20u {vdd})
vpark park 0 0
vparkb parkb 0 pwl(0 0 20u {vdd})

* END OF THE RUN, read back so that an aborted run prints no figure
vstop tstop 0 620u
rstop tstop 0 1meg
.save v(tstop) v(vout) v(vin) i(vfrc) v(n2) v(trimn)
* Steps of at most 0.5 us, as in the mismatch bench
.tran 0.5u 620u
.control
run
let n = length(time)
if time[n-1] > 0.999*v(tstop)[0]
* i(vfrc) is the current into the source's + terminal: the amplifier's current out of VOUT
  meas tran isrc avg i(vfrc) from=400u to=420u
* the boost: M14's peak above the sustained current, and its charge above it over 79 us
  meas tran ipk max i(vfrc) from=321u to=350u
  meas tran qall integ i(vfrc) from=321u to=400u
  let qb_pc = (qall - isrc*79u)*1e12
  let ibst_ua = (ipk - isrc)*1e6
  meas tran isrc2 avg i(vfrc) from=500u to=520u
  meas tran isnk avg i(vfrc) from=600u to=620u
  let isrc_ua = isrc*1e6
  let isrc2_ua = isrc2*1e6
  let isnk_ua = -isnk*1e6
* n2's rate per volt of residual: its slopes over the 10 mV holds against the residual there (the
* raw offset adds to one and takes from the other, and drops out of their sum)
  meas tran n2f1 find v(n2) at=302u
  meas tran n2f2 find v(n2) at=309u
  meas tran n2r1 find v(n2) at=312u
  meas tran n2r2 find v(n2) at=319u
  let res = v(vin) - v(vout)
  meas tran ef avg res from=302u to=309u
  meas tran er avg res from=312u to=319u
  let a1 = ((n2f1 - n2f2) + (n2r2 - n2r1))/(7*(ef - er))
* n2 and trimn at rest, and at the ends of the first 0.2 V hold and of the last (the rails, trimn's
* top)
  meas tran n2r avg v(n2) from=290u to=300u
  meas tran tnr avg v(trimn) from=290u to=300u
  meas tran n2lo avg v(n2) from=400u to=420u
  meas tran tntop avg v(trimn) from=400u to=420u
  meas tran n2hi avg v(n2) from=600u to=620u
  let vbst = tntop - tnr
* n2's falling rate from 70 % to 25 % of its rest level, trimn's rise over the middle half of its
* range, n2's rising rate over the middle 40 % of its range
  let l1 = 0.7*n2r
  let l2 = 0.25*n2r
  meas tran tdn1 when v(n2)=$&l1 fall=1 from=320u
  meas tran tdn2 when v(n2)=$&l2 fall=1 from=320u
  let b1 = tnr + 0.25*vbst
  let b2 = tnr + 0.75*vbst
  meas tran tb1 when v(trimn)=$&b1 rise=1 from=320u
  meas tran tb2 when v(trimn)=$&b2 rise=1 from=320u
  let c1 = n2lo + 0.3*(n2hi - n2lo)
  let c2 = n2lo + 0.7*(n2hi - n2lo)
  meas tran tup1 when v(n2)=$&c1 rise=1 from=520u
  meas tran tup2 when v(n2)=$&c2 rise=1 from=520u
  let srdn = (l1 - l2)/(tdn2 - tdn1)*1e-6
  let srb = 0.5*vbst/(tb2 - tb1)*1e-6
  let srup = (c2 - c1)/(tup2 - tup1)*1e-6
* M13's law: n2 where the current into VOUT (M13's, M14 being off) passes 10 and 50 uA
  meas tran n2i10 find v(n2) when i(vfrc)=-10u fall=1 from=520u
  meas tran n2i50 find v(n2) when i(vfrc)=-50u fall=1 from=520u
  echo "isrc_ua = $&isrc_ua"
  echo "isrc2_ua = $&isrc2_ua"
  echo "ibst_ua = $&ibst_ua"
  echo "qbst_pc = $&qb_pc"
  echo "isnk_ua = $&isnk_ua"
  echo "a1_per_us = $&a1"
  echo "n2lo_v = $&n2lo"
  echo "n2hi_v = $&n2hi"
  echo "srdn_vus = $&srdn"
  echo "srup_vus = $&srup"
  echo "srb_vus = $&srb"
  echo "vbst_v = $&vbst"
  echo "n2_10ua_v = $&n2i10"
  echo "n2_50ua_v = $&n2i50"
end
.endc
.end
