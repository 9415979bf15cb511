* Lone M1 drain noise probe, {{ termination }} gate, at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Drain at its DC bias and AC ground, sensed onto out by a 1 ohm CCVS
VD d 0 dc {{ vds_v }}
HSENSE out 0 VD 1
XM1 d g 0 0 {{ model }} w={{ w_um }}u l={{ l_um }}u ng={{ fingers }}

* Gate termination
{% if termination == "shorted" -%}
VG g 0 dc {{ vgs_v }} ac 1
{%- elif termination == "inductive" -%}
VG bias 0 dc {{ vgs_v }} ac 1
LT g bias {{ inductor_h }}
{%- elif termination == "capacitive" -%}
VG bias 0 dc {{ vgs_v }} ac 1
LBIAS g bias {{ bias_h }}
CT g 0 {{ capacitor_f }}
{%- endif %}

.control
set num_threads=1
{% if analysis == "op" %}
op
let id = -i(vd)
let gm = @n.xm1.n{{ model }}[gm]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} id gm
{% else %}
* Write densities in A^2/Hz through the 1 ohm sense
set sqrnoise
noise v(out) VG lin 1 {{ frequency_hz }} {{ frequency_hz }}
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} onoise_spectrum
{% endif %}
quit
.endc
.end
