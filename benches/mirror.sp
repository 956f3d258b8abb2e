cascode mirror and iafccm at 100 uA, output resistance, ratio and bandwidth

.param vcm=1.65 iref=100u ibias=5u

* Each copy has ideal sources and a load bias of its own, so the AC sources of one copy never
* reach another and one ac run serves them all.

* supply and references
vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
vcasc_n casc_n 0 {vcm}
vcasc_p casc_p 0 {vcm}

* cascode_mirror_n_m
xcascode_n_lo in_cascode_n_lo out_cascode_n_lo casc_n 0 cascode_mirror_n_m
xcascode_n_mid in_cascode_n_mid out_cascode_n_mid casc_n 0 cascode_mirror_n_m
xcascode_n_hi in_cascode_n_hi out_cascode_n_hi casc_n 0 cascode_mirror_n_m
xcascode_n_bw in_cascode_n_bw out_cascode_n_bw casc_n 0 cascode_mirror_n_m
iin_cascode_n_lo vdd in_cascode_n_lo {iref}
iin_cascode_n_mid vdd in_cascode_n_mid {iref}
iin_cascode_n_hi vdd in_cascode_n_hi {iref}
iin_cascode_n_bw vdd in_cascode_n_bw dc {iref} ac 1
vout_cascode_n_lo out_cascode_n_lo 0 dc {vcm-0.3} ac 1
vout_cascode_n_mid out_cascode_n_mid 0 dc {vcm} ac 1
vout_cascode_n_hi out_cascode_n_hi 0 dc {vcm+0.3} ac 1
rload_cascode_n out_cascode_n_bw cm 1k
cload_cascode_n out_cascode_n_bw cm 0.5p

* cascode_mirror_p_m
xcascode_p_lo in_cascode_p_lo out_cascode_p_lo casc_p vdd cascode_mirror_p_m
xcascode_p_mid in_cascode_p_mid out_cascode_p_mid casc_p vdd cascode_mirror_p_m
xcascode_p_hi in_cascode_p_hi out_cascode_p_hi casc_p vdd cascode_mirror_p_m
xcascode_p_bw in_cascode_p_bw out_cascode_p_bw casc_p vdd cascode_mirror_p_m
iin_cascode_p_lo in_cascode_p_lo 0 {iref}
iin_cascode_p_mid in_cascode_p_mid 0 {iref}
iin_cascode_p_hi in_cascode_p_hi 0 {iref}
iin_cascode_p_bw in_cascode_p_bw 0 dc {iref} ac 1
vout_cascode_p_lo out_cascode_p_lo 0 dc {vcm-0.3} ac 1
vout_cascode_p_mid out_cascode_p_mid 0 dc {vcm} ac 1
vout_cascode_p_hi out_cascode_p_hi 0 dc {vcm+0.3} ac 1
rload_cascode_p out_cascode_p_bw cm 1k
cload_cascode_p out_cascode_p_bw cm 0.5p

* iafccm_n_m, each copy with its own load bias
xiafccm_n_lo in_iafccm_n_lo out_iafccm_n_lo bias_iafccm_n_lo vdd 0 iafccm_n_m
xiafccm_n_mid in_iafccm_n_mid out_iafccm_n_mid bias_iafccm_n_mid vdd 0 iafccm_n_m
xiafccm_n_hi in_iafccm_n_hi out_iafccm_n_hi bias_iafccm_n_hi vdd 0 iafccm_n_m
xiafccm_n_bw in_iafccm_n_bw out_iafccm_n_bw bias_iafccm_n_bw vdd 0 iafccm_n_m
xbias_iafccm_n_lo bias_iafccm_n_lo bias_iafccm_n_lo vdd vdd guard_ring_p_m
xbias_iafccm_n_mid bias_iafccm_n_mid bias_iafccm_n_mid vdd vdd guard_ring_p_m
xbias_iafccm_n_hi bias_iafccm_n_hi bias_iafccm_n_hi vdd vdd guard_ring_p_m
xbias_iafccm_n_bw bias_iafccm_n_bw bias_iafccm_n_bw vdd vdd guard_ring_p_m
ibias_iafccm_n_lo bias_iafccm_n_lo 0 {ibias}
ibias_iafccm_n_mid bias_iafccm_n_mid 0 {ibias}
ibias_iafccm_n_hi bias_iafccm_n_hi 0 {ibias}
ibias_iafccm_n_bw bias_iafccm_n_bw 0 {ibias}
iin_iafccm_n_lo vdd in_iafccm_n_lo {iref}
iin_iafccm_n_mid vdd in_iafccm_n_mid {iref}
iin_iafccm_n_hi vdd in_iafccm_n_hi {iref}
iin_iafccm_n_bw vdd in_iafccm_n_bw dc {iref} ac 1
vout_iafccm_n_lo out_iafccm_n_lo 0 dc {vcm-0.3} ac 1
vout_iafccm_n_mid out_iafccm_n_mid 0 dc {vcm} ac 1
vout_iafccm_n_hi out_iafccm_n_hi 0 dc {vcm+0.3} ac 1
rload_iafccm_n out_iafccm_n_bw cm 1k
cload_iafccm_n out_iafccm_n_bw cm 0.5p

* iafccm_p_m
xiafccm_p_lo in_iafccm_p_lo out_iafccm_p_lo bias_iafccm_p_lo vdd 0 iafccm_p_m
xiafccm_p_mid in_iafccm_p_mid out_iafccm_p_mid bias_iafccm_p_mid vdd 0 iafccm_p_m
xiafccm_p_hi in_iafccm_p_hi out_iafccm_p_hi bias_iafccm_p_hi vdd 0 iafccm_p_m
xiafccm_p_bw in_iafccm_p_bw out_iafccm_p_bw bias_iafccm_p_bw vdd 0 iafccm_p_m
xbias_iafccm_p_lo bias_iafccm_p_lo bias_iafccm_p_lo 0 0 guard_ring_n_m
xbias_iafccm_p_mid bias_iafccm_p_mid bias_iafccm_p_mid 0 0 guard_ring_n_m
xbias_iafccm_p_hi bias_iafccm_p_hi bias_iafccm_p_hi 0 0 guard_ring_n_m
xbias_iafccm_p_bw bias_iafccm_p_bw bias_iafccm_p_bw 0 0 guard_ring_n_m
ibias_iafccm_p_lo vdd bias_iafccm_p_lo {ibias}
ibias_iafccm_p_mid vdd bias_iafccm_p_mid {ibias}
ibias_iafccm_p_hi vdd bias_iafccm_p_hi {ibias}
ibias_iafccm_p_bw vdd bias_iafccm_p_bw {ibias}
iin_iafccm_p_lo in_iafccm_p_lo 0 {iref}
iin_iafccm_p_mid in_iafccm_p_mid 0 {iref}
iin_iafccm_p_hi in_iafccm_p_hi 0 {iref}
iin_iafccm_p_bw in_iafccm_p_bw 0 dc {iref} ac 1
vout_iafccm_p_lo out_iafccm_p_lo 0 dc {vcm-0.3} ac 1
vout_iafccm_p_mid out_iafccm_p_mid 0 dc {vcm} ac 1
vout_iafccm_p_hi out_iafccm_p_hi 0 dc {vcm+0.3} ac 1
rload_iafccm_p out_iafccm_p_bw cm 1k
cload_iafccm_p out_iafccm_p_bw cm 0.5p

.control
* cascode bias
* The cascode gates start at v(IN) + 0.55 V (N) or v(IN) - 0.55 V (P). That leaves the mirror
* devices short of 0.55 V by the cascodes' body effect, so two more passes take out the error at NA.
op
let casc_n = v(in_cascode_n_mid) + 0.55
let casc_p = v(in_cascode_p_mid) - 0.55
alter vcasc_n dc = casc_n
alter vcasc_p dc = casc_p
repeat 2
  op
  let casc_n = v(casc_n) + 0.55 - v(xcascode_n_mid.na)
  let casc_p = v(casc_p) - 0.55 + v(vdd) - v(xcascode_p_mid.na)
  alter vcasc_n dc = casc_n
  alter vcasc_p dc = casc_p
end

* ratio at vcm
op
let vds_cascode_n = v(xcascode_n_mid.na)
let vds_cascode_p = v(vdd) - v(xcascode_p_mid.na)
let ratio_cascode_n = -i(vout_cascode_n_mid)/100u
let ratio_cascode_p = i(vout_cascode_p_mid)/100u
let ratio_iafccm_n = -i(vout_iafccm_n_mid)/100u
let ratio_iafccm_p = i(vout_iafccm_p_mid)/100u
print vds_cascode_n vds_cascode_p ratio_cascode_n ratio_cascode_p ratio_iafccm_n ratio_iafccm_p

* output resistance at 1 kHz
* Each of the three points is printed as well, so that the figure at VCM can be held against the
* hand analysis, which works from the operating point at VCM.
ac lin 1 1k 1k
foreach cell cascode_n cascode_p iafccm_n iafccm_p
  compose rout_all values 1e-6/mag(i(vout_{$cell}_lo)) 1e-6/mag(i(vout_{$cell}_mid)) 1e-6/mag(i(vout_{$cell}_hi))
  let rout_{$cell}_mohm = vecmin(rout_all)
  let rout_{$cell}_lo_mohm = rout_all[0]
  let rout_{$cell}_mid_mohm = rout_all[1]
  let rout_{$cell}_hi_mohm = rout_all[2]
end
print rout_cascode_n_mohm rout_cascode_p_mohm rout_iafccm_n_mohm rout_iafccm_p_mohm
print rout_cascode_n_lo_mohm rout_cascode_n_mid_mohm rout_cascode_n_hi_mohm
print rout_cascode_p_lo_mohm rout_cascode_p_mid_mohm rout_cascode_p_hi_mohm
print rout_iafccm_n_lo_mohm rout_iafccm_n_mid_mohm rout_iafccm_n_hi_mohm
print rout_iafccm_p_lo_mohm rout_iafccm_p_mid_mohm rout_iafccm_p_hi_mohm

* current gain into 1 kohm and 0.5 pF
ac dec 20 1k 10g
foreach cell cascode_n cascode_p iafccm_n iafccm_p
  let gain_{$cell} = db(v(out_{$cell}_bw)/1k)
  let level = gain_{$cell}[0] - 3
  meas ac bw_{$cell} when gain_{$cell}=$&level fall=1
  let bw_{$cell}_mhz = bw_{$cell}/1e6
end
print bw_cascode_n_mhz bw_cascode_p_mhz bw_iafccm_n_mhz bw_iafccm_p_mhz

* z range
* OUT of the middle copies steps from 0.1 V to 3.2 V in 0.1 V, and the range is the first and last
* step at which rout meets its row (2 Mohm, 20 Mohm for the iafccm). Zero for both means none.
foreach cell cascode_n cascode_p iafccm_n iafccm_p
  set found_{$cell} = 0
  set zlo_{$cell} = 0
  set zhi_{$cell} = 0
end
set vz = 0.1
repeat 32
  foreach cell cascode_n cascode_p iafccm_n iafccm_p
    alter vout_{$cell}_mid dc = $vz
  end
  ac lin 1 1k 1k
  if 1e-6/mag(i(vout_cascode_n_mid)) >= 2
    if $found_cascode_n = 0
      set zlo_cascode_n = $vz
      set found_cascode_n = 1
    end
    set zhi_cascode_n = $vz
  end
  if 1e-6/mag(i(vout_cascode_p_mid)) >= 2
    if $found_cascode_p = 0
      set zlo_cascode_p = $vz
      set found_cascode_p = 1
    end
    set zhi_cascode_p = $vz
  end
  if 1e-6/mag(i(vout_iafccm_n_mid)) >= 20
    if $found_iafccm_n = 0
      set zlo_iafccm_n = $vz
      set found_iafccm_n = 1
    end
    set zhi_iafccm_n = $vz
  end
  if 1e-6/mag(i(vout_iafccm_p_mid)) >= 20
    if $found_iafccm_p = 0
      set zlo_iafccm_p = $vz
      set found_iafccm_p = 1
    end
    set zhi_iafccm_p = $vz
  end
  let next = $vz + 0.1
  set vz = "$&next"
  destroy
end
let z_lo_cascode_n_v = $zlo_cascode_n
let z_hi_cascode_n_v = $zhi_cascode_n
let z_lo_cascode_p_v = $zlo_cascode_p
let z_hi_cascode_p_v = $zhi_cascode_p
let z_lo_iafccm_n_v = $zlo_iafccm_n
let z_hi_iafccm_n_v = $zhi_iafccm_n
let z_lo_iafccm_p_v = $zlo_iafccm_p
let z_hi_iafccm_p_v = $zhi_iafccm_p
print z_lo_cascode_n_v z_hi_cascode_n_v z_lo_cascode_p_v z_hi_cascode_p_v z_lo_iafccm_n_v z_hi_iafccm_n_v z_lo_iafccm_p_v z_hi_iafccm_p_v
.endc

.end
