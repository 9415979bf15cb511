{% extends "block.sp.j2" %}
{% block network %}
* Resistive T pad on each side
{%- for side in ("P", "N") %}
RIN_{{ side }} RFIN{{ side }} M_{{ side }} {{ series_ohm }}
RSHUNT_{{ side }} M_{{ side }} VSS {{ shunt_ohm }}
ROUT_{{ side }} M_{{ side }} OUT{{ side }} {{ series_ohm }}
{%- endfor %}
{% endblock %}
