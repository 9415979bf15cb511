* Start-up of the replica loop, VB and both gates at {{ corner }}, written by yucsize/replica.py
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Supply and M1's drain, held at its operating point
VDD vdd 0 {{ vdd_v }}
VX x 0 {{ drain_v }}

* Ideal stand-ins for bias_dac5, stepping on at EN
ISRC vdd y pwl(0 0 {{ en_s }} 0 {{ on_s }} {{ source_a }})
ISINK vb 0 pwl(0 0 {{ en_s }} 0 {{ on_s }} {{ sink_a }})

* Replica loop and bypass
XMB xb vb 0 0 {{ model }} w={{ mb_w_um }}u l={{ mb_l_um }}u ng={{ mb_fingers }}
XMBC y vdd xb 0 {{ model }} w={{ mbc_w_um }}u l={{ mbc_l_um }}u ng={{ mbc_fingers }}
RLVL y vb {{ rlvl_ohm }}
XMBK y y vb 0 {{ model }} w={{ mbk_w_um }}u l={{ mbk_l_um }}u ng={{ mbk_fingers }}
CBYP vb 0 {{ cbyp_f }}

* Each gate through Rg, with M1, and Cc, Cex and the gate net to nodes that Lp and Ls hold at ground
{% for half in (1, 2) -%}
RG{{ half }} vb g{{ half }} {{ rg_ohm }}
XM1{{ half }} x g{{ half }} 0 0 {{ model }} w={{ m1_w_um }}u l={{ m1_l_um }}u ng={{ m1_fingers }}
CC{{ half }} g{{ half }} 0 {{ cc_f }}
CEX{{ half }} g{{ half }} 0 {{ cex_f }}
CGNET{{ half }} g{{ half }} 0 {{ cgnet_f }}
{% endfor %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Fixed step, then a uniform grid of exactly {{ rows }} points
tran {{ step_s }} {{ stop_s }} 0 {{ max_step_s }}
linearize v(vb) v(g1) v(g2) v(xb) v(y)
wrdata {{ output }} v(vb) v(g1) v(g2) v(xb) v(y)
quit
.endc
.end
