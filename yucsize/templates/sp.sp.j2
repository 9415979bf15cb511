* uwb_lna S-parameters, written by python -m yucsize.views from yucsize/templates/sp.sp.j2
{%- import "bench.j2" as bench with context %}
{%- macro drive(sweep, prefix) %}
{%- for port in ports %}
alter @vp{{ loop.index }}[acmag] = 1
ac {{ sweep }}
{%- for other in ports %}
let v{{ loop.index }}_re = real(v({{ other.name | lower }}))
let v{{ loop.index }}_im = imag(v({{ other.name | lower }}))
let i{{ loop.index }}_re = real(i(vi_{{ other.name | lower }}))
let i{{ loop.index }}_im = imag(i(vi_{{ other.name | lower }}))
{%- endfor %}
wrdata {{ prefix }}{{ loop.index }}.txt{% for other in ports %} v{{ loop.index }}_re v{{ loop.index }}_im i{{ loop.index }}_re i{{ loop.index }}_im{% endfor %}
alter @vp{{ loop.index }}[acmag] = 0
{%- endfor %}
{%- endmacro %}
{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}
{{ bench.reference() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Mixer load on each output, inside the reference plane
CMIX_P outp 0 {cmix}
CMIX_N outn 0 {cmix}

* Single-ended ports of rs_diff/2, the outputs AC coupled, each sensed at the block's pin
{%- for port in ports %}
VI_{{ port.name }} {{ port.name | lower }}_b {{ port.name | lower }} 0
{%- if port.coupled %}
CB_{{ port.name }} {{ port.name | lower }}_b {{ port.name | lower }}_c {{ coupling }}
RP{{ loop.index }} {{ port.name | lower }}_c port{{ loop.index }} {rs_diff/2} noisy=0
{%- else %}
RP{{ loop.index }} {{ port.name | lower }}_b port{{ loop.index }} {rs_diff/2} noisy=0
{%- endif %}
VP{{ loop.index }} port{{ loop.index }} 0 dc 0 ac 0
{%- endfor %}

{{ bench.parameters() }}

.control
{{ bench.settings() }}

{{ bench.operating_point("op.txt", "v(xop.vb)") }}

* Drive each port in turn over the band, writing every port's voltage and the current into the block
{{- drive("lin " ~ points ~ " $&f_low $&f_high", "sp") }}

* Drive each port in turn again over the wide sweep for mu
{{- drive("dec " ~ wide.points ~ " " ~ wide.start ~ " " ~ wide.stop, "wide") }}
.endc
.end
