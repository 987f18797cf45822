thistle-trim supply current in power-down

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODE
* Full-scale code and trim words at 31 put every input high, the worst case for
* the input stages; pd is high throughout.
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 {vdd}
vcode codeval 0 1023

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
alter vword6 dc=31
alter vword7 dc=31
alter vword8 dc=31
alter vword9 dc=31
save i(vsupply) i(vrefsource) v(out)
tran 50n 60u 0 1u
meas tran supply avg i(vsupply) from=50u to=60u
meas tran reference avg i(vrefsource) from=50u to=60u
meas tran out_final avg v(out) from=50u to=60u
let ipd = -supply * 1e6
let iref = -reference * 1e6
let out_mv = out_final * 1e3
echo "vref_leakage_ua = $&iref"
echo "out_pd_mv = $&out_mv"
echo "ipd_ua = $&ipd"
.endc
.end
