* One LNA half of a sizing record at {{ corner }}, written by python -m yucsize halfcheck (yucsize/halfcheck.py)
.lib cornerMOSlv.lib {{ mos }}
.temp {{ temp_c }}
{%- if spiral_model %}

* Spiral model of the project
.include {{ spiral_model }}
.param topmetal_rsh_factor={{ topmetal_rsh_factor }}
{%- endif %}
{%- macro spiral(name, a, b, item) %}
{%- if item.instance %}
X{{ name }} {{ a }} {{ b }} 0 inductor2 {{ item.instance }}
{%- else %}
{{ name }} {{ a }} {{ name | lower }}1 {{ item.l_h }}
R{{ name }} {{ name | lower }}1 {{ b }} {{ item.r_ohm }}
{%- endif %}
{%- endmacro %}
{%- macro mim(name, a, b, item) %}
{{ name }} {{ a }} {{ name | lower }}1 {{ item.c_f }}
R{{ name }} {{ name | lower }}1 {{ b }} {{ item.r_ohm }}
{%- endmacro %}

* Source EMF behind a noiseless half of the differential source
VS src 0 dc 0 ac 1
RS src rfin {{ rs_ohm }} noisy=0

* Shunt resonator and pad on RFIN
{{- spiral("LP", "rfin", "0", lp) }}
{{- mim("CP", "rfin", "0", cp) }}
{%- if cpad_f %}
CPAD rfin 0 {{ cpad_f }}
{%- endif %}

* Coupling capacitor, gate inductor, gate net and gate bias
{{- mim("CC", "rfin", "a", cc) }}
{{- spiral("LG", "a", "g", lg) }}
{%- if cgnet_f %}
CGNET g 0 {{ cgnet_f }}
{%- endif %}
RG g vb {{ rg_ohm }}

* Input device with Cex and Ls
{%- if cex %}
{{- mim("CEX", "g", "s", cex) }}
{%- endif %}
XM1 x g s 0 {{ m1.model }} w={{ m1.w_um }}u l={{ m1.l_um }}u ng={{ m1.fingers }}
{{- spiral("LS", "s", "0", ls) }}

* Supply, with VCAS at VDD
VDD vdd 0 {{ vdd_v }}

* Cascode, load and the mixer input
XM2 out vdd x 0 {{ m2.model }} w={{ m2.w_um }}u l={{ m2.l_um }}u ng={{ m2.fingers }}
{{- spiral("LL", "out", "vdd", ll) }}
RL out vdd {{ rl_ohm }}
CMIX out 0 {{ cmix_f }}
{%- if cout_f %}
COUT out 0 {{ cout_f }}
{%- endif %}

* Bias replica on VB with Cbyp, ideal sources standing in for bias_dac5
{%- if not replica.diode %}
ISOURCE vdd y {{ replica.source_a }}
ISINK vb 0 {{ replica.sink_a }}
XMB xb vb 0 0 {{ m1.model }} w={{ replica.mb_w_um }}u l={{ replica.mb_l_um }}u ng={{ replica.mb_fingers }}
XMBC y vdd xb 0 {{ m1.model }} w={{ replica.mbc_w_um }}u l={{ replica.mbc_l_um }}u ng={{ replica.mbc_fingers }}
RLVL y vb {{ replica.rlvl_ohm }}
XMBK y y vb 0 {{ m1.model }} w={{ replica.mbk_w_um }}u l={{ replica.mbk_l_um }}u ng={{ replica.mbk_fingers }}
{%- else %}
IREF vdd vb {{ replica.source_a }}
XMB vb vb 0 0 {{ m1.model }} w={{ replica.mb_w_um }}u l={{ replica.mb_l_um }}u ng={{ replica.mb_fingers }}
{%- endif %}
{{- mim("CBYP", "vb", "0", cbyp) }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Operating point of the half and the replica
op
let id1 = @n.xm1.n{{ m1.model }}[ids]
let id2 = @n.xm2.n{{ m2.model }}[ids]
let idb = @n.xmb.n{{ m1.model }}[ids]
let vb = v(vb)
let vg = v(g)
let vx = v(x)
let vout = v(out)

* Give the op plot a scale of its own, which is otherwise the deck's first node
let point = 1
setscale point
wrdata {{ op_output }} id1 id2 idb vb vg vx vout

* Match and gain, then noise against the source EMF in V^2/Hz
ac lin {{ points }} {{ f_low_hz }} {{ f_high_hz }}
set sqrnoise
noise v(out) VS lin {{ points }} {{ f_low_hz }} {{ f_high_hz }}

* Write both on the ac plot's frequency scale
setplot ac1
let rfin_re = real(v(rfin))
let rfin_im = imag(v(rfin))
let out_re = real(v(out))
let out_im = imag(v(out))
let inoise = noise1.inoise_spectrum
wrdata {{ output }} rfin_re rfin_im out_re out_im inoise

* Quit before the batch run ends, because with the -r switch that spicelib
* passes ngspice would run every analysis a second time for the raw file.
quit
.endc
.end
