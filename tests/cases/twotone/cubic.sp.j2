{% extends "block.sp.j2" %}
{% block network %}
* Cubic stage from the differential input, half of its output on each side of a DC level
BOUTP OUTP VSS v = {{ dc_v }} + 0.5 * ({{ a1 }} * v(RFINP, RFINN) - {{ a3 }} * v(RFINP, RFINN) * v(RFINP, RFINN) * v(RFINP, RFINN))
BOUTN OUTN VSS v = {{ dc_v }} - 0.5 * ({{ a1 }} * v(RFINP, RFINN) - {{ a3 }} * v(RFINP, RFINN) * v(RFINP, RFINN) * v(RFINP, RFINN))
{% endblock %}
