* uwb_lna start-up, written by python -m yucsize.views from yucsize/templates/startup.sp.j2
XDUT vdd 0 rfinp rfinn outp outn en iref d0 d1 d2 d3 d4 uwb_lna

* EN high from the start for the settled run, then rising at 5e-09 s for the start-up run
.param en_first = 1

* Supply, enable and the nominal code 16
VDD vdd 0 {vdd}
VEN en_b 0 pwl(0 {vdd*en_first} 5e-09 {vdd*en_first} 5.1e-09 {vdd})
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
VEN_OP en_op 0 {vdd}
* Reference copy of the block, terminated as the op bench terminates it, for VB
XOP vdd 0 op_rfinp op_rfinn op_outp op_outn en_op op_iref d0_b d1_b d2_b d3_b d4_b uwb_lna
IIREF_OP 0 op_iref {iref}
ROP_RFINP op_rfinp 0 {rs_diff/2} noisy=0
ROP_RFINN op_rfinn 0 {rs_diff/2} noisy=0
COP_OUTP op_outp 0 {cmix}
COP_OUTN op_outn 0 {cmix}

* Reference current into IREF
IIREF 0 iref {iref}

* One tone from each grounded half of the differential source, a_tone its EMF amplitude
.param a_tone = {sqrt(8*rs_diff*3.16227766017e-08)}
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

* Run from the operating point with EN high for the settled amplitude
tran 1e-11 3e-08 0 1e-11
wrdata settled.txt v(out)

* Start with EN low and raise it
alterparam en_first = 0
reset
tran 1e-11 2.5005e-07 0 1e-11
wrdata startup.txt v(out)
.endc
.end
