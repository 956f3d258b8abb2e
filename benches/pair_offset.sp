differential pair offset at equal drain currents

.param vcm=1.65 itail=40u
.param vdrain_n={vdd-0.8} vdrain_p=0.8

* supply and inputs
vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* n pair
xn inp inn dpn dnn tailn 0 diff_pair_n_m
vdpn dpn 0 {vdrain_n}
vdnn dnn 0 {vdrain_n}
itailn tailn 0 {itail}

* p pair
xp inp inn dpp dnp tailp vdd diff_pair_p_m
vdpp dpp 0 {vdrain_p}
vdnp dnp 0 {vdrain_p}
itailp vdd tailp {itail}

* vos is the v(inp) - v(inn) that balances the drain currents. The tail is ideal, so the slope
* of one drain current against that input is gm/2, which gives gm/Id of one device at balance.
.control
dc vdiff -150m 150m 0.25m
let split_n = i(vdpn) - i(vdnn)
let split_p = i(vdpp) - i(vdnp)
let slope_n_all = deriv(i(vdpn))
let slope_p_all = deriv(i(vdpp))
meas dc vos_n when split_n=0
meas dc vos_p when split_p=0
meas dc id_n find i(vdpn) at=$&vos_n
meas dc id_p find i(vdpp) at=$&vos_p
meas dc slope_n find slope_n_all at=$&vos_n
meas dc slope_p find slope_p_all at=$&vos_p

* figures
let vos_n_mv = 1e3*vos_n
let vos_p_mv = 1e3*vos_p
let id_n_ua = -1e6*id_n
let id_p_ua = 1e6*id_p
let gm_id_n = 2*slope_n/id_n
let gm_id_p = -2*slope_p/id_p
print vos_n_mv gm_id_n id_n_ua
print vos_p_mv gm_id_p id_p_ua
.endc

.end
