* One LNA half under replica bias at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Supply, with VCAS and the load at VDD
VDD vdd 0 {{ vdd_v }}
VOUT vdd out 0

* Replica slice of M1 fed the scaled core current
IREF vdd vb {{ iref_a }}
XMB vb vb 0 0 {{ model }} w={{ replica_w_um }}u l={{ l_um }}u ng={{ replica_fingers }}

* M1 and its cascode
XM1 cas vb 0 0 {{ model }} w={{ m1_w_um }}u l={{ l_um }}u ng={{ m1_fingers }}
XM2 out vdd cas 0 {{ model }} w={{ m2_w_um }}u l={{ l_um }}u ng={{ m2_fingers }}

.control
set num_threads=1
op
let id = i(vout)
let vb = v(vb)
let vcas = v(cas)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} id vb vcas
quit
.endc
.end
