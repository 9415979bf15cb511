* gm/ID sweep of {{ device }} at {{ corner }}, L = {{ length_um }} um, VBS = {{ vbs_v }} V
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Shared drain and gate, one device for each finger count
VD d 0 0
VG g 0 0
VB b 0 {{ vbs_v }}
{% for instance in instances -%}
XM{{ instance.index }} d g 0 b {{ device }} w={{ instance.w_um }}u l={{ length_um }}u ng={{ instance.fingers }}
{% endfor %}
.control
set num_threads=1

* Save the PSP operating point of every device
save v(d) {{ saves | join(" ") }}
dc VG 0 {{ vgs_stop_v }} {{ vgs_step_v }} VD 0 {{ vds_stop_v }} {{ vds_step_v }}

* Write one scale column and a header
let vds = v(d)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {{ output }} vds {{ saves | join(" ") }}

* Quit before the batch run ends, since with the -r switch that spicelib
* passes ngspice would run the whole sweep a second time for the raw file.
quit
.endc
.end
