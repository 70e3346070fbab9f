cal_vl_count: comparator always low, every bit cleared, code 0 (trim_lv 64)
.param cmp_level=0
.include logic.inc
