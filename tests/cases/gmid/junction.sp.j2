* Junction capacitances of sg13_lv_nmos at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Bias with source, drain and bulk apart, the bulk at VSS
VD d 0 dc {{ vd_v }} ac 1
VG g 0 dc {{ vg_v }} ac 0
VS s 0 dc {{ vs_v }} ac 0
VB b 0 dc 0 ac 0
XM1 d g s b sg13_lv_nmos w={{ w_um }}u l={{ length_um }}u ng={{ fingers }}

.control
set num_threads=1
op
let id = -i(vd)

* Drive the drain, read the bulk
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let cdb = imag(i(vb)) / (2 * pi * {{ frequency_hz }})

* Drive the source, read the bulk
alter VD acmag=0
alter VS acmag=1
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let csb = imag(i(vb)) / (2 * pi * {{ frequency_hz }})

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{ output }} ac1.cdb csb op1.id
quit
.endc
.end
