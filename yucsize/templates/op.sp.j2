* uwb_lna operating point, written by python -m yucsize.views from yucsize/templates/op.sp.j2
{%- import "bench.j2" as bench with context %}
{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Differential source at DC and the mixer load, through the port sense sources
VI_RFINP rfinp_b rfinp 0
VI_RFINN rfinn_b rfinn 0
RS_RFINP rfinp_b 0 {rs_diff/2} noisy=0
RS_RFINN rfinn_b 0 {rs_diff/2} noisy=0
VI_OUTP outp_b outp 0
VI_OUTN outn_b outn 0
CMIX_P outp_b 0 {cmix}
CMIX_N outn_b 0 {cmix}

.control
{{ bench.settings() }}

{{ bench.operating_point("op.txt", "v(xdut.vb)") }}
let idd = -i(vdd)

* Take EN low with the reference current still applied
alter @ven[dc] = 0
op
let ipd = -i(vdd)
let idd = op1.idd
let point = 1
setscale point
wrdata supply.txt idd ipd
.endc
.end
