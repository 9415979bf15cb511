{% extends "block.sp.j2" %}
{% block network %}
* Each input wired to its output, loaded differentially and to ground
VTHRU_P RFINP OUTP 0
VTHRU_N RFINN OUTN 0
RDIFF RFINP RFINN {{ diff_ohm }}
RGROUND_P RFINP VSS {{ ground_ohm }}
RGROUND_N RFINN VSS {{ ground_ohm }}
{% endblock %}
