thistle-trim whole circuit from power-up through code steps

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODES
* Power up with pd high, release it at 30 us, then hold each code for 10 us.
* The reference and pd rise with the supply, as they would on the chip.
* Each code change takes 1 ps, so that the pins' 5 ns edges go straight to
* the new code. Over 1 ns codeval passed through every code between, and the
* low bits' sources toggled hundreds of times in picosecond time steps.
vsupply vdd 0 pwl(0 0 20u {vdd})
vrefsource vrefpin 0 pwl(0 0 20u {vref})
vpd pdsource 0 pwl(0 0 20u {vdd} 30u {vdd} 30.01u 0)
vcode codeval 0 pwl(0 8 40u 8 40.000001u 1015 50u 1015 50.000001u 512 60u 512 60.000001u 511
+ 70u 511 70.000001u 341 80u 341 80.000001u 682 90u 682 90.000001u 64 100u 64 100.000001u 960 110u 960)

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
save v(out) v(vrefpin) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)
tran 20n 110u 0 100n

* SETTLED VALUES
meas tran v8 avg v(out) from=39u to=40u
meas tran v1015 avg v(out) from=49u to=50u
meas tran v512 avg v(out) from=59u to=60u
meas tran v511 avg v(out) from=69u to=70u
meas tran v341 avg v(out) from=79u to=80u
meas tran v682 avg v(out) from=89u to=90u
meas tran v64 avg v(out) from=99u to=100u
meas tran v960 avg v(out) from=109u to=110u

* BIAS
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran ibias_final avg ibias from=100u to=110u
meas tran nominal_final avg nominal from=100u to=110u

* FIGURES
let lsb = (v1015 - v8) / 1007
meas tran vref_final avg v(vrefpin) from=100u to=110u
let span_nominal = vref_final * 1007 / 1024
let span_ratio = (v1015 - v8) / span_nominal
let e1 = abs(v512 - v8 - 504 * lsb) / lsb
let e2 = abs(v511 - v8 - 503 * lsb) / lsb
let e3 = abs(v341 - v8 - 333 * lsb) / lsb
let e4 = abs(v682 - v8 - 674 * lsb) / lsb
let e5 = abs(v64 - v8 - 56 * lsb) / lsb
let e6 = abs(v960 - v8 - 952 * lsb) / lsb
let track = e1
if e2 gt track
  let track = e2
end
if e3 gt track
  let track = e3
end
if e4 gt track
  let track = e4
end
if e5 gt track
  let track = e5
end
if e6 gt track
  let track = e6
end
let ibias_ua = ibias_final * 1e6
let nominal_ua = nominal_final * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&nominal_ua"
echo "span_ratio = $&span_ratio"

* A dead bias leaves out at 0 V, and 0 V at both ends gives a flat line with
* no error, so withhold the figure unless the bias runs and the span is right.
if ibias_final lt 0.8 * nominal_final
  echo "error: bias current under 80% of nominal, track_lsb withheld"
else
  if abs(span_ratio - 1) gt 0.03
    echo "error: span from code 8 to 1015 off nominal by more than 3%, track_lsb withheld"
  else
    echo "track_lsb = $&track"
  end
end
.endc
.end
