* Behavioural stand-in for kavit_dac: each sub-DAC's current from its data lines, on the output while CK selects it
.subckt kavit_dac AVDD DVDD VSS IREF CK a6 a5 a4 a3 a2 a1 a0 ab2 ab1 ab0 b6 b5 b4 b3 b2 b1 b0 bb2 bb1 bb0 OUTP OUTN
Riref IREF VSS 28.35k
Rdvdd DVDD VSS 9k
Bcode_a code_a VSS V = (8*(v(a6) + v(a5) + v(a4) + v(a3) + v(a2) + v(a1) + v(a0)) + 4*v(ab2) + 2*v(ab1) + v(ab0)) / v(DVDD)
Bcode_b code_b VSS V = (8*(v(b6) + v(b5) + v(b4) + v(b3) + v(b2) + v(b1) + v(b0)) + 4*v(bb2) + 2*v(bb1) + v(bb0)) / v(DVDD)
Bshare share VSS V = v(CK) / v(DVDD)
Rp AVDD OUTP 200
Rn AVDD OUTN 200
Rdump AVDD DUMP 100
Bn OUTN VSS I = 1m/63 * (v(share)*v(code_a) + (1 - v(share))*v(code_b))
Bp OUTP VSS I = 1m - 1m/63 * (v(share)*v(code_a) + (1 - v(share))*v(code_b))
Bdump DUMP VSS I = 1m
.ends kavit_dac
