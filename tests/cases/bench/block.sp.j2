* {{ title }}, in place of uwb_lna on the {{ bench_name }} bench
.temp {{ temp_c }}
.param vdd={{ vdd }}
.param f_low={{ f_low }}
.param f_high={{ f_high }}
.param rs_diff={{ rs_diff }}
.param cmix={{ cmix }}
.param iref={{ iref }}
.param topmetal_rsh_factor={{ topmetal_rsh_factor }}
.param f_tone={{ f_tone }}

.subckt uwb_lna VDD VSS RFINP RFINN OUTP OUTN EN IREF D0 D1 D2 D3 D4
* VB from a divider, and a DC path for IREF
RVB_TOP VDD VB {{ vb_top_ohm }}
RVB_BOTTOM VB VSS {{ vb_bottom_ohm }}
RIREF IREF VSS {{ iref_ohm }}
{% block network %}{% endblock %}
.ends uwb_lna

{{ bench }}
