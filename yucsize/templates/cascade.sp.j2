* uwb_lna cascade check, stage {{ stage }}, written by python -m yucsize.cascade_bench from yucsize/templates/cascade.sp.j2
{%- import "bench.j2" as bench with context %}
{%- for line in libraries %}
{{ line }}
{%- endfor %}
.temp {{ temp_c }}
.param vdd={{ vdd }}
.param rs_diff={{ rs_diff }}
.param cmix={{ cmix }}
.param iref={{ iref }}
.param f_tone={{ f_tone }}
.param f_low={{ f_low }}
.param f_high={{ f_high }}
.param topmetal_rsh_factor={{ topmetal_rsh_factor }}
.include {{ spiral_model }}
{%- for cell in cells %}
.include {{ cell }}
{%- endfor %}
{%- if stage != "mixer" %}

{{ bench.dut("XDUT", nets) }}

{{ bench.supplies() }}
{{ bench.sensed_logic() }}

* Reference current into IREF
IIREF 0 iref {iref}

* Mixer load on each output
CMIX_P outp 0 {cmix}
CMIX_N outn 0 {cmix}
{%- endif %}

* Differential source, an AC EMF of 1 V for the noise and gain runs and two tones of EMF amplitude a_tone
.param a_low = {sqrt(8*rs_diff*{{ powers[0] }})}
.param a_high = {sqrt(8*rs_diff*{{ powers[1] }})}
.param a_tone = {a_low}
.csparam tone_low = {a_low}
.csparam tone_high = {a_high}
VS srcp tone1 dc 0 ac 1
VT1 tone1 tone2 sin(0 {a_tone} {f_tone-{{ spacing }}})
VT2 tone2 srcn sin(0 {a_tone} {f_tone+{{ spacing }}})
RS_P srcp rfinp {rs_diff/2} noisy=0
RS_N srcn rfinn {rs_diff/2} noisy=0
{%- if stage == "mixer" %}

* Hold the mixer's inputs at DC, since its gate draws no current
RDC_P rfinp 0 1e9 noisy=0
RDC_N rfinn 0 1e9 noisy=0
{%- endif %}
{%- if stage != "lna" %}

* Behavioural mixer, a noise resistor at its gate split between the legs and a cubic stage
.subckt mixer INP INN OUT
RN_P INP GP {{ mixer.noise_ohm / 2 }}
RN_N INN GN {{ mixer.noise_ohm / 2 }}
BMIX OUT 0 V = {{ mixer.gain }}*V(GP,GN) - {{ mixer.cubic }}*V(GP,GN)*V(GP,GN)*V(GP,GN)
.ends mixer
XMIX {{ "outp outn" if stage == "cascade" else "rfinp rfinn" }} mixout mixer
EOUT out 0 mixout 0 1
{%- else %}

* Differential output as one node
EOUT out 0 outp outn 1
{%- endif %}

{{ bench.parameters() }}

* Hold the IM3 products, some 80 dB under the tones, to the solver's tolerance, which .control's option
* would lose at reset
.options reltol=1e-5

.control
{{ bench.settings() }}

* Write the noise referred to the source EMF in V^2/Hz
set sqrnoise
noise v(out) vs lin {{ points }} $&f_low $&f_high
setplot noise1
wrdata noise.txt inoise_spectrum

* Write the output against the source EMF
ac lin {{ points }} $&f_low $&f_high
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata ac.txt out_re out_im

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
