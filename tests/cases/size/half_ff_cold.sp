* One LNA half at ff_cold under the replica loop, stand-in sources for bias_dac5
.lib cornerMOSlv.lib mos_ff
.temp -40
.param m1_w=220 m1_l=0.13 m1_f=88 m2_w=220 m2_l=0.13 m2_f=88
.param mb_w=10 mb_f=4 mbc_w=10 mbc_l=0.13 mbc_f=4 mbk_w=2.5 mbk_f=1
.param source=150e-6 sink=50e-6 rlvl=6000 rls=1
VTOP top 0 1.32
ISOURCE top y {source}
ISINK vb 0 {sink}
XREP xb vb 0 0 sg13_lv_nmos w={mb_w*1u} l={m1_l*1u} ng={mb_f}
XREPC y top xb 0 sg13_lv_nmos w={mbc_w*1u} l={mbc_l*1u} ng={mbc_f}
RSHIFT y vb {rlvl}
XCLAMP y y vb 0 sg13_lv_nmos w={mbk_w*1u} l={m1_l*1u} ng={mbk_f}
XIN mid vb src 0 sg13_lv_nmos w={m1_w*1u} l={m1_l*1u} ng={m1_f}
RDEG src 0 {rls}
VSENSE top dout 0
XCAS dout top mid 0 sg13_lv_nmos w={m2_w*1u} l={m2_l*1u} ng={m2_f}
.control
set num_threads=1
op
print i(vsense) v(vb) v(mid)
.endc
.end
