switch: weight-8 pair and its driver, gate crossing with the data toggling at 125 MS/s

* PARAMETERS
.param iunit={1m/63}
.param period=16n
.param edge=100p

* FORCE
* At full scale the AMUX holds a sub-DAC line 0.9 to 0.94 V below DVDD
* (0.681 V at ss in the sizing run), so both drains sit at the lower end
Vdvdd dvdd 0 {vdd}
Vdp dp 0 {vdd-0.94}
Vdn dn 0 {vdd-0.94}
Vd d 0 pulse(0 {vdd} 4n {edge} {edge} {period/2-edge} {period})
Icell cs 0 {8*iunit}

* DUT
Xdriver d gp gn dvdd 0 kavit_switch_driver
Xpair cs dp dn gp gn 0 kavit_switch_pair_w8

* MEASURE
.control
set num_threads=1
tran 2p 38n 0 5p
let upper = v(gp) * (v(gp) ge v(gn)) + v(gn) * (v(gp) lt v(gn))
meas tran gate_cross_v min upper from=6n to=38n
meas tran cs_min_v min v(cs) from=6n to=38n
print gate_cross_v cs_min_v
.endc
.end
