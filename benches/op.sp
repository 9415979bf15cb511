* uwb_lna operating point, written by python -m yucsize.views from yucsize/templates/op.sp.j2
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
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Write VB, the reference's VB and the DC current into every signal and logic port
op
let vb = v(xdut.vb)
let vb_ref = v(xdut.vb)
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
