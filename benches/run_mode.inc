* CONTROL AS THE LOGIC HOLDS IT WHEN RUNNING
* Code {code} on the trim lines, calibration off, output unparked, comparator clock low, each through
* the stock core-rail buffer that drives it in the buffer. The bench sets .param code.
vl6 l6 0 {vcore*(1-floor(code/64))}
vl5 l5 0 {vcore*(floor(code/32)-2*floor(code/64))}
vl4 l4 0 {vcore*(floor(code/16)-2*floor(code/32))}
vl3 l3 0 {vcore*(floor(code/8)-2*floor(code/16))}
vl2 l2 0 {vcore*(floor(code/4)-2*floor(code/8))}
vl1 l1 0 {vcore*(floor(code/2)-2*floor(code/4))}
vl0 l0 0 {vcore*(code-2*floor(code/2))}
vlcal lcal 0 {vcore}
vlpark lpark 0 {vcore}
vlck lck 0 0
xo6 t6 l6 vcore 0 sg13g2_buf_1
xo5 t5 l5 vcore 0 sg13g2_buf_1
xo4 t4 l4 vcore 0 sg13g2_buf_1
xo3 t3 l3 vcore 0 sg13g2_buf_1
xo2 t2 l2 vcore 0 sg13g2_buf_1
xo1 t1 l1 vcore 0 sg13g2_buf_1
xo0 t0 l0 vcore 0 sg13g2_buf_1
xocal cal_n lcal vcore 0 sg13g2_buf_1
xopark park_n lpark vcore 0 sg13g2_buf_1
xock cmp_ck lck vcore 0 sg13g2_buf_1
ccmp cmp 0 5f
cpor por_n 0 5f
