inl_probe: endpoint INL of both sub-DACs of the block from a DC sweep of the code

* OPTIONS
* A shunt of 1e12 ohm on every node. Without it every code fell back to gmin stepping at tt, and a
* wire that a fault leaves open has no DC path. At ff each code still takes a short gmin step
.options klu rshunt=1e12
.nodeset v(iref)={vdd < 1.71 ? 0.954 : vdd > 1.89 ? 0.916 : 0.934}
+ v(xdac.xcore_vbc)={vdd < 1.71 ? 1.384 : vdd > 1.89 ? 1.22 : 1.307}

* FORCE
* Both sub-DACs take the same code. CK high puts A on the output, CK low B
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd iref {2m/63}
Vck ck 0 {vdd}
Vcode code 0 0

* Thermometer lines T[i] high from code 8 (i + 1) up, binary lines the low three bits
Bt6 t6 0 V = floor(v(code) / 8 + 0.01) > 6 ? {vdd} : 0
Bt5 t5 0 V = floor(v(code) / 8 + 0.01) > 5 ? {vdd} : 0
Bt4 t4 0 V = floor(v(code) / 8 + 0.01) > 4 ? {vdd} : 0
Bt3 t3 0 V = floor(v(code) / 8 + 0.01) > 3 ? {vdd} : 0
Bt2 t2 0 V = floor(v(code) / 8 + 0.01) > 2 ? {vdd} : 0
Bt1 t1 0 V = floor(v(code) / 8 + 0.01) > 1 ? {vdd} : 0
Bt0 t0 0 V = floor(v(code) / 8 + 0.01) > 0 ? {vdd} : 0
Bb2 b2 0 V = floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01) > 0.5 ? {vdd} : 0
Bb1 b1 0 V = floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01) > 0.5 ? {vdd} : 0
Bb0 b0 0 V = floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01) > 0.5 ? {vdd} : 0

* DUT
Xdac avdd dvdd 0 iref ck t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 outp outn kavit_dac

* MEASURE
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
let out_a = v(outp) - v(outn)
let lsb_a = (out_a[63] - out_a[0]) / 63
let inl_a = (out_a - out_a[0]) / lsb_a - v(code)
wrdata inl_probe_a.txt out_a inl_a
let inl_a_lsb = vecmax(abs(inl_a))
let fs_a_mv = 1000 * (out_a[63] - out_a[0])
alter vck dc = 0
dc vcode 0 63 1
let out_b = v(outp) - v(outn)
let lsb_b = (out_b[63] - out_b[0]) / 63
let inl_b = (out_b - out_b[0]) / lsb_b - v(code)
wrdata inl_probe_b.txt out_b inl_b
let inl_b_lsb = vecmax(abs(inl_b))
let fs_b_mv = 1000 * (out_b[63] - out_b[0])
let inl_a_lsb = dc1.inl_a_lsb
let fs_a_mv = dc1.fs_a_mv
print inl_a_lsb fs_a_mv inl_b_lsb fs_b_mv
.endc
.end
