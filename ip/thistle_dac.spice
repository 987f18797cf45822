.subckt thistle_dac vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4
xcore vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core
xbuffer vdd vss ladder out out pd ibias thistle_buffer
xbias vdd vss pd ibias thistle_bias
.ends thistle_dac
