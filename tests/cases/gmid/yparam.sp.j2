* Y-parameter capacitances of {{ device }} at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Bias, with the AC drive on the gate first
VD d 0 dc {{ vds_v }} ac 0
VG g 0 dc {{ vgs_v }} ac 1
XM1 d g 0 0 {{ device }} w={{ w_um }}u l={{ length_um }}u ng={{ fingers }}

.control
set num_threads=1

* Drive the gate for Cgg and gm
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let cgg = imag(-i(vg)) / (2 * pi * {{ frequency_hz }})
let gm = real(-i(vd))

* Drive the drain for Cgd
alter VG acmag=0
alter VD acmag=1
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
let cgd = imag(i(vg)) / (2 * pi * {{ frequency_hz }})

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{ output }} ac1.cgg ac1.gm cgd
quit
.endc
.end
