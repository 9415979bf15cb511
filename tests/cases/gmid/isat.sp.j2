* Saturation current of {{ device }} at {{ mos }}, 27 C
.lib cornerMOSlv.lib {{ mos }}
.temp 27

* Both terminals at the measurement voltage
VD d 0 {{ volts }}
VG g 0 {{ volts }}
XM1 d g 0 0 {{ device }} w=10u l=0.13u ng=1

.control
set num_threads=1
op
let id = -i(vd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{ output }} id
quit
.endc
.end
