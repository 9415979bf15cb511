{% extends "block.sp.j2" %}
{% block network %}
* Each input wired to its output, with a negative resistance in a series resonant branch across the inputs
VTHRU_P RFINP OUTP 0
VTHRU_N RFINN OUTN 0
RNEG RFINP A {{ negative_ohm }}
LNEG A B {{ l_h }}
CNEG B RFINN {{ c_f }}
{% endblock %}
