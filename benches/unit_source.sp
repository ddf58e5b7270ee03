unit source: output impedance at the cascode drain

* PARAMETERS
.param iunit={1m/63}
.param vnode=0.39

* FORCE
* The AMUX and switch leave the cascode drain of the weight-1 cell, the lowest
* of any cell, 0.98 V or less below DVDD (0.647 V at ss in the sizing run)
Vd d 0 {vdd-0.98} ac 1
Iref 0 vbn {iunit}
Fservo vbn 0 Vd -1
Cbn vbn 0 1e3
Vnode nref 0 {vnode}
Ecas vbcs 0 nref xdut.x 1000
Rcas vbcs vbc 1meg
Cbc vbc 0 1e3

* DUT
Xdut d vbn vbc 0 kavit_unit_source

* MEASURE
.control
set num_threads=1
op
let id_ua = -i(vd) * 1e6
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let node_v = v(xdut.x)
print id_ua vbn_v vbc_v node_v
ac lin 1 1 1
let ro_mohm = 1e-6 / mag(i(vd))
print ro_mohm
ac lin 1 10meg 10meg
let z10m_mohm = 1e-6 / mag(i(vd))
print z10m_mohm
.endc
.end
