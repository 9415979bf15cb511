* Start-up of one LNA half with ideal lossy passives and the kit's M1, M2 and Mb, {{ analysis }} at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Tone behind the half's source resistance
VS src 0 dc 0 sin(0 {{ tone_v }} {{ tone_hz }})
RS src rfin {{ rs_ohm }}

* Shunt resonator on RFIN
LP rfin lp1 {{ lp_h }}
RLP lp1 0 {{ lp_r }}
CP rfin cp1 {{ cp_f }}
RCP cp1 0 {{ cp_r }}

* Coupling capacitor, gate inductor and gate resistor
CC rfin cc1 {{ cc_f }}
RCC cc1 a {{ cc_r }}
LG a lg1 {{ lg_h }}
RLG lg1 g {{ lg_r }}
RG g vb {{ rg_ohm }}

* Input device with Cex and Ls
CEX g cex1 {{ cex_f }}
RCEX cex1 s {{ cex_r }}
XM1 x g s 0 {{ model }} w={{ w_um }}u l={{ l_um }}u ng={{ fingers }}
LS s ls1 {{ ls_h }}
RLS ls1 0 {{ ls_r }}

* Cascode, load and mixer input
VDD vdd 0 {{ vdd_v }}
XM2 out vdd x 0 {{ model }} w={{ w_um }}u l={{ l_um }}u ng={{ fingers }}
LL out ll1 {{ ll_h }}
RLL ll1 vdd {{ ll_r }}
RL out vdd {{ rl_ohm }}
CMIX out 0 {{ cmix_f }}

* Mirror current into VB, stepped at EN in the start-up run
{% if analysis == "startup" -%}
IB 0 vb pwl(0 0 {{ en_s }} 0 {{ on_s }} {{ current_a }})
{%- else -%}
IB 0 vb dc {{ current_a }}
{%- endif %}

* Replica, bypass and the other half's gate as Rg and a lumped capacitance
XMB vb vb 0 0 {{ model }} w={{ replica_w_um }}u l={{ l_um }}u ng={{ replica_fingers }}
CBYP vb 0 {{ cbyp_f }}
RG2 vb g2 {{ rg_ohm }}
CG2 g2 0 {{ gate_f }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{% if analysis == "op" %}
op

* Terminal voltages and currents of M1, M2 and Mb
let vgs1 = v(g) - v(s)
let vds1 = v(x) - v(s)
let vgs2 = v(vdd) - v(x)
let vds2 = v(out) - v(x)
let id1 = @n.xm1.n{{ model }}[ids]
let id2 = @n.xm2.n{{ model }}[ids]
let idb = @n.xmb.n{{ model }}[ids]
let vbias = v(vb)
wrdata {{ output }} vgs1 vds1 vgs2 vds2 id1 id2 idb vbias
{% else %}
* Fixed step, then a uniform grid of exactly {{ rows }} points
tran {{ tstep_s }} {{ tstop_s }} 0 {{ tmax_s }}
linearize v(out)
wrdata {{ output }} v(out)
{% endif %}
quit
.endc
.end
