fdccii dc: follower and current gains, Eq. 1 slopes, Z offset currents, tracking, offsets and supply current

.param vcm=1.65 ibias=20u form=0

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd ib {ibias}
* each Y is VCM plus a swept source
vy1 y1 cm 0
vy2 y2 cm 0
vy3 y3 cm 0
vy4 y4 cm 0

* each X is 10 kohm to VCM, with a current source and a series probe
vprobe_xp xpl xp 0
vprobe_xn xnl xn 0
rxp xpl cm 10k
rxn xnl cm 10k
ixp cm xpl 0
ixn cm xnl 0

* each Z returns to VCM through 1 kohm, with a series probe of the current into Z, so an offset
* current of 1 uA moves Z by 1 mV
vprobe_zp zpl zp 0
vprobe_zn znl zn 0
rzp zpl cm 1k
rzn znl cm 1k

xdut vdd 0 ib y1 y2 y3 y4 xp xn zp zn fdccii

* the long form (--at form=1) for the datasheets
.csparam long_form = {form}

.control
op
let idd_ma = -1000 * i(vsupply)
let vx_offset_plus_mv = 1000 * (v(xp) - v(y1))
let vx_offset_minus_mv = 1000 * (v(xn) - v(cm))
let z_offset_plus_ua = 1e6 * i(vprobe_zp)
let z_offset_minus_ua = 1e6 * i(vprobe_zn)
print idd_ma vx_offset_plus_mv vx_offset_minus_mv z_offset_plus_ua z_offset_minus_ua

* slopes of XP and XN against each Y, three points about VCM
dc vy1 -10m 10m 10m
let vx_vy_plus = (v(xp)[2] - v(xp)[0]) / (v(y1)[2] - v(y1)[0])
let vx_vy_minus = -(v(xn)[2] - v(xn)[0]) / (v(y1)[2] - v(y1)[0])
let eq1_xp_y1 = vx_vy_plus
let eq1_xn_y1 = vx_vy_minus
print vx_vy_plus vx_vy_minus eq1_xp_y1 eq1_xn_y1
dc vy2 -10m 10m 10m
let eq1_xp_y2 = -(v(xp)[2] - v(xp)[0]) / (v(y2)[2] - v(y2)[0])
let eq1_xn_y2 = (v(xn)[2] - v(xn)[0]) / (v(y2)[2] - v(y2)[0])
print eq1_xp_y2 eq1_xn_y2
dc vy3 -10m 10m 10m
let eq1_xp_y3 = (v(xp)[2] - v(xp)[0]) / (v(y3)[2] - v(y3)[0])
let null_xn_y3 = (v(xn)[2] - v(xn)[0]) / (v(y3)[2] - v(y3)[0])
print eq1_xp_y3 null_xn_y3
dc vy4 -10m 10m 10m
let null_xp_y4 = (v(xp)[2] - v(xp)[0]) / (v(y4)[2] - v(y4)[0])
let eq1_xn_y4 = (v(xn)[2] - v(xn)[0]) / (v(y4)[2] - v(y4)[0])
print null_xp_y4 eq1_xn_y4

* current gains, +-10 uA into XP and -+10 uA into XN, and the X resistance with the 10 kohm taken out
dc ixp -10u 10u 10u
let iz_plus_ratio = (i(vprobe_zp)[2] - i(vprobe_zp)[0]) / (i(vprobe_xp)[2] - i(vprobe_xp)[0])
let rx_plus_ohm = 1 / ((i(vprobe_xp)[2] - i(vprobe_xp)[0]) / (v(xp)[2] - v(xp)[0]) - 1e-4)
let iz_plus_error_pct = 100 * (iz_plus_ratio - 1)
print iz_plus_ratio iz_plus_error_pct rx_plus_ohm
dc ixn 10u -10u -10u
let iz_minus_ratio = (i(vprobe_zn)[2] - i(vprobe_zn)[0]) / (i(vprobe_xn)[2] - i(vprobe_xn)[0])
let rx_minus_ohm = 1 / ((i(vprobe_xn)[2] - i(vprobe_xn)[0]) / (v(xn)[2] - v(xn)[0]) - 1e-4)
let iz_minus_error_pct = 100 * (iz_minus_ratio - 1)
print iz_minus_ratio iz_minus_error_pct rx_minus_ohm

* tracking over Y1 = VCM +-0.5 V with the offset at VCM removed, in 10 mV steps in the long form
if long_form > 0.5
  dc vy1 -0.5 0.5 10m
  let centre = 50
else
  dc vy1 -0.5 0.5 0.5
  let centre = 1
end
let error_plus = abs((v(xp) - v(xp)[centre]) - (v(y1) - v(y1)[centre]))
let error_minus = abs((v(xn) - v(xn)[centre]) + (v(y1) - v(y1)[centre]))
let x_track_plus_pct = 100 * vecmax(error_plus) / 0.5
let x_track_minus_pct = 100 * vecmax(error_minus) / 0.5
print x_track_plus_pct x_track_minus_pct
.endc

.end
