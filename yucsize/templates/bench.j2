{#- Parts that every bench of uwb_lna shares -#}
{% macro dut(name, nets) -%}
{{ name }} vdd 0 {{ nets.rfinp }} {{ nets.rfinn }} {{ nets.outp }} {{ nets.outn }} {{ nets.en }} {{ nets.iref }} {{ nets.d | join(' ') }} uwb_lna
{%- endmacro %}

{% macro supplies(enable="{vdd}") -%}
* Supply, enable and the nominal code {{ code }}
VDD vdd 0 {vdd}
VEN en_b 0 {{ enable }}
{%- for bit in bits %}
VD{{ bit.index }} d{{ bit.index }}_b 0 {{ '{vdd}' if bit.high else '0' }}
{%- endfor %}
{%- endmacro %}

{% macro sensed_logic() -%}
* Sense the DC current of EN and the code inputs
VI_EN en_b en 0
{%- for bit in bits %}
VI_D{{ bit.index }} d{{ bit.index }}_b d{{ bit.index }} 0
{%- endfor %}
{%- endmacro %}

{% macro reference(enable="en_b") -%}
* Reference copy of the block, terminated as the op bench terminates it, for VB
XOP vdd 0 op_rfinp op_rfinn op_outp op_outn {{ enable }} op_iref {% for bit in bits %}d{{ bit.index }}_b {% endfor %}uwb_lna
IIREF_OP 0 op_iref {iref}
ROP_RFINP op_rfinp 0 {rs_diff/2} noisy=0
ROP_RFINN op_rfinn 0 {rs_diff/2} noisy=0
COP_OUTP op_outp 0 {cmix}
COP_OUTN op_outn 0 {cmix}
{%- endmacro %}

{% macro parameters() -%}
* Corner parameters that the control part reads
.csparam f_low = {f_low}
.csparam f_high = {f_high}
{%- endmacro %}

{% macro operating_point(file, vb_ref) -%}
* Write VB, the reference's VB and the DC current into every signal and logic port
op
let vb = v(xdut.vb)
let vb_ref = {{ vb_ref }}
{%- for port in sensed %}
let i_{{ port }} = i(vi_{{ port }})
{%- endfor %}
let point = 1
setscale point
wrdata {{ file }} vb_ref vb{% for port in sensed %} i_{{ port }}{% endfor %}
{%- endmacro %}

{% macro settings() -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{%- endmacro %}
