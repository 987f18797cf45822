* CODE PINS
* codeval and word6 to word9 carry integers. Each bit reaches its pin through
* 1 kOhm into 5 pF, a 5 ns edge like a register output on a short route, and
* swings to the supply node, so that no pin rises above a ramping supply.
bcode0 code0s 0 v=v(vdd)*(floor((v(codeval)+0.5)/1)-2*floor((v(codeval)+0.5)/2))
rcode0 code0s code0 1k
ccode0 code0 0 5p
bcode1 code1s 0 v=v(vdd)*(floor((v(codeval)+0.5)/2)-2*floor((v(codeval)+0.5)/4))
rcode1 code1s code1 1k
ccode1 code1 0 5p
bcode2 code2s 0 v=v(vdd)*(floor((v(codeval)+0.5)/4)-2*floor((v(codeval)+0.5)/8))
rcode2 code2s code2 1k
ccode2 code2 0 5p
bcode3 code3s 0 v=v(vdd)*(floor((v(codeval)+0.5)/8)-2*floor((v(codeval)+0.5)/16))
rcode3 code3s code3 1k
ccode3 code3 0 5p
bcode4 code4s 0 v=v(vdd)*(floor((v(codeval)+0.5)/16)-2*floor((v(codeval)+0.5)/32))
rcode4 code4s code4 1k
ccode4 code4 0 5p
bcode5 code5s 0 v=v(vdd)*(floor((v(codeval)+0.5)/32)-2*floor((v(codeval)+0.5)/64))
rcode5 code5s code5 1k
ccode5 code5 0 5p
bcode6 code6s 0 v=v(vdd)*(floor((v(codeval)+0.5)/64)-2*floor((v(codeval)+0.5)/128))
rcode6 code6s code6 1k
ccode6 code6 0 5p
bcode7 code7s 0 v=v(vdd)*(floor((v(codeval)+0.5)/128)-2*floor((v(codeval)+0.5)/256))
rcode7 code7s code7 1k
ccode7 code7 0 5p
bcode8 code8s 0 v=v(vdd)*(floor((v(codeval)+0.5)/256)-2*floor((v(codeval)+0.5)/512))
rcode8 code8s code8 1k
ccode8 code8 0 5p
bcode9 code9s 0 v=v(vdd)*(floor((v(codeval)+0.5)/512)-2*floor((v(codeval)+0.5)/1024))
rcode9 code9s code9 1k
ccode9 code9 0 5p

* TRIM PINS
vword6 word6 0 16
vword7 word7 0 16
vword8 word8 0 16
vword9 word9 0 16
btrim6_0 trim6_0s 0 v=v(vdd)*(floor((v(word6)+0.5)/1)-2*floor((v(word6)+0.5)/2))
rtrim6_0 trim6_0s trim6_0 1k
btrim6_1 trim6_1s 0 v=v(vdd)*(floor((v(word6)+0.5)/2)-2*floor((v(word6)+0.5)/4))
rtrim6_1 trim6_1s trim6_1 1k
btrim6_2 trim6_2s 0 v=v(vdd)*(floor((v(word6)+0.5)/4)-2*floor((v(word6)+0.5)/8))
rtrim6_2 trim6_2s trim6_2 1k
btrim6_3 trim6_3s 0 v=v(vdd)*(floor((v(word6)+0.5)/8)-2*floor((v(word6)+0.5)/16))
rtrim6_3 trim6_3s trim6_3 1k
btrim6_4 trim6_4s 0 v=v(vdd)*(floor((v(word6)+0.5)/16)-2*floor((v(word6)+0.5)/32))
rtrim6_4 trim6_4s trim6_4 1k
btrim7_0 trim7_0s 0 v=v(vdd)*(floor((v(word7)+0.5)/1)-2*floor((v(word7)+0.5)/2))
rtrim7_0 trim7_0s trim7_0 1k
btrim7_1 trim7_1s 0 v=v(vdd)*(floor((v(word7)+0.5)/2)-2*floor((v(word7)+0.5)/4))
rtrim7_1 trim7_1s trim7_1 1k
btrim7_2 trim7_2s 0 v=v(vdd)*(floor((v(word7)+0.5)/4)-2*floor((v(word7)+0.5)/8))
rtrim7_2 trim7_2s trim7_2 1k
btrim7_3 trim7_3s 0 v=v(vdd)*(floor((v(word7)+0.5)/8)-2*floor((v(word7)+0.5)/16))
rtrim7_3 trim7_3s trim7_3 1k
btrim7_4 trim7_4s 0 v=v(vdd)*(floor((v(word7)+0.5)/16)-2*floor((v(word7)+0.5)/32))
rtrim7_4 trim7_4s trim7_4 1k
btrim8_0 trim8_0s 0 v=v(vdd)*(floor((v(word8)+0.5)/1)-2*floor((v(word8)+0.5)/2))
rtrim8_0 trim8_0s trim8_0 1k
btrim8_1 trim8_1s 0 v=v(vdd)*(floor((v(word8)+0.5)/2)-2*floor((v(word8)+0.5)/4))
rtrim8_1 trim8_1s trim8_1 1k
btrim8_2 trim8_2s 0 v=v(vdd)*(floor((v(word8)+0.5)/4)-2*floor((v(word8)+0.5)/8))
rtrim8_2 trim8_2s trim8_2 1k
btrim8_3 trim8_3s 0 v=v(vdd)*(floor((v(word8)+0.5)/8)-2*floor((v(word8)+0.5)/16))
rtrim8_3 trim8_3s trim8_3 1k
btrim8_4 trim8_4s 0 v=v(vdd)*(floor((v(word8)+0.5)/16)-2*floor((v(word8)+0.5)/32))
rtrim8_4 trim8_4s trim8_4 1k
btrim9_0 trim9_0s 0 v=v(vdd)*(floor((v(word9)+0.5)/1)-2*floor((v(word9)+0.5)/2))
rtrim9_0 trim9_0s trim9_0 1k
btrim9_1 trim9_1s 0 v=v(vdd)*(floor((v(word9)+0.5)/2)-2*floor((v(word9)+0.5)/4))
rtrim9_1 trim9_1s trim9_1 1k
btrim9_2 trim9_2s 0 v=v(vdd)*(floor((v(word9)+0.5)/4)-2*floor((v(word9)+0.5)/8))
rtrim9_2 trim9_2s trim9_2 1k
btrim9_3 trim9_3s 0 v=v(vdd)*(floor((v(word9)+0.5)/8)-2*floor((v(word9)+0.5)/16))
rtrim9_3 trim9_3s trim9_3 1k
btrim9_4 trim9_4s 0 v=v(vdd)*(floor((v(word9)+0.5)/16)-2*floor((v(word9)+0.5)/32))
rtrim9_4 trim9_4s trim9_4 1k

* POWER-DOWN PIN
rpd pdsource pd 1k
cpd pd 0 5p

* REFERENCE, ROUTES AND LOAD
* Each bench drives vrefpin from its own source vrefsource. The macro's
* shared vref and vss routes, from its pins to the core's star points, are
* drawn metal that the capacitance-only extraction leaves out, so they sit
* here at their reported resistance. A bench that holds the whole macro has
* one vss node, so its core route carries the buffer's and the bias's
* current too; decks that place the blocks apart put those two on vssanalog,
* their own route to the pin.
rvref vrefpin vrefroute 1 noisy=0
rroutevref vrefroute vref {route_vref_ohm}
rroutevss vss 0 {route_vss_ohm}
cload out 0 10p

* BIAS MONITOR
* A replica of the bias resistor at 1 V gives its value at the corner, so
* V(rtop, rbot) turns into the bias current. Its drop is PTAT, 0.1965 mV/K.
xreplica replica 0 0 rppd w=1u l=48u
vreplica replica 0 1
bkelvin kelvin 0 v=temper+273.15
