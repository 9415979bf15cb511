{% extends "block.sp.j2" %}
{% block network %}
* Each input wired to its output
VTHRU_P RFINP OUTP 0
VTHRU_N RFINN OUTN 0
{% endblock %}
