* M1 of the sizing record at its recorded bias, tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.param w_um=220 l_um=0.13 fingers=88 vgs=0.5509 vds=0.45
VD d 0 {vds}
VG g 0 {vgs}
XM1 d g 0 0 sg13_lv_nmos w={w_um*1u} l={l_um*1u} ng={fingers}
.control
set num_threads=1
op
print -i(vd) @n.xm1.nsg13_lv_nmos[gm]
.endc
.end
