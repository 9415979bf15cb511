* One LNA half under {{ "the diode replica" if diode else "the replica loop" }} at {{ corner }}, written by yucsize/replica.py
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Supply, with VCAS and the load at VDD
VDD vdd 0 {{ vdd_v }}
VOUT vdd out 0
{% if diode %}
* Diode-connected slice of M1 fed the scaled core current
IREF vdd vb {{ source_a }}
XMB vb vb 0 0 {{ model }} w={{ mb_w_um }}u l={{ mb_l_um }}u ng={{ mb_fingers }}
{% else %}
* Ideal stand-ins for bias_dac5, its source into y and its sink out of VB
ISRC vdd y {{ source_a }}
ISINK vb 0 {{ sink_a }}

* Replica slice of M1 under a slice of M2, level shift and start-up clamp
XMB xb vb 0 0 {{ model }} w={{ mb_w_um }}u l={{ mb_l_um }}u ng={{ mb_fingers }}
XMBC y vdd xb 0 {{ model }} w={{ mbc_w_um }}u l={{ mbc_l_um }}u ng={{ mbc_fingers }}
RLVL y vb {{ rlvl_ohm }}
XMBK y y vb 0 {{ model }} w={{ mbk_w_um }}u l={{ mbk_l_um }}u ng={{ mbk_fingers }}
{% endif %}
* M1 with Ls's DC resistance, and its cascode
XM1 x vb s 0 {{ model }} w={{ m1_w_um }}u l={{ m1_l_um }}u ng={{ m1_fingers }}
XM2 out vdd x 0 {{ model }} w={{ m2_w_um }}u l={{ m2_l_um }}u ng={{ m2_fingers }}
RLS s 0 {{ ls_ohm }}

.control
set num_threads=1
op
let id = i(vout)
let drain = v(x)
let bias = v(vb)
{% if diode %}
let replica = v(vb)
let level = v(vb)
{% else %}
let replica = v(xb)
let level = v(y)
{% endif %}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} id drain bias replica level
quit
.endc
.end
