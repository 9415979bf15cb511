* lna_input, netlisted by xschem from lna_input.sch by python -m yucsize.views
.subckt lna_input RFIN G VSS
*.PININFO RFIN:B G:B VSS:B
XLp VSS RFIN VSS inductor2 w=22u s=2.1u d=197.39u nr_r=2
XCp RFIN VSS cap_cmim w=21.93u l=21.93u m=1
XCc X RFIN cap_cmim w=44.595u l=44.595u m=1
XLg X G VSS inductor2 w=9u s=2.1u d=138.65u nr_r=3
.ends
