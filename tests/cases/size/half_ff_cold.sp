* One LNA half at ff_cold, replica fed from a reference current
.lib cornerMOSlv.lib mos_ff
.temp -40
.param w_um=220 fingers=88 iref=0.000115909 slice_fingers=4
VTOP top 0 1.32
VCASC gcas 0 1.32
IB top ref {iref}
XSLICE ref ref 0 0 sg13_lv_nmos w={w_um*slice_fingers/fingers*1u} l=0.13u ng={slice_fingers}
XIN mid ref 0 0 sg13_lv_nmos w={w_um*1u} l=0.13u ng={fingers}
VSENSE top dout 0
XCAS dout gcas mid 0 sg13_lv_nmos w={w_um*1u} l=0.13u ng={fingers}
.control
set num_threads=1
op
print i(vsense) v(ref) v(mid)
.endc
.end
