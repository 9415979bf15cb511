* uwb_lna S-parameters, written by python -m yucsize.views from yucsize/templates/sp.sp.j2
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

* Mixer load on each output, inside the reference plane
CMIX_P outp 0 {cmix}
CMIX_N outn 0 {cmix}

* Single-ended ports of rs_diff/2, the outputs AC coupled, each sensed at the block's pin
VI_RFINP rfinp_b rfinp 0
RP1 rfinp_b port1 {rs_diff/2} noisy=0
VP1 port1 0 dc 0 ac 0
VI_RFINN rfinn_b rfinn 0
RP2 rfinn_b port2 {rs_diff/2} noisy=0
VP2 port2 0 dc 0 ac 0
VI_OUTP outp_b outp 0
CB_OUTP outp_b outp_c 1n
RP3 outp_c port3 {rs_diff/2} noisy=0
VP3 port3 0 dc 0 ac 0
VI_OUTN outn_b outn 0
CB_OUTN outn_b outn_c 1n
RP4 outn_c port4 {rs_diff/2} noisy=0
VP4 port4 0 dc 0 ac 0

* Corner parameters that the control part reads
.csparam f_low = {f_low}
.csparam f_high = {f_high}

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

* Drive each port in turn over the band, writing every port's voltage and the current into the block
alter @vp1[acmag] = 1
ac lin 39 $&f_low $&f_high
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata sp1.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 39 $&f_low $&f_high
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata sp2.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp2[acmag] = 0
alter @vp3[acmag] = 1
ac lin 39 $&f_low $&f_high
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata sp3.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp3[acmag] = 0
alter @vp4[acmag] = 1
ac lin 39 $&f_low $&f_high
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata sp4.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp4[acmag] = 0

* Drive each port in turn again over the wide sweep for mu
alter @vp1[acmag] = 1
ac dec 50 1e+08 2e+10
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata wide1.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 50 1e+08 2e+10
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata wide2.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp2[acmag] = 0
alter @vp3[acmag] = 1
ac dec 50 1e+08 2e+10
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata wide3.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp3[acmag] = 0
alter @vp4[acmag] = 1
ac dec 50 1e+08 2e+10
let v1_re = real(v(rfinp))
let v1_im = imag(v(rfinp))
let i1_re = real(i(vi_rfinp))
let i1_im = imag(i(vi_rfinp))
let v2_re = real(v(rfinn))
let v2_im = imag(v(rfinn))
let i2_re = real(i(vi_rfinn))
let i2_im = imag(i(vi_rfinn))
let v3_re = real(v(outp))
let v3_im = imag(v(outp))
let i3_re = real(i(vi_outp))
let i3_im = imag(i(vi_outp))
let v4_re = real(v(outn))
let v4_im = imag(v(outn))
let i4_re = real(i(vi_outn))
let i4_im = imag(i(vi_outn))
wrdata wide4.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im v3_re v3_im i3_re i3_im v4_re v4_im i4_re i4_im
alter @vp4[acmag] = 0
.endc
.end
