clock_block: the phases at the AMUX gates of the extracted block, through the block's phase routes

* OPTIONS
.options klu

* PARAMETERS
.param tck=8n
.param edge=50p

* FORCE
* CK at exactly 50 % duty. Sub-DAC A holds code 63 and B code 0, as in the clock bench
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Iref avdd iref {2m/63}
Vck ck 0 pulse(0 {vdd} 0 {edge} {edge} {tck/2-edge} {tck})
Vhigh high 0 {vdd}

* Zero-load copies of the phases at the AMUX, so the record has the clock bench's columns
Epha pha 0 xdac.pha 0 1
Ephb phb 0 xdac.phb 0 1

* DUT
Xdac avdd dvdd 0 iref ck high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 outp outn kavit_dac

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
