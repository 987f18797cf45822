thistle-trim supply rejection at codes 512, 1015 and 64

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODE
* Only the supply carries the ac source. The code pins swing to the supply
* node, so a set bit ripples with it as a register on the same supply would.
vsupply vdd 0 dc {vdd} ac 1
vrefsource vrefpin 0 {vref}
vpd pdsource 0 0
vcode codeval 0 512

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1

* Go straight to gmin stepping. Plain Newton from zero fails on this macro,
* and at ss_cold it spent 17 s of each operating point before giving up.
option noopiter
set wr_singlescale
set wr_vecnames
compose codes values 512 1015 64
let at_1k = vector(3)
let at_100k = vector(3)
let at_1m = vector(3)
let lowest = vector(3)
set live = 1
set measured = 1
let index = 0
while index < 3
  let code = codes[index]
  alter vcode dc = $&code
  op

  * LIVE-BIAS GUARD
  * A dead buffer passes no supply ripple either, so the figures need the
  * bias at 80% of nominal and out within 5 mV of the ladder from this point.
  let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
  let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
  let error = v(out) - v(xdut.ladder)
  let ibias_ua = ibias * 1e6
  let error_mv = error * 1e3
  echo "code $&code: ibias $&ibias_ua uA, out - ladder $&error_mv mV"
  if ibias lt 0.8 * nominal or abs(error) gt 5m
    set live = 0
  end

  * REJECTION
  * vdd carries 1 V, so the rejection in dB is -vdb(out). The sentinels show
  * a measure that found no point, since a failed measure keeps its old value.
  ac dec 40 10 10meg
  let rejection = -vdb(out)
  let found_1k = 1e6
  let found_100k = 1e6
  let found_1m = 1e6
  let gain_max = -1e6
  meas ac found_1k find rejection at=1k
  meas ac found_100k find rejection at=100k
  meas ac found_1m find rejection at=1meg
  meas ac gain_max max vdb(out) from=10 to=10meg
  if found_1k gt 1e5 or found_100k gt 1e5 or found_1m gt 1e5 or gain_max lt -1e5
    set measured = 0
  end
  let at_1k[index] = found_1k
  let at_100k[index] = found_100k
  let at_1m[index] = found_1m
  let lowest[index] = -gain_max
  if code eq 512
    wrdata psrr_code512.txt rejection
  end
  setplot const
  let index = index + 1
end

* FIGURES
* Codes 512 and 1015 hold the rows. Code 64 leaves the output device near
* the low rail with less loop gain, and is printed only.
let psrr_1k_512 = at_1k[0]
let psrr_100k_512 = at_100k[0]
let psrr_1m_512 = at_1m[0]
let psrr_min_512 = lowest[0]
let psrr_1k_1015 = at_1k[1]
let psrr_100k_1015 = at_100k[1]
let psrr_1m_1015 = at_1m[1]
let psrr_min_1015 = lowest[1]
let psrr_1k_64 = at_1k[2]
let psrr_100k_64 = at_100k[2]
let psrr_1m_64 = at_1m[2]
let psrr_min_64 = lowest[2]
let psrr_100k = psrr_100k_512
if psrr_100k_1015 lt psrr_100k
  let psrr_100k = psrr_100k_1015
end
let psrr_1m = psrr_1m_512
if psrr_1m_1015 lt psrr_1m
  let psrr_1m = psrr_1m_1015
end
let psrr_min = psrr_min_512
if psrr_min_1015 lt psrr_min
  let psrr_min = psrr_min_1015
end
if $live = 0
  echo "error: a dead bias or a buffer off its input, psrr figures withheld"
else
  if $measured = 0
    echo "error: a rejection measure found no point, psrr figures withheld"
  else
    echo "psrr_1k_code512_db = $&psrr_1k_512"
    echo "psrr_100k_code512_db = $&psrr_100k_512"
    echo "psrr_1m_code512_db = $&psrr_1m_512"
    echo "psrr_min_code512_db = $&psrr_min_512"
    echo "psrr_1k_code1015_db = $&psrr_1k_1015"
    echo "psrr_100k_code1015_db = $&psrr_100k_1015"
    echo "psrr_1m_code1015_db = $&psrr_1m_1015"
    echo "psrr_min_code1015_db = $&psrr_min_1015"
    echo "psrr_1k_code64_db = $&psrr_1k_64"
    echo "psrr_100k_code64_db = $&psrr_100k_64"
    echo "psrr_1m_code64_db = $&psrr_1m_64"
    echo "psrr_min_code64_db = $&psrr_min_64"
    echo "psrr_100k_db = $&psrr_100k"
    echo "psrr_1m_db = $&psrr_1m"
    echo "psrr_min_db = $&psrr_min"
  end
end
.endc
.end
