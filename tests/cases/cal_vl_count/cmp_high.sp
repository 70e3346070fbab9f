cal_vl_count: comparator always high, every bit kept, code 127 (trim_lv 63)
.param cmp_level=1.2
.include logic.inc
