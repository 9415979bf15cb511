* gm/ID sweep of {{ device }} at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Fixed drain, swept gate
VD d 0 {{ vds_v }}
VG g 0 0
XM1 d g 0 0 {{ device }} w={{ w_um }}u l={{ length_um }}u ng={{ fingers }}

.control
set num_threads=1

* Save gm from the PSP operating point
save v(g) i(vd) @n.xm1.n{{ device }}[gm]
dc VG 0 {{ vgs_stop_v }} {{ vgs_step_v }}

* Write one scale column and a header
let id = -i(vd)
let gm = @n.xm1.n{{ device }}[gm]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} id gm

* Quit before the batch run ends, since with the -r switch that spicelib
* passes ngspice would run the whole sweep a second time for the raw file.
quit
.endc
.end
