{% extends "block.sp.j2" %}
{% block network %}
* Resistive divider on each side, the two shunts unequal
RSER_P RFINP OUTP {{ series_ohm }}
RSER_N RFINN OUTN {{ series_ohm }}
RSHUNT_P OUTP VSS {{ shunt_p_ohm }}
RSHUNT_N OUTN VSS {{ shunt_n_ohm }}
{% endblock %}
