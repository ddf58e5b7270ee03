core: unit array, both switch rows and the cascode mirror, one cell of each sub-DAC on P at a time

* OPTIONS
* The core's resistance network is solved some ten times faster by KLU than by the default
* solver. The sweep's first point must start near the bias of its own corner (IREF and VBC of
* the extracted core at ss, ff and tt), or it falls back to gmin stepping, which ran for over
* ten minutes
* A 1 Tohm shunt on every node keeps the sweep out of gmin stepping. With the decap on VBC,
* the sweep fell back to it four times at tt and five at ff without one,
* and a run took 19 and 28 minutes in place of two
.options klu rshunt=1e12
.nodeset v(iref)={vdd < 1.71 ? 0.954 : vdd > 1.89 ? 0.916 : 0.934}
+ v(xcore.vbc)={vdd < 1.71 ? 1.384 : vdd > 1.89 ? 1.22 : 1.307}

* PARAMETERS
.param iunit={1m/63}
.param iref={2*iunit}
* Full-scale line voltage that the AMUX and loads leave at ss, tt and ff, told apart
* by the supply (ss_switch_line_v, tt_switch_line_v and ff_switch_line_v of the sizing)
.param vline={vdd < 1.71 ? 0.681502 : vdd > 1.89 ? 1.08337 : 0.86984}

* FORCE
Vavdd avdd 0 {vdd}
Iref avdd iref {iref}
Vline_ap a_p 0 {vline}
Vline_an a_n 0 {vline}
Vline_bp b_p 0 {vline}
Vline_bn b_n 0 {vline}

* State k (0 to 9) steers cell k of both sub-DACs to P and the others to N, cells
* counted 8_0 to 8_6, then 4, 2 and 1. State 10 steers every cell to N
Vstate state 0 0
Bgp8_0 gp8_0 0 V = abs(v(state) - 0) < 0.5 ? {vdd} : 0
Bgn8_0 gn8_0 0 V = abs(v(state) - 0) < 0.5 ? 0 : {vdd}
Bgp8_1 gp8_1 0 V = abs(v(state) - 1) < 0.5 ? {vdd} : 0
Bgn8_1 gn8_1 0 V = abs(v(state) - 1) < 0.5 ? 0 : {vdd}
Bgp8_2 gp8_2 0 V = abs(v(state) - 2) < 0.5 ? {vdd} : 0
Bgn8_2 gn8_2 0 V = abs(v(state) - 2) < 0.5 ? 0 : {vdd}
Bgp8_3 gp8_3 0 V = abs(v(state) - 3) < 0.5 ? {vdd} : 0
Bgn8_3 gn8_3 0 V = abs(v(state) - 3) < 0.5 ? 0 : {vdd}
Bgp8_4 gp8_4 0 V = abs(v(state) - 4) < 0.5 ? {vdd} : 0
Bgn8_4 gn8_4 0 V = abs(v(state) - 4) < 0.5 ? 0 : {vdd}
Bgp8_5 gp8_5 0 V = abs(v(state) - 5) < 0.5 ? {vdd} : 0
Bgn8_5 gn8_5 0 V = abs(v(state) - 5) < 0.5 ? 0 : {vdd}
Bgp8_6 gp8_6 0 V = abs(v(state) - 6) < 0.5 ? {vdd} : 0
Bgn8_6 gn8_6 0 V = abs(v(state) - 6) < 0.5 ? 0 : {vdd}
Bgp4 gp4 0 V = abs(v(state) - 7) < 0.5 ? {vdd} : 0
Bgn4 gn4 0 V = abs(v(state) - 7) < 0.5 ? 0 : {vdd}
Bgp2 gp2 0 V = abs(v(state) - 8) < 0.5 ? {vdd} : 0
Bgn2 gn2 0 V = abs(v(state) - 8) < 0.5 ? 0 : {vdd}
Bgp1 gp1 0 V = abs(v(state) - 9) < 0.5 ? {vdd} : 0
Bgn1 gn1 0 V = abs(v(state) - 9) < 0.5 ? 0 : {vdd}

* DUT
Xcore gp8_0 gn8_0 gp8_1 gn8_1 gp8_2 gn8_2 gp8_3 gn8_3 gp8_4 gn8_4 gp8_5 gn8_5 gp8_6 gn8_6
+ gp4 gn4 gp2 gn2 gp1 gn1
+ gp8_0 gn8_0 gp8_1 gn8_1 gp8_2 gn8_2 gp8_3 gn8_3 gp8_4 gn8_4 gp8_5 gn8_5 gp8_6 gn8_6
+ gp4 gn4 gp2 gn2 gp1 gn1
+ a_p a_n b_p b_n iref avdd 0 kavit_dac_core

* MEASURE
* The sweep starts each state from the solution of the one before
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstate 0 10 1
let sink_a_p = -i(vline_ap)
let sink_a_n = -i(vline_an)
let sink_b_p = -i(vline_bp)
let sink_b_n = -i(vline_bn)
wrdata core_lines.txt sink_a_p sink_a_n sink_b_p sink_b_n
let iref_v = vecmax(v(iref))
let iref_margin_v = vecmin(v(avdd) - v(iref))
let a_p_v = mean(v(a_p))
let a_n_v = mean(v(a_n))
let b_p_v = mean(v(b_p))
let b_n_v = mean(v(b_n))
print iref_v iref_margin_v a_p_v a_n_v b_p_v b_n_v
.endc
.end
