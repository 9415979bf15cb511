* uwb_lna two-tone intercept, written by python -m yucsize.views from yucsize/templates/iip3.sp.j2
XDUT vdd 0 rfinp rfinn outp outn en iref d0 d1 d2 d3 d4 uwb_lna

* Supply, enable and the nominal code 16
VDD vdd 0 {vdd}
VEN en_b 0 {vdd}
VD0 d0_b 0 0
VD1 d1_b 0 0
VD2 d2_b 0 0
VD3 d3_b 0 0
VD4 d4_b 0 {vdd}
* Sense the DC current of EN and the code inputs
VI_EN en_b en 0
VI_D0 d0_b d0 0
VI_D1 d1_b d1 0
VI_D2 d2_b d2 0
VI_D3 d3_b d3 0
VI_D4 d4_b d4 0
* Reference copy of the block, terminated as the op bench terminates it, for VB
XOP vdd 0 op_rfinp op_rfinn op_outp op_outn en_b op_iref d0_b d1_b d2_b d3_b d4_b uwb_lna
IIREF_OP 0 op_iref {iref}
ROP_RFINP op_rfinp 0 {rs_diff/2} noisy=0
ROP_RFINN op_rfinn 0 {rs_diff/2} noisy=0
COP_OUTP op_outp 0 {cmix}
COP_OUTN op_outn 0 {cmix}

* Reference current into IREF
IIREF 0 iref {iref}

* Two tones from each grounded half of the differential source, a_tone the EMF amplitude of one tone
.param a_low = {sqrt(8*rs_diff*3.16227766017e-07)}
.param a_high = {sqrt(8*rs_diff*1e-06)}
.param a_tone = {a_low}
.csparam tone_low = {a_low}
.csparam tone_high = {a_high}
VT1P srcp tonep sin(0 {a_tone/2} {f_tone-5e+07})
VT2P tonep 0 sin(0 {a_tone/2} {f_tone+5e+07})
VT1N srcn tonen sin(0 {-a_tone/2} {f_tone-5e+07})
VT2N tonen 0 sin(0 {-a_tone/2} {f_tone+5e+07})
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
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Write VB, the reference's VB and the DC current into every signal and logic port
op
let vb = v(xdut.vb)
let vb_ref = v(xop.vb)
let i_rfinp = i(vi_rfinp)
let i_rfinn = i(vi_rfinn)
let i_outp = i(vi_outp)
let i_outn = i(vi_outn)
let i_en = i(vi_en)
let i_d0 = i(vi_d0)
let i_d1 = i(vi_d1)
let i_d2 = i(vi_d2)
let i_d3 = i(vi_d3)
let i_d4 = i(vi_d4)
let point = 1
setscale point
wrdata op.txt vb_ref vb i_rfinp i_rfinn i_outp i_outn i_en i_d0 i_d1 i_d2 i_d3 i_d4

* Write the EMF amplitude of one tone at each level
let a_low = $&tone_low
let a_high = $&tone_high
let point = 1
setscale point
wrdata levels.txt a_low a_high

* Run both levels from the operating point, keeping the window and one step before it
tran 2.5e-12 6e-08 3.99975e-08 2.5e-12
wrdata tone_low.txt v(out)
alterparam a_tone = {a_high}
reset
tran 2.5e-12 6e-08 3.99975e-08 2.5e-12
wrdata tone_high.txt v(out)
.endc
.end
