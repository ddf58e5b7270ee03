bias: cascode mirror and unit array, with a weight-8 cell behind its switch

* OPTIONS
* The array is extracted with resistance, which KLU solves some ten times faster
.options klu

* PARAMETERS
.param iunit={1m/63}
.param iref={2*iunit}
.param lowered=0

* FORCE
* At full scale the AMUX holds a sub-DAC line 0.9 to 0.94 V below DVDD
* (0.681 V at ss in the sizing run); the second point lowers it by 100 mV
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd vbn {iref}
Vline line 0 {vdd-0.94-lowered}
Voff off 0 {vdd-0.94}
Vrest rest 0 {vdd-0.98}

* DUT
* REF is tied to VBN, so IREF sets the unit gates through the array's reference stacks
Xmirror vbn vbc avdd 0 kavit_cascode_mirror
Xarray a8 rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest
+ vbn vbn vbc 0 kavit_unit_array
Xpair a8 line off dvdd 0 0 kavit_switch_pair_w8

* MEASURE
.control
set num_threads=1
op
let iref_margin_v = v(avdd) - v(vbn)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let cell_v = v(a8)
let i8 = -i(vline)
let i8_ratio = i8 / (8 * 1m / 63)
print iref_margin_v vbn_v vbc_v cell_v i8_ratio
set full = "$&i8"
alterparam lowered=0.1
reset
op
let headroom_lsb = abs(-i(vline) - $full) / (1m / 63)
print headroom_lsb
.endc
.end
