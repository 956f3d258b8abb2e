fdccii ac: current follower bandwidth and peaking with 0.5 pF on each Z, and the voltage follower's response

.param vcm=1.65 ibias=20u form=0

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd ib {ibias}
ibias_follower vdd ibf {ibias}

* current follower: AC current into XP and its negative into XN
ixp cm xp dc 0 ac 1
ixn cm xn dc 0 ac 1 180
vprobe_zp zpl cm 0
vprobe_zn znl cm 0
rzp zp zpl 1k
rzn zn znl 1k
czp zp 0 0.5p
czn zn 0 0.5p
xdut vdd 0 ib cm cm cm cm xp xn zp zn fdccii

* voltage follower: AC on Y1, 10 kohm on each X
vy1 y1 cm dc 0 ac 1
rxp_follower xpf cm 10k
rxn_follower xnf cm 10k
xfollower vdd 0 ibf y1 cm cm cm xpf xnf cm cm fdccii

* the long form (--at form=1) for the datasheets
.csparam long_form = {form}

.control
if long_form > 0.5
  ac dec 200 1k 3g
else
  ac dec 50 1k 3g
end
let iz_plus = abs(i(vprobe_zp))
let iz_minus = abs(i(vprobe_zn))
let level_plus = iz_plus[0] / sqrt(2)
let level_minus = iz_minus[0] / sqrt(2)
meas ac iz_bw_plus when iz_plus = level_plus fall = 1
meas ac iz_bw_minus when iz_minus = level_minus fall = 1
let iz_bw_plus_mhz = iz_bw_plus / 1e6
let iz_bw_minus_mhz = iz_bw_minus / 1e6
let iz_gain_plus = iz_plus[0]
let iz_gain_minus = iz_minus[0]
let iz_peak_plus_db = db(vecmax(iz_plus) / iz_plus[0])
let iz_peak_minus_db = db(vecmax(iz_minus) / iz_minus[0])
print iz_bw_plus_mhz iz_bw_minus_mhz iz_gain_plus iz_gain_minus iz_peak_plus_db iz_peak_minus_db

let vx_plus = abs(v(xpf))
let vx_minus = abs(v(xnf))
let vx_level_plus = vx_plus[0] / sqrt(2)
let vx_level_minus = vx_minus[0] / sqrt(2)
meas ac vx_bw_plus when vx_plus = vx_level_plus fall = 1
meas ac vx_bw_minus when vx_minus = vx_level_minus fall = 1
let vx_bw_plus_mhz = vx_bw_plus / 1e6
let vx_bw_minus_mhz = vx_bw_minus / 1e6
let vx_peak_plus_db = db(vecmax(vx_plus) / vx_plus[0])
let vx_peak_minus_db = db(vecmax(vx_minus) / vx_minus[0])
print vx_bw_plus_mhz vx_bw_minus_mhz vx_peak_plus_db vx_peak_minus_db
.endc

.end
