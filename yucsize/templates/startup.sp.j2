* uwb_lna start-up, written by python -m yucsize.views from yucsize/templates/startup.sp.j2
{%- import "bench.j2" as bench with context %}
{{ bench.dut("XDUT", nets) }}

* EN high from the start for the settled run, then rising at {{ en_start }} s for the start-up run
.param en_first = 1

{{ bench.supplies("pwl(0 {vdd*en_first} " ~ en_start ~ " {vdd*en_first} " ~ en_end ~ " {vdd})") }}
{{ bench.sensed_logic() }}
VEN_OP en_op 0 {vdd}
{{ bench.reference("en_op") }}

* Reference current into IREF
IIREF 0 iref {iref}

* One tone from each grounded half of the differential source, a_tone its EMF amplitude
.param a_tone = {sqrt(8*rs_diff*{{ power }})}
VTP srcp 0 sin(0 {a_tone/2} {f_tone})
VTN srcn 0 sin(0 {-a_tone/2} {f_tone})
RS_P srcp rfinp_b {rs_diff/2} noisy=0
RS_N srcn rfinn_b {rs_diff/2} noisy=0
VI_RFINP rfinp_b rfinp 0
VI_RFINN rfinn_b rfinn 0

* Mixer load on each output, and the differential output as one node
VI_OUTP outp_b outp 0
VI_OUTN outn_b outn 0
CMIX_P outp_b 0 {cmix}
CMIX_N outn_b 0 {cmix}
EOUT out 0 outp outn 1

.control
{{ bench.settings() }}

{{ bench.operating_point("op.txt", "v(xop.vb)") }}

* Run from the operating point with EN high for the settled amplitude
tran {{ step }} {{ settled_stop }} 0 {{ step }}
wrdata settled.txt v(out)

* Start with EN low and raise it
alterparam en_first = 0
reset
tran {{ step }} {{ startup_stop }} 0 {{ step }}
wrdata startup.txt v(out)
.endc
.end
