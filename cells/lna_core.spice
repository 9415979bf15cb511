* lna_core, netlisted by xschem from lna_core.sch by python -m yucsize.views
.subckt lna_core GP GN SP SN OUTP OUTN VCAS VSS
*.PININFO GP:B GN:B SP:B SN:B OUTP:B OUTN:B VCAS:B VSS:B
XM2P OUTP VCAS CP VSS sg13_lv_nmos w=80u l=0.18u ng=32 m=1
XM2N OUTN VCAS CN VSS sg13_lv_nmos w=80u l=0.18u ng=32 m=1
XM1P CP GP SP VSS sg13_lv_nmos w=160u l=0.13u ng=64 m=1
XM1N CN GN SN VSS sg13_lv_nmos w=160u l=0.13u ng=64 m=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends
