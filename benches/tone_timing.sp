tone_timing: the block at fout = 2/5 fs for a warm-up and ten samples, supply currents and the output in the middle of every sample

* OPTIONS
* KLU took a quarter to a half off the transient against the default solver. acct prints
* ngspice's time points, iterations and times for the CI budget
.options klu
.options acct

* PARAMETERS
.param ts=4n
.param edge=50p
* One sample of warm-up before the record. A second one moved no output by more than 11 uV
.param warm=1
.param t0={warm*ts + edge/2}
.param iunit={1m/63}

* FORCE
* CK crosses half-swing at t0 + n ts and is high in the even samples, which sub-DAC A plays.
* Every sample boundary falls on a CK crossing, whatever the warm-up
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd iref {2*iunit}
Vck ck 0 pulse(0 {vdd} {(warm - 2*floor(warm/2))*ts} {edge} {edge} {ts - edge} {2*ts})

* Data lines, written by python -m kavit.tone
* Codes 51 30 14 61 1, nearest half-code tie 0.354 away
Vda_t6 da_t6 0 pwl(0 {vdd} {t0-0.5*ts-edge/2} {vdd} {t0-0.5*ts+edge/2} 0 {t0+7.5*ts-edge/2} 0 {t0+7.5*ts+edge/2} {vdd})
Vda_t5 da_t5 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+7.5*ts-edge/2} 0 {t0+7.5*ts+edge/2} {vdd})
Vda_t4 da_t4 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+7.5*ts-edge/2} 0 {t0+7.5*ts+edge/2} {vdd})
Vda_t3 da_t3 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+7.5*ts-edge/2} 0 {t0+7.5*ts+edge/2} {vdd})
Vda_t2 da_t2 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+5.5*ts-edge/2} 0 {t0+5.5*ts+edge/2} {vdd})
Vda_t1 da_t1 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+5.5*ts-edge/2} 0 {t0+5.5*ts+edge/2} {vdd})
Vda_t0 da_t0 0 pwl(0 {vdd} {t0+3.5*ts-edge/2} {vdd} {t0+3.5*ts+edge/2} 0 {t0+5.5*ts-edge/2} 0 {t0+5.5*ts+edge/2} {vdd})
Vda_b2 da_b2 0 pwl(0 {vdd} {t0-0.5*ts-edge/2} {vdd} {t0-0.5*ts+edge/2} 0 {t0+1.5*ts-edge/2} 0 {t0+1.5*ts+edge/2} {vdd} {t0+3.5*ts-edge/2} {vdd} {t0+3.5*ts+edge/2} 0 {t0+5.5*ts-edge/2} 0 {t0+5.5*ts+edge/2} {vdd})
Vda_b1 da_b1 0 pwl(0 0 {t0-0.5*ts-edge/2} 0 {t0-0.5*ts+edge/2} {vdd} {t0+3.5*ts-edge/2} {vdd} {t0+3.5*ts+edge/2} 0 {t0+5.5*ts-edge/2} 0 {t0+5.5*ts+edge/2} {vdd} {t0+7.5*ts-edge/2} {vdd} {t0+7.5*ts+edge/2} 0)
Vda_b0 da_b0 0 pwl(0 {vdd} {t0+1.5*ts-edge/2} {vdd} {t0+1.5*ts+edge/2} 0 {t0+3.5*ts-edge/2} 0 {t0+3.5*ts+edge/2} {vdd} {t0+5.5*ts-edge/2} {vdd} {t0+5.5*ts+edge/2} 0 {t0+7.5*ts-edge/2} 0 {t0+7.5*ts+edge/2} {vdd})
Vdb_t6 db_t6 0 pwl(0 0 {t0+2.5*ts-edge/2} 0 {t0+2.5*ts+edge/2} {vdd} {t0+4.5*ts-edge/2} {vdd} {t0+4.5*ts+edge/2} 0)
Vdb_t5 db_t5 0 pwl(0 0 {t0+2.5*ts-edge/2} 0 {t0+2.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0)
Vdb_t4 db_t4 0 pwl(0 0 {t0+2.5*ts-edge/2} 0 {t0+2.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0)
Vdb_t3 db_t3 0 pwl(0 0 {t0+2.5*ts-edge/2} 0 {t0+2.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0)
Vdb_t2 db_t2 0 pwl(0 0 {t0+0.5*ts-edge/2} 0 {t0+0.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0)
Vdb_t1 db_t1 0 pwl(0 0 {t0+0.5*ts-edge/2} 0 {t0+0.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0)
Vdb_t0 db_t0 0 pwl(0 0 {t0+0.5*ts-edge/2} 0 {t0+0.5*ts+edge/2} {vdd} {t0+8.5*ts-edge/2} {vdd} {t0+8.5*ts+edge/2} 0)
Vdb_b2 db_b2 0 pwl(0 0 {t0+0.5*ts-edge/2} 0 {t0+0.5*ts+edge/2} {vdd} {t0+4.5*ts-edge/2} {vdd} {t0+4.5*ts+edge/2} 0 {t0+6.5*ts-edge/2} 0 {t0+6.5*ts+edge/2} {vdd} {t0+8.5*ts-edge/2} {vdd} {t0+8.5*ts+edge/2} 0)
Vdb_b1 db_b1 0 pwl(0 0 {t0+0.5*ts-edge/2} 0 {t0+0.5*ts+edge/2} {vdd} {t0+2.5*ts-edge/2} {vdd} {t0+2.5*ts+edge/2} 0 {t0+4.5*ts-edge/2} 0 {t0+4.5*ts+edge/2} {vdd} {t0+8.5*ts-edge/2} {vdd} {t0+8.5*ts+edge/2} 0)
Vdb_b0 db_b0 0 pwl(0 {vdd} {t0+0.5*ts-edge/2} {vdd} {t0+0.5*ts+edge/2} 0 {t0+2.5*ts-edge/2} 0 {t0+2.5*ts+edge/2} {vdd} {t0+6.5*ts-edge/2} {vdd} {t0+6.5*ts+edge/2} 0 {t0+8.5*ts-edge/2} 0 {t0+8.5*ts+edge/2} {vdd})

* DUT
Xdac avdd dvdd 0 iref ck da_t6 da_t5 da_t4 da_t3 da_t2 da_t1 da_t0 da_b2 da_b1 da_b0
+ db_t6 db_t5 db_t4 db_t3 db_t2 db_t1 db_t0 db_b2 db_b1 db_b0 outp outn kavit_dac

* MEASURE
* The output is read at the middle of each CK half-period, so the clock buffer's delay
* moves the reading off the middle of the AMUX window by that delay
.tran 1p {t0 + 10*ts} 0 {ts/200}
.meas tran avdd_a avg i(vavdd) from={t0} to={t0 + 10*ts}
.meas tran dvdd_a avg i(vdvdd) from={t0} to={t0 + 10*ts}
.meas tran avdd_ma param='-1000*avdd_a'
.meas tran dvdd_ma param='-1000*dvdd_a'
.meas tran iref_v max v(iref) from={t0} to={t0 + 10*ts}
.meas tran out0_mv find par('1000*(v(outp) - v(outn))') at={t0 + 0.5*ts}
.meas tran out1_mv find par('1000*(v(outp) - v(outn))') at={t0 + 1.5*ts}
.meas tran out2_mv find par('1000*(v(outp) - v(outn))') at={t0 + 2.5*ts}
.meas tran out3_mv find par('1000*(v(outp) - v(outn))') at={t0 + 3.5*ts}
.meas tran out4_mv find par('1000*(v(outp) - v(outn))') at={t0 + 4.5*ts}
.meas tran out5_mv find par('1000*(v(outp) - v(outn))') at={t0 + 5.5*ts}
.meas tran out6_mv find par('1000*(v(outp) - v(outn))') at={t0 + 6.5*ts}
.meas tran out7_mv find par('1000*(v(outp) - v(outn))') at={t0 + 7.5*ts}
.meas tran out8_mv find par('1000*(v(outp) - v(outn))') at={t0 + 8.5*ts}
.meas tran out9_mv find par('1000*(v(outp) - v(outn))') at={t0 + 9.5*ts}

.control
set num_threads=1
.endc
.end
