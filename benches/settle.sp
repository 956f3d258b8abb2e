fdccii settle: X and Z after small steps on Y1 and in the X current, with X open, 10 kohm and 10 kohm with 2 pF

.param vcm=1.65 ibias=20u form=0
.param ystep=10m istep=10u ty=50n tx=550n

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}

* a step on Y1 at ty, then a step of current into XP at tx
vy1 y1 cm pwl 0 0 {ty} 0 {ty + 1n} {ystep}
ix_open cm x_open pwl 0 0 {tx} 0 {tx + 1n} {istep}
ix_r cm x_r pwl 0 0 {tx} 0 {tx + 1n} {istep}
ix_rc cm x_rc pwl 0 0 {tx} 0 {tx + 1n} {istep}

* each copy has its own bias, X load and 1 kohm on each Z
ibias_open vdd ib_open {ibias}
ibias_r vdd ib_r {ibias}
ibias_rc vdd ib_rc {ibias}
rx_r x_r cm 10k
rx_rc x_rc cm 10k
cx_rc x_rc cm 2p
rxn_r xn_r cm 10k
rxn_rc xn_rc cm 10k
cxn_rc xn_rc cm 2p
rz_open z_open cm 1k
rz_r z_r cm 1k
rz_rc z_rc cm 1k
rzn_open zn_open cm 1k
rzn_r zn_r cm 1k
rzn_rc zn_rc cm 1k
xopen vdd 0 ib_open y1 cm cm cm x_open xn_open z_open zn_open fdccii
xr vdd 0 ib_r y1 cm cm cm x_r xn_r z_r zn_r fdccii
xrc vdd 0 ib_rc y1 cm cm cm x_rc xn_rc z_rc zn_rc fdccii

* the long form (--at form=1) for the datasheets
.csparam long_form = {form}

.control
if long_form > 0.5
  tran 0.1n 1050n 0 0.1n
else
  tran 0.5n 1050n 0 0.5n
end

* settling time: the last time outside 1 % of the step, up to 450 ns after it
let start = 50e-9
foreach node x_open x_r x_rc xn_open xn_r xn_rc z_r z_rc zn_r zn_rc
  let before = start - 1e-9
  let settle_from = start + 400e-9
  let settle_to = start + 450e-9
  meas tran initial find v($node) at = $&before
  meas tran final avg v($node) from = $&settle_from to = $&settle_to
  let outside = (abs(v($node) - final) gt 0.01 * abs(final - initial)) * (time gt start) * (time lt settle_to)
  let settle_y_{$node}_ns = (vecmax(outside * time) - start) * 1e9
  let step_y_{$node}_mv = (final - initial) * 1e3
  print settle_y_{$node}_ns step_y_{$node}_mv
end
let start = 550e-9
foreach node x_open x_r x_rc z_open z_r z_rc
  let before = start - 1e-9
  let settle_from = start + 400e-9
  let settle_to = start + 450e-9
  meas tran initial find v($node) at = $&before
  meas tran final avg v($node) from = $&settle_from to = $&settle_to
  let outside = (abs(v($node) - final) gt 0.01 * abs(final - initial)) * (time gt start) * (time lt settle_to)
  let settle_i_{$node}_ns = (vecmax(outside * time) - start) * 1e9
  let step_i_{$node}_mv = (final - initial) * 1e3
  print settle_i_{$node}_ns step_i_{$node}_mv
end
.endc

.end
