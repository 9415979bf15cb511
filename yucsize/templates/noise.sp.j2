* uwb_lna noise figure, written by python -m yucsize.views from yucsize/templates/noise.sp.j2
{%- import "bench.j2" as bench with context %}
{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}
{{ bench.reference() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Differential source EMF behind noiseless resistors, whose 290 K noise the measurement adds
VS srcp srcn dc 0 ac 1
RS_P srcp rfinp_b {rs_diff/2} noisy=0
RS_N srcn rfinn_b {rs_diff/2} noisy=0
VI_RFINP rfinp_b rfinp 0
VI_RFINN rfinn_b rfinn 0

* Mixer load on each output
VI_OUTP outp_b outp 0
VI_OUTN outn_b outn 0
CMIX_P outp_b 0 {cmix}
CMIX_N outn_b 0 {cmix}

{{ bench.parameters() }}

.control
{{ bench.settings() }}

{{ bench.operating_point("op.txt", "v(xop.vb)") }}

* Write the noise referred to the source EMF in V^2/Hz
set sqrnoise
noise v(outp,outn) vs lin {{ points }} $&f_low $&f_high
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
