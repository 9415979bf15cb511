* uwb_lna, netlisted by xschem from uwb_lna.sch by python -m yucsize.views
.subckt uwb_lna VDD VSS RFINP RFINN OUTP OUTN EN IREF D0 D1 D2 D3 D4
*.PININFO VDD:B VSS:B RFINP:B RFINN:B OUTP:B OUTN:B EN:B IREF:B D0:B D1:B D2:B D3:B D4:B
XINP RFINP GP VSS lna_input
XRGP GP VB VSS rppd w=1e-6 l=8.02e-6 m=1 b=0
XCEXP GP SP cap_cmim w=13.215u l=13.215u m=1
XLSP SP VSS VSS inductor2 w=16u s=4u d=265.07u nr_r=1
XLLP OUTP VDD VSS inductor2 w=11u s=2.1u d=223.46u nr_r=3
XRLP OUTP VDD VSS rppd w=2e-6 l=5.09e-6 m=1 b=0
XINN RFINN GN VSS lna_input
XRGN GN VB VSS rppd w=1e-6 l=8.02e-6 m=1 b=0
XCEXN GN SN cap_cmim w=13.215u l=13.215u m=1
XLSN SN VSS VSS inductor2 w=16u s=4u d=265.07u nr_r=1
XLLN OUTN VDD VSS inductor2 w=11u s=2.1u d=223.46u nr_r=3
XRLN OUTN VDD VSS rppd w=2e-6 l=5.09e-6 m=1 b=0
XCORE GP GN SP SN OUTP OUTN VCAS VSS lna_core
XMB XB VB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XMBC Y VCAS XB VSS sg13_lv_nmos w=2.5u l=0.18u ng=1 m=1
XRLVL Y VB VSS rppd w=1e-6 l=29.815e-6 m=1 b=0
XMBK Y Y VB VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XCBYP VB VSS cap_cmim w=25.765u l=25.765u m=1
VIREF IREF VSS 0
BSOURCE VDD Y I = V(EN,VSS) > V(VDD,VSS)/2 ? 12.94*i(VIREF) : 0 m=1
BSINK VB VSS I = V(EN,VSS) > V(VDD,VSS)/2 ? 5*i(VIREF) : V(VB,VSS)/1000 m=1
EVCAS VCAS VSS EN VSS 1
.ends
