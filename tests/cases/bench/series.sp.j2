{% extends "block.sp.j2" %}
{% block network %}
* Series RLC from each input to its output, and a DC path on each output
{%- for side in ("P", "N") %}
RSER_{{ side }} RFIN{{ side }} A_{{ side }} {{ r_ohm }}
LSER_{{ side }} A_{{ side }} B_{{ side }} {{ l_h }}
CSER_{{ side }} B_{{ side }} OUT{{ side }} {{ c_f }}
RBLEED_{{ side }} OUT{{ side }} VSS {{ bleed_ohm }}
{%- endfor %}
{% endblock %}
