* uwb_lna two-tone intercept, written by python -m yucsize.views from yucsize/templates/iip3.sp.j2
{%- import "bench.j2" as bench with context %}
{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}
{{ bench.reference() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Two tones from each grounded half of the differential source, a_tone the EMF amplitude of one tone
.param a_low = {sqrt(8*rs_diff*{{ powers[0] }})}
.param a_high = {sqrt(8*rs_diff*{{ powers[1] }})}
.param a_tone = {a_low}
.csparam tone_low = {a_low}
.csparam tone_high = {a_high}
VT1P srcp tonep sin(0 {a_tone/2} {f_tone-{{ spacing }}})
VT2P tonep 0 sin(0 {a_tone/2} {f_tone+{{ spacing }}})
VT1N srcn tonen sin(0 {-a_tone/2} {f_tone-{{ spacing }}})
VT2N tonen 0 sin(0 {-a_tone/2} {f_tone+{{ spacing }}})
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

* Hold the IM3 products, some 80 dB under the tones, to the solver's tolerance, which .control's option
* would lose at reset
.options reltol=1e-5

.control
{{ bench.settings() }}

{{ bench.operating_point("op.txt", "v(xop.vb)") }}

* Write the EMF amplitude of one tone at each level
let a_low = $&tone_low
let a_high = $&tone_high
let point = 1
setscale point
wrdata levels.txt a_low a_high

* Run both levels from the operating point, keeping the window and one step before it
{%- for level in ("low", "high") %}
{%- if not loop.first %}
alterparam a_tone = {a_{{ level }}}
reset
{%- endif %}
tran {{ step }} {{ stop }} {{ start }} {{ step }}
wrdata tone_{{ level }}.txt v(out)
{%- endfor %}
.endc
.end
