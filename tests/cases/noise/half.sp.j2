* One LNA half with ideal lossy passives and the kit's M1 and M2, {{ analysis }} at {{ corner }}
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}

* Source with a noiseless resistor
VS src 0 dc 0 ac 1
RS src rfin {{ rs_ohm }} noisy=0

* Shunt resonator and pad on RFIN
LP rfin lp1 {{ lp_h }}
RLP lp1 0 {{ lp_r }}
CP rfin cp1 {{ cp_f }}
RCP cp1 0 {{ cp_r }}
CPAD rfin 0 {{ cpad_f }}

* Coupling capacitor, gate inductor and gate bias
CC rfin cc1 {{ cc_f }}
RCC cc1 a {{ cc_r }}
LG a lg1 {{ lg_h }}
RLG lg1 g {{ lg_r }}
CGNET g 0 {{ cgnet_f }}
RG g vb {{ rg_ohm }}
VB vb 0 {{ vb_v }}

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

.control
set num_threads=1
{% if analysis == "op" %}
op

* Terminal voltages and currents of M1 and M2
let vgs1 = v(g) - v(s)
let vds1 = v(x) - v(s)
let vgs2 = v(vdd) - v(x)
let vds2 = v(out) - v(x)
let id1 = @n.xm1.n{{ model }}[ids]
let id2 = @n.xm2.n{{ model }}[ids]
let gm1 = @n.xm1.n{{ model }}[gm]
let gm2 = @n.xm2.n{{ model }}[gm]
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} vgs1 vds1 vgs2 vds2 id1 id2 gm1 gm2
{% elif analysis == "ac" %}
ac lin {{ points }} {{ f_low_hz }} {{ f_high_hz }}

* Split the node voltages into real vectors for wrdata
let rfin_re = real(v(rfin))
let rfin_im = imag(v(rfin))
let out_re = real(v(out))
let out_im = imag(v(out))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} rfin_re rfin_im out_re out_im
{% else %}
* Write densities in V^2/Hz, as ngspice writes V/sqrt(Hz) by default
set sqrnoise
noise v(out) VS lin {{ points }} {{ f_low_hz }} {{ f_high_hz }}
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {{ output }} inoise_spectrum
{% endif %}
quit
.endc
.end
