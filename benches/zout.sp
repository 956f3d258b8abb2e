fdccii zout: Z+ and Z- output resistance at 1 kHz

.param vcm=1.65 ibias=20u form=0

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd ib {ibias}
rxp xp cm 10k
rxn xn cm 10k

* each Z is held at VCM by a test source, driven in turn
vtest_zp zp 0 dc {vcm} ac 0
vtest_zn zn 0 dc {vcm} ac 0

xdut vdd 0 ib cm cm cm cm xp xn zp zn fdccii

.control
alter vtest_zp ac = 1
ac dec 1 1k 1k
let rz_plus_mohm = 1e-6 / abs(i(vtest_zp))
print rz_plus_mohm
alter vtest_zp ac = 0
alter vtest_zn ac = 1
ac dec 1 1k 1k
let rz_minus_mohm = 1e-6 / abs(i(vtest_zn))
print rz_minus_mohm
.endc

.end
