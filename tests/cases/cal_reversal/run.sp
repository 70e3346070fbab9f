* run at ff, 3.6 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=2 method=gear reltol=1e-4 trtol=1
.temp 85
.param vdd=3.6
.param vcore=1.32
.param tramp=1m
.include cells.spice
.subckt mitrimbuffer_analog vdda vcore vss vin vout fb t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n
xbias vdda vss ib_ota ib_dac ib_por bias_ok bias
xpor vdda vcore vss bias_ok vin ib_por por por_n_hv por
xdn_por vcore vss por_n_hv por_n leveldn
xup6 vdda vcore vss t6 bb6 b6 por levelup
xup5 vdda vcore vss t5 b5 bb5 por levelup
xup4 vdda vcore vss t4 b4 bb4 por levelup
xup3 vdda vcore vss t3 b3 bb3 por levelup
xup2 vdda vcore vss t2 b2 bb2 por levelup
xup1 vdda vcore vss t1 b1 bb1 por levelup
xup0 vdda vcore vss t0 b0 bb0 por levelup
xup_cal vdda vcore vss cal_n calb cal por levelup
xup_park vdda vcore vss park_n parkb park por levelup
xup_ck vdda vcore vss cmp_ck ck ckb por levelup
xota vdda vss vin inn vout trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda vss vin ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xmux vdda vss vin fb inn cal calb inmux
xcmp vdda vss vref_cal n2 ck q qb comparator
xdn_cmp vcore vss q cmp leveldn
cw_inn inn vss 10f
cw_n2 n2 vss 15f
cw_vref vref_cal vss 15f
cw_trimp trimp vss 10f
cw_trimn trimn vss 10f
cw_ck ck vss 10f
cw_fb fb vss 10f
.ends mitrimbuffer_analog
.subckt mitrimbuffer vdda vcore vss vin vout clk done
xan vdda vcore vss vin vout vout t6 t5 t4 t3 t2 t1 t0 cal_n park_n cmp_ck cmp por_n mitrimbuffer_analog
alogic_in [por_n cmp] [d_rst_n d_cmp] cal_logic_in
alogic [clk d_rst_n d_cmp] [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done] cal_logic
alogic_out [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_n d_park_n d_cmp_ck d_done]  [l_t6 l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_cal_n l_park_n l_cmp_ck l_done] cal_logic_out
.model cal_logic_in adc_bridge(in_low=0.45 in_high=0.65 rise_delay=0.1n fall_delay=0.1n)
.model cal_logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=20n t_fall=20n)
xo_t6 t6 l_t6 vcore vss sg13g2_buf_1
xo_t5 t5 l_t5 vcore vss sg13g2_buf_1
xo_t4 t4 l_t4 vcore vss sg13g2_buf_1
xo_t3 t3 l_t3 vcore vss sg13g2_buf_1
xo_t2 t2 l_t2 vcore vss sg13g2_buf_1
xo_t1 t1 l_t1 vcore vss sg13g2_buf_1
xo_t0 t0 l_t0 vcore vss sg13g2_buf_1
xo_cal cal_n l_cal_n vcore vss sg13g2_buf_1
xo_park park_n l_park_n vcore vss sg13g2_buf_1
xo_ck cmp_ck l_cmp_ck vcore vss sg13g2_buf_1
xo_done done l_done vcore vss sg13g2_buf_1
cw_por_n por_n vss 5f
cw_cmp cmp vss 5f
cw_t6 t6 vss 20f
cw_t5 t5 vss 20f
cw_t4 t4 vss 20f
cw_t3 t3 vss 20f
cw_t2 t2 vss 20f
cw_t1 t1 vss 20f
cw_t0 t0 vss 20f
cw_cal cal_n vss 20f
cw_park park_n vss 20f
cw_ck cmp_ck vss 20f
.ends mitrimbuffer
.model cal_logic d_cosim simulation="ivlng" sim_args=["../../../build/rtl/cal_logic.vvp"]
.param tramp=100u
vdd vdda 0 pwl(0 0 {tramp} {vdd})
vcc vcore 0 pwl(0 0 {tramp} {vcore})
vsrc vsrc 0 pwl(0 0 {tramp/2} 1.2)
rsrc vsrc vin 10k
vclk_f clk_f 0 0.5
aclk clk_f clk_free clk_1mhz
.model clk_1mhz d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
adone [done] [done_d] done_in
.model done_in adc_bridge(in_low=0.45 in_high=0.65 rise_delay=1n fall_delay=1n)
agate [clk_free ~done_d] clk clk_and
.model clk_and d_and(rise_delay=1n fall_delay=1n)
vbp bp 0 pwl(0 0 0.48u 0 0.481u 1 1.48u 0) r=0.48u
rbp bp 0 1k
xdut vdda vcore 0 vin vout clk done mitrimbuffer
resr vout vc 0.05
cl vc 0 1n
radc vout 0 60k
cdone done 0 10f
vstop tstop 0 {tramp+1.4m}
rstop tstop 0 1meg
.save v(tstop) v(vdda) v(vin) v(vout) v(done) v(xdut.xan.park) i(vdd)
.tran 0.5u {tramp+1.4m} 0 2u
.control
stop when v(done) > 0.6
run
if v(done)[length(time)-1] > 0.6 & time[length(time)-1] < 0.999*v(tstop)[0]
delete all
alter @vbp[pwl] = [ 0 0 1 0 ]
resume
end
let tfin = v(tstop)[0]
let aborted = 0
if time[length(time)-1] < 0.999*tfin
let aborted = 1
end
let tend = time[length(time)-1]
let e = abs(v(vout)-v(vin))
let tw = tend - 20u
meas tran e_end avg e from=$&tw to=$&tend
let vos = e_end*1e3
let dmax = vecmax(v(done))
if dmax < 0.6
let vos = 99
end
let tq = tend - 50u
meas tran i_end avg i(vdd) from=$&tq to=$&tend
let iq = -i_end*1e6
if dmax < 0.6
let iq = 999
end
if aborted > 0
let vos = 99
let iq = 999
end
echo "vos_abs_mv = $&vos"
echo "iq_ua = $&iq"
.endc
.param vdd=3.6
.param vcore=1.32
.param tramp=1m
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
