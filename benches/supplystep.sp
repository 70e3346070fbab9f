supplystep: VDDA steps inside its rated range, run-mode follower at 10 nF; por firings and VOUT's deviation
.include "$ROOT/circuits/mitrimbuffer_analog.spice"
.param code=64 thold=100u vlo=2.5 vhi=3.6

* SUPPLIES AND INPUT
* From {vdd} VDDA moves to the top of the range, then steps down and up between 2.5 V and 3.6 V, first
* with 1 us edges and then with 10 us edges, holding 100 us after each edge.
.param t0=20u
.param t1={t0+10u+thold}
.param t2={t1+1u+thold}
.param t3={t2+1u+thold}
.param t4={t3+10u+thold}
.param tend={t4+10u+thold}
vdd vdda 0 dc {vdd} pwl(0 {vdd} {t0} {vdd} {t0+10u} {vhi} {t1} {vhi} {t1+1u} {vlo} {t2} {vlo} {t2+1u} {vhi}
+ {t3} {vhi} {t3+10u} {vlo} {t4} {vlo} {t4+10u} {vhi})
vcc vcore 0 {vcore}
vsrc vsrc 0 1.2
rsrc vsrc vin 10k

* FOLLOWER
xdut vdda vcore 0 vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
resr vout vc 0.05
cl vc 0 10n
radc vout 0 60k

.include "$ROOT/benches/run_mode.inc"

* END OF THE RUN, read back so that an aborted run prints failing figures, never partial ones
vstop tstop 0 {tend}
rstop tstop 0 1meg
vt0 tt0 0 {t0}
rt0 tt0 0 1meg
.save v(tstop) v(tt0) v(vdda) v(vin) v(vout) v(xdut.por)
.include "$ROOT/benches/op_guard.inc"
.control
if $opbad > 0
  echo "por_fires = 99"
  echo "dev_mv = 999"
  quit 0
end
let tfin = v(tstop)
tran 0.1u $&tfin 0 1u
let tfin = v(tstop)[0]
let n = length(time)
let fires = 99
let dev = 999
if time[n-1] > 0.999*tfin

* POR FIRINGS: rising crossings of half the supply
  let above = v(xdut.por) - 0.5*v(vdda)
  let fires = 0
  let k = 1
  while k < n
    if above[k] > 0
      if above[k-1] <= 0
        let fires = fires + 1
      end
    end
    let k = k + 1
  end

* VOUT'S LARGEST DEVIATION FROM ITS VALUE BEFORE THE FIRST EDGE
  let t0 = v(tt0)[0]
  meas tran vref find v(vout) at=$&t0
  let dev = vecmax(abs(v(vout) - vref))*1e3
end
echo "por_fires = $&fires"
echo "dev_mv = $&dev"
.endc
.end
