clock: clock buffer into the AMUX gates, both sub-DACs' lines at full scale into the loads

* OPTIONS
.options klu

* PARAMETERS
.param tck=8n
.param edge=50p

* FORCE
* CK at exactly 50 % duty between its half-swing points. Sub-DAC A sits at code 63 (all on N)
* and B at code 0 (all on P), so every output and dump node carries the full scale in turn
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0 {edge} {edge} {tck/2-edge} {tck})
Ia_n a_n 0 1m
Ib_p b_p 0 1m

* DUT
Xbuffer ck pha phb dvdd 0 kavit_clock_buffer
Xamux a_p a_n b_p b_n outp outn dumpp dumpn pha phb 0 kavit_amux
Xload outp outn dumpp dumpn avdd 0 kavit_load

* MEASURE
* Five CK periods at a 5 ps step; the post script leaves the first period out
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 40n 0 5p
wrdata clock_phases.txt v(ck) v(pha) v(phb)
.endc
.end
