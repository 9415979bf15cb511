{% extends "block.sp.j2" %}
{% block network %}
* Supply current that follows EN, a leak from VDD out of RFINP, and a DC path on each output
GEN VDD VSS EN VSS {{ enable_siemens }}
RLEAK VDD RFINP {{ leak_ohm }}
RBLEED_P OUTP VSS {{ bleed_ohm }}
RBLEED_N OUTN VSS {{ bleed_ohm }}
{% endblock %}
