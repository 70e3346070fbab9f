* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 trtol=1
.temp 27
.param vdd=3.3
.param vcore=1.2
.include cells.spice
.param code=64
vdd vdda 0 {vdd}
vcc vcore 0 {vcore}
vsrc vsrc 0 1.2
rsrc vsrc vinp 10k
eservo s vsrc vref_cal n2 0.1
vdiff vinn_s s dc 0 ac 1
rinn vinn_s vinn 1k
xbias vdda 0 ib_ota ib_dac ib_por bias_ok bias
xpor_in ib_por ib_por vdda vdda sg13_hv_pmos w=5u l=10u
xota vdda 0 vinp vinn out trimp trimn park parkb n2 vref_cal ib_ota ota
xdac vdda 0 vinp ib_dac b6 b5 b4 b3 b2 b1 b0 bb6 bb5 bb4 bb3 bb2 bb1 bb0 trimp trimn trimdac
xcmp_load vdda 0 n2 vref_cal 0 q_load qb_load comparator
resr out vc 0.05
cl vc 0 1n
radc out 0 60k
vpark park 0 {vdd}
vparkb parkb 0 0
vb6 b6 0 {vdd}
vbb6 bb6 0 0
vb5 b5 0 0
vbb5 bb5 0 {vdd}
vb4 b4 0 0
vbb4 bb4 0 {vdd}
vb3 b3 0 0
vbb3 bb3 0 {vdd}
vb2 b2 0 0
vbb2 bb2 0 {vdd}
vb1 b1 0 0
vbb1 bb1 0 {vdd}
vb0 b0 0 0
vbb0 bb0 0 {vdd}
vcm cm 0 0.9
vramp rp cm pwl(0 -100m 50u -100m 100u 100m)
rcp rp cinp 100k
rcn cm cinn 100k
cw_p cinp 0 15f
cw_n cinn 0 15f
vck lck 0 pulse(0 1.2 2u 5n 5n 495n 1u)
xdrv lck_b lck vcore 0 sg13g2_buf_1
vporoff poroff 0 0
xup vdda vcore 0 lck_b ck ckb poroff levelup
xcmp vdda 0 cinp cinn ck q qb comparator
xdn vcore 0 q qc leveldn
cqc qc 0 5f
.control
ac lin 1 0.1 0.1
let g_x = abs((v(n2) - v(vref_cal))/(v(vinp) - v(vinn)))
let gdb = db(g_x)
echo "gain_n2_db = $&gdb"
alter eservo gain = 0
tran 0.2u 100u 0 20n
meas tran q_before find v(q) at=49u
meas tran t_flip when v(q)=1.0 rise=1 from=50u
let vr = v(rp) - v(cm)
meas tran vos_cmp find vr at=$&t_flip
let vc_mv = vos_cmp*1e3
let vin_uv = abs(vos_cmp)/ac1.g_x*1e6
if q_before > 0.6
let vin_uv = 999
end
echo "vos_cmp_mv = $&vc_mv"
echo "vos_in_uv = $&vin_uv"
.endc
.param vdd=3.3
.param vcore=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
