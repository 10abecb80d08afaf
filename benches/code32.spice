* FAGLO static trim at midcode

* Hold code 100000 with calibration done
VT5 trim5_in 0 {vddl}
VT4 trim4_in 0 0
VT3 trim3_in 0 0
VT2 trim2_in 0 0
VT1 trim1_in 0 0
VT0 trim0_in 0 0
VCD cal_done_in 0 {vddl}
VCC cmp_clk_in 0 0
