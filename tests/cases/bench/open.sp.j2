{% extends "block.sp.j2" %}
{% block network %}
* Inputs left open, and each output to ground through an inductor for its DC path
LOPEN_P OUTP VSS 1u
LOPEN_N OUTN VSS 1u
{% endblock %}
