* uwb_lna differential gain, written by python -m yucsize.views from yucsize/templates/ac.sp.j2
{%- import "bench.j2" as bench with context %}
{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}
{{ bench.reference() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Differential source EMF of 1 V behind rs_diff, split between the two inputs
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

* Write both outputs against the source EMF
ac lin {{ points }} $&f_low $&f_high
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let outn_re = real(v(outn))
let outn_im = imag(v(outn))
wrdata ac.txt outp_re outp_im outn_re outn_im
.endc
.end
